# ==============================================================================
# waveform.py  Waveform files and settling time
# ==============================================================================
import argparse
import math
import sys


def load(path):
    """Columns of an ngspice wrdata file as (time, [values...]) lists.

    wrdata writes a scale column before every vector, so a file of n vectors has
    2n columns. A missing, empty, ragged or non-numeric file raises ValueError.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines:
        raise ValueError(f"{path}: no samples")
    width = len(lines[0])
    if width < 2 or width % 2:
        raise ValueError(f"{path}: {width} columns, expected pairs of scale and value")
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
        rows.append(row)
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: the time column does not rise")
    return time, [[row[column] for row in rows] for column in range(1, width, 2)]


def settle_time(time, value, start, tolerance, final=None):
    """Time from start until value stays within tolerance of its final value.

    The final value is the last sample unless given. The result is measured to
    the last sample that lies outside the band, or 0 if none after start does.
    """
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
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
        raise ValueError("the record ends outside the band, so it never settled")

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
    parser.add_argument("--column", type=int, default=0, help="which vector of the file")
    arguments = parser.parse_args(argv)
    try:
        time, vectors = load(arguments.file)
        if arguments.column >= len(vectors):
            raise ValueError(f"{arguments.file}: no vector {arguments.column}")
        seconds = settle_time(time, vectors[arguments.column], arguments.start, arguments.tolerance)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {seconds * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
