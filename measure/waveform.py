# ==============================================================================
# waveform.py  Waveform files and settling time
# ==============================================================================
import argparse
import bisect
import math
import sys


def load(path, complex_values=False):
    """Columns of an ngspice wrdata file as (scale, [values...]) lists.

    wrdata writes a scale column before every vector, and a complex vector as its
    real and imaginary parts, so a file of n vectors has 2n columns, or 3n when
    complex_values is set. A missing, empty, ragged or non-numeric file, or one
    whose scale columns disagree or fall, raises ValueError. A scale value may
    repeat, because wrdata prints the tiny steps that a transient takes at a
    breakpoint as one time.
    """
    stride = 3 if complex_values else 2
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines:
        raise ValueError(f"{path}: no samples")
    width = len(lines[0])
    if width < stride or width % stride:
        raise ValueError(f"{path}: {width} columns, expected groups of {stride} (scale and value)")
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != width:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, row)):
            raise ValueError(f"{path}:{number}: a sample is not finite")
        if any(row[column] != row[0] for column in range(stride, width, stride)):
            raise ValueError(f"{path}:{number}: the scale columns disagree")
        rows.append(row)

    scale = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise ValueError(f"{path}: the scale column falls")
    if complex_values:
        return scale, [[complex(row[column], row[column + 1]) for row in rows] for column in range(1, width, 3)]
    return scale, [[row[column] for row in rows] for column in range(1, width, 2)]


def settle_time(time, value, start, tolerance, final=None, stop=None):
    """Time from start until value stays within tolerance of its final value.

    The final value is the last sample unless given. The result is measured to
    the last sample that lies outside the band, or 0 if none after start does.
    With stop, the samples after it are left out, so the value must be inside
    the band by then.
    """
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    if stop is not None:
        if not start < stop <= time[-1]:
            raise ValueError(f"the window from {start:g} to {stop:g} s does not end inside the record, "
                             f"{time[0]:g} to {time[-1]:g} s")
        count = bisect.bisect_right(time, stop)
        time, value = time[:count], value[:count]
    if not time[0] <= start < time[-1]:
        raise ValueError(f"the step at {start:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    target = value[-1] if final is None else final
    last = None
    for index in range(len(time)):
        if time[index] >= start and abs(value[index] - target) > tolerance:
            last = index
    if last is None:
        return 0.0
    if last == len(time) - 1:
        raise ValueError(f"the value is still outside the band at {time[-1]:g} s, so it never settled")

    # crossing into the band, by linear interpolation
    before, after = abs(value[last] - target), abs(value[last + 1] - target)
    share = (before - tolerance) / (before - after) if before != after else 0.0
    return time[last] + share * (time[last + 1] - time[last]) - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the settling time of a wrdata waveform.")
    parser.add_argument("file")
    parser.add_argument("--name", required=True, help="figure name to print")
    parser.add_argument("--start", type=float, required=True, help="time of the step, s")
    parser.add_argument("--tolerance", type=float, required=True, help="band half-width, in the vector's unit")
    parser.add_argument("--final", type=float, help="centre of the band (default: the last sample in the window)")
    parser.add_argument("--stop", type=float, help="end of the window, s (default: the end of the record)")
    parser.add_argument("--column", type=int, default=0, help="which vector of the file")
    arguments = parser.parse_args(argv)
    try:
        time, vectors = load(arguments.file)
        if arguments.column >= len(vectors):
            raise ValueError(f"{arguments.file}: no vector {arguments.column}")
        seconds = settle_time(time, vectors[arguments.column], arguments.start, arguments.tolerance,
                              final=arguments.final, stop=arguments.stop)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {seconds * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
