# ==============================================================================
# linearity.py  End-point INL and gain of a transfer curve
# ==============================================================================
import argparse
import math
import sys

CSV_HEADER = "input_v,output_v,inl_lsb"


def table(path, width, separator=None, header=None):
    """Columns of a file of finite numbers, width to a line.

    Blank lines and lines starting with '#' are skipped. With header, the first
    other line must be exactly that. A missing file, a line of another width or
    a word that is not a finite number raises ValueError.
    """
    try:
        with open(path) as handle:
            lines = [(number, line.strip()) for number, line in enumerate(handle, 1)
                     if line.strip() and not line.strip().startswith("#")]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if header is not None:
        if not lines or lines[0][1] != header:
            raise ValueError(f"{path}: the first line must be {header}")
        lines = lines[1:]
    columns = [[] for _ in range(width)]
    for number, line in lines:
        words = line.split(separator)
        if len(words) != width:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line}") from None
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    return columns


def load(path):
    """Input and output columns of a linearity file as two lists.

    Every line holds the input step and the output change. Fewer than three
    rows or an input that does not rise raises ValueError, as does anything
    that table() refuses.
    """
    inputs, outputs = table(path, 2)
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

    Another header or fewer than two rows raises ValueError, as does anything
    that table() refuses.
    """
    columns = table(path, 3, ",", CSV_HEADER)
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
