# ==============================================================================
# loop.py  Phase margin of a loop's return ratio
# ==============================================================================
import argparse
import cmath
import math
import sys

from measure import waveform


def decibels(gain):
    magnitude = abs(gain)
    if magnitude == 0:
        raise ValueError("the loop gain is zero at a frequency point")
    return 20 * math.log10(magnitude)


def phase_deg(gain):
    """Phase of each point in degrees, unwrapped from the first as ngspice's cph does."""
    phase = [cmath.phase(gain[0])]
    for point in gain[1:]:
        step = cmath.phase(point) - phase[-1]
        phase.append(phase[-1] + step - 2 * math.pi * round(step / (2 * math.pi)))
    return [math.degrees(value) for value in phase]


def peak(gain):
    """Largest |T| in dB, and T at that point."""
    index = max(range(len(gain)), key=lambda position: abs(gain[position]))
    return decibels(gain[index]), gain[index]


def crossings(frequency, gain):
    """Every unity-gain crossing, rising or falling, as (frequency, 180 + phase) pairs.

    Between two points the crossing is placed by linear interpolation of the
    gain in dB, the phase by the same share, and the frequency on a log scale.
    """
    if len(frequency) != len(gain) or len(gain) < 2:
        raise ValueError("a loop needs at least two frequency points")
    if frequency[0] <= 0:
        raise ValueError("the frequencies must be positive")
    magnitude = [decibels(point) for point in gain]
    phase = phase_deg(gain)
    found = []
    for index in range(len(gain) - 1):
        here_db, next_db = magnitude[index], magnitude[index + 1]
        if (here_db >= 0) == (next_db >= 0):
            continue
        share = here_db / (here_db - next_db)
        phase_at = phase[index] + share * (phase[index + 1] - phase[index])
        low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
        found.append((10 ** (low + share * (high - low)), 180 + phase_at))
    return found


def margin(frequency, gain):
    """Phase margin in degrees and the first unity-gain frequency of a return ratio.

    The return ratio is positive at low frequency for negative feedback. The
    margin is the worst 180 + phase over every crossing. A loop with positive
    feedback, or with no crossing, has no margin and raises ValueError.
    """
    peak_db, at_peak = peak(gain)
    if peak_db <= 0:
        raise ValueError(f"the loop gain peaks at {peak_db:.4g} dB, below unity")
    if at_peak.real <= 0:
        raise ValueError(f"the loop gain peaks at {peak_db:.4g} dB with a real part of {at_peak.real:.4g}, "
                         "so the feedback is positive")
    found = crossings(frequency, gain)
    if not found:
        raise ValueError("the loop gain never crosses unity")
    return min(value for _, value in found), found[0][0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the phase margins of return ratios written by wrdata.")
    parser.add_argument("phases", nargs="+", metavar="PHASE=FILE",
                        help="a phase's name and its wrdata file of complex return ratios")
    parser.add_argument("--loops", nargs="+", required=True, help="names of the file's vectors, in order")
    arguments = parser.parse_args(argv)

    worst = {loop: [] for loop in arguments.loops}
    for pair in arguments.phases:
        phase, _, path = pair.partition("=")
        try:
            if not phase or not path:
                raise ValueError(f"{pair}: expected PHASE=FILE")
            frequency, vectors = waveform.load(path, complex_values=True)
            if len(vectors) != len(arguments.loops):
                raise ValueError(f"{path}: {len(vectors)} vectors for {len(arguments.loops)} loops")
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            for loop in arguments.loops:
                worst[loop].append(None)
            continue

        for loop, gain in zip(arguments.loops, vectors):
            try:
                print(f"dc_loop_gain_{loop}_{phase}_db = {peak(gain)[0]:.6g}")
                degrees, ugf = margin(frequency, gain)
            except ValueError as error:
                print(f"error: the {loop} loop in the {phase} phase: {error}", file=sys.stderr)
                worst[loop].append(None)
                continue
            print(f"pm_{loop}_{phase}_deg = {degrees:.6g}")
            print(f"ugf_{loop}_{phase}_mhz = {ugf / 1e6:.6g}")
            worst[loop].append(degrees)

    # worse phase of each loop
    complete = True
    for loop, margins in worst.items():
        if None in margins:
            complete = False
        else:
            print(f"pm_{loop}_deg = {min(margins):.6g}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
