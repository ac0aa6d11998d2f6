# ==============================================================================
# linearity.py  End-point INL and gain of a transfer curve
# ==============================================================================
import argparse
import math
import sys

CSV_HEADER = "input_v,output_v,inl_lsb"


def load(path):
    """Input and output columns of a linearity file as two lists.

    Lines starting with '#' and blank lines are skipped. Every other line holds
    exactly two numbers, the input step and the output change. A missing file,
    a line of another width, a word that is not a finite number, fewer than
    three rows or an input that does not rise raises ValueError.
    """
    try:
        with open(path) as handle:
            lines = list(handle)
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    inputs, outputs = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected 2 (input and output)")
        try:
            pair = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, pair)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        inputs.append(pair[0])
        outputs.append(pair[1])
    if len(inputs) < 3:
        raise ValueError(f"{path}: {len(inputs)} rows, at least 3 are needed")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise ValueError(f"{path}: the input column does not rise")
    return inputs, outputs


def end_point_inl(inputs, outputs):
    """INL of every point against the line through the first and last, in LSB.

    One LSB is the output span divided by the number of steps between the
    points, so 256 points have 255 steps. Returns the INL list and the LSB (V).
    """
    span = outputs[-1] - outputs[0]
    if span == 0:
        raise ValueError("the output does not move between the end points")
    lsb = abs(span) / (len(outputs) - 1)
    slope = span / (inputs[-1] - inputs[0])
    return [(output - outputs[0] - slope * (value - inputs[0])) / lsb
            for value, output in zip(inputs, outputs)], lsb


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def gain(inputs, outputs):
    """Slope of the end-point line, taken positive for a fall of the input.

    The channel inverts from TESTP - TESTN to VOD, and the sign follows the
    cds_gain figure, which divides the output rise by the input's fall.
    """
    return -(outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])


def write_csv(path, inputs, outputs, inl):
    with open(path, "w") as handle:
        handle.write(CSV_HEADER + "\n")
        for row in zip(inputs, outputs, inl):
            handle.write(",".join(f"{value:.9g}" for value in row) + "\n")


def read_csv(path):
    """Columns input_v, output_v and inl_lsb of a CSV that write_csv made.

    A missing file, another header, a row of another width, a word that is not
    a finite number or fewer than two rows raises ValueError.
    """
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != CSV_HEADER:
        raise ValueError(f"{path}: the first line must be {CSV_HEADER}")
    columns = ([], [], [])
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        if len(words) != 3:
            raise ValueError(f"{path}:{number}: {len(words)} fields, expected 3")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line}") from None
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    return columns


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the end-point INL and gain of a linearity file.")
    parser.add_argument("file", help="input and output columns, as the linearity bench writes them")
    parser.add_argument("--csv", help="CSV of input_v, output_v and inl_lsb for the datasheet")
    arguments = parser.parse_args(argv)
    try:
        inputs, outputs = load(arguments.file)
        inl, lsb = end_point_inl(inputs, outputs)
        peak = abs(worst(inl))
        slope = gain(inputs, outputs)
        if arguments.csv:
            write_csv(arguments.csv, inputs, outputs, inl)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {peak:.6g}")
    print(f"inl_pct = {100 * peak / (len(inl) - 1):.6g}")
    print(f"gain = {slope:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
