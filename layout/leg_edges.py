# ==============================================================================
# leg_edges.py  Detector leg edge capacitance on the extracted OTA
# ==============================================================================
import argparse
import os
import sys

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"

# Magic's poly edge to field, 55.27 aF/um, times the kit's cap-high factor of
# 1.19 (sw_fox_poly_cap). The one value is written at every corner, because an
# extracted netlist holds numbers only. It is exact at the slow corners, where
# settling is worst, and conservative elsewhere.
EDGE_FF_PER_UM = 0.0658

# lengths outside this range mean another unit, not another segment
LENGTH_RANGE_UM = (0.5, 1000.0)


def cards(lines):
    """Each SPICE card as (index of its first line, index of its last line, joined text)."""
    start = None
    text = ""
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+"):
            if start is None:
                raise ValueError(f"line {index + 1}: a continuation with no card before it")
            text += " " + stripped[1:]
            end = index
            continue
        if start is not None:
            yield start, end, text
            start = None
        if stripped and not stripped.startswith("*"):
            start, end, text = index, index, stripped
    if start is not None:
        yield start, end, text


def segment(text, number):
    """Name, both ends, substrate node and length in um of one xhigh_po device card."""
    words = text.split(" $ ")[0].split()
    parameters = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    fields = [word for word in words if "=" not in word]
    if len(fields) != 5 or fields[4].lower() != MODEL:
        raise ValueError(f"line {number}: expected NAME END END SUBSTRATE {MODEL} l=LENGTH, got: {text}")
    unknown = set(parameters) - {"l", "w", "m"}
    if unknown:
        raise ValueError(f"line {number}: unexpected parameter {', '.join(sorted(unknown))} in: {text}")
    try:
        length = float(parameters["l"])
        copies = int(parameters.get("m", "1"))
    except KeyError:
        raise ValueError(f"line {number}: no length in: {text}") from None
    except ValueError:
        raise ValueError(f"line {number}: a length or count that is not a plain number in: {text}") from None
    if not LENGTH_RANGE_UM[0] <= length <= LENGTH_RANGE_UM[1] or copies < 1:
        raise ValueError(f"line {number}: a length of {length:g} um or a count of {copies}, "
                         f"outside {LENGTH_RANGE_UM[0]:g} to {LENGTH_RANGE_UM[1]:g} um")
    return fields[0], fields[1], fields[2], fields[3], length * copies


def add_edges(lines):
    """The netlist's lines with two edge capacitors after every xhigh_po 0.35 segment.

    Each end gets one edge's worth of the segment's length, which is half of
    both edges. The capacitors go to the device's own substrate node, and an
    end tied to that node (a grounded dummy) gets none.
    """
    lines = [line.rstrip("\n") for line in lines]
    names = set()
    added = {}
    found = 0
    for first, last, text in cards(lines):
        names.add(text.split()[0].lower())
        if text[0] in "xX" and "res_xhigh_po" in text.lower():
            name, end_a, end_b, substrate, length = segment(text, first + 1)
            farads = EDGE_FF_PER_UM * length * 1e-15
            added[last] = [f"Cedge_{name}_{side} {node} {substrate} {farads:.5g}"
                           for side, node in ((1, end_a), (2, end_b)) if node != substrate]
            found += 1
    if not found:
        raise ValueError(f"no {MODEL} device in the netlist")
    for capacitors in added.values():
        for card in capacitors:
            if card.split()[0].lower() in names:
                raise ValueError(f"the name {card.split()[0]} is taken already")

    # note below the title line
    note = f"* with the edges of every xhigh_po 0.35 segment, {EDGE_FF_PER_UM} fF/um an edge, half at each end"
    result = [] if lines[0].startswith("*") else [note]
    for index, line in enumerate(lines):
        result.append(line)
        result.extend(added.get(index, []))
        if index == 0 and line.startswith("*"):
            result.append(note)
    return result, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add the xhigh_po segments' edge capacitance to Magic's netlist.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/levra_ota.spice")
    parser.add_argument("output", nargs="?", default="build/extracted/levra_ota_edges.spice")
    arguments = parser.parse_args(argv)

    # A stale output would be simulated as if it were current, so a failed run removes it.
    try:
        with open(arguments.netlist) as handle:
            lines, count = add_edges(handle.readlines())
    except (OSError, ValueError) as error:
        reason = error.strerror if isinstance(error, OSError) else error
        print(f"error: {arguments.netlist}: {reason}", file=sys.stderr)
        if os.path.exists(arguments.output):
            os.remove(arguments.output)
        return 1

    partial = arguments.output + ".partial"
    with open(partial, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, arguments.output)
    print(f"{arguments.output}: edges of {count} segments added")
    return 0


if __name__ == "__main__":
    sys.exit(main())
