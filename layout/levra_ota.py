# ==============================================================================
# levra_ota.py  OTA with detector, bypass and switches, drawn
# ==============================================================================
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Sizes and counts follow cells/levra_ota.sp. Units are counted a side (a
# group of four for the sinks). A unit drawn in fingers is w/fingers wide in
# each, and LVS merges the parallel fingers back into the unit. The cascodes
# keep fingers of 10 um or more, in the model bin of the schematic's devices:
# in 5 um fingers their Vgs moved the folding and load nodes enough to leave
# VCMS 1.3 mV above VOCM.
#   name      model                                     w       l   units   fingers
DEVICES = {
    "tail":    ("sky130_fd_pr__pfet_01v8",            8.0,    2.0,     10,        1),
    "load":    ("sky130_fd_pr__pfet_01v8",            8.0,    2.0,      5,        1),
    "etail":   ("sky130_fd_pr__pfet_01v8",            8.0,    2.0,      4,        1),
    "input":   ("sky130_fd_pr__pfet_01v8_lvt",       25.0,   0.35,      4,        4),
    "pcasc":   ("sky130_fd_pr__pfet_01v8",           30.0,    1.0,      1,        2),
    "ea":      ("sky130_fd_pr__pfet_01v8_lvt",      100.0,   0.35,      2,       10),
    "ncasc":   ("sky130_fd_pr__nfet_01v8",           10.0,    1.0,      1,        1),
    "dcasc":   ("sky130_fd_pr__nfet_01v8",            4.0,    1.0,      1,        1),
    "sink":    ("sky130_fd_pr__nfet_01v8",            3.0,    2.0,      5,        1),
    "diode":   ("sky130_fd_pr__nfet_01v8",            3.0,    2.0,      2,        1),
    "eqn":     ("sky130_fd_pr__nfet_01v8_lvt",       0.42,   12.0,      1,        1),
    "eqp":     ("sky130_fd_pr__pfet_01v8_lvt",       0.42,    4.0,      1,        1),
    "dumn":    ("sky130_fd_pr__nfet_01v8_lvt",       0.42,    6.0,      1,        1),
    "dump":    ("sky130_fd_pr__pfet_01v8_lvt",       0.42,    2.0,      1,        1),
    "segment": ("sky130_fd_pr__res_xhigh_po_0p35",   0.35,  135.0,     20,        1),
    "bypass":  ("sky130_fd_pr__cap_mim_m3_1",       11.03,  11.03,      2,        1),
}

GDS = "build/gds/levra_ota.gds"
PICTURE = "layout/levra_ota.png"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via1":  (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44), "nsdm":  (93, 44),
    "psdm":  (94, 20), "npc":   (95, 20), "lvtn":  (125, 44), "urpm": (79, 20),
    "rpoly": (66, 13),
}
LABEL = (69, 5)             # met2 label

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("levra_ota")


def nm(value):
    """Micrometres to database units on the kit's 5 nm grid."""
    return int(round(value * 200)) * 5


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def spaced(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


# ------------------------------------------------------------------------------
# Wires and via stacks
# ------------------------------------------------------------------------------
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": ("mcon", 0.17), "met1": ("via1", 0.15), "met2": ("via2", 0.20), "met3": ("via3", 0.20)}
PADS = {"met1": 0.32, "met2": 0.40, "met3": 0.50, "met4": 0.50}


def wire(layer, x1, y1, x2, y2, width):
    """A straight wire between two points, ending half its width past each."""
    half = width / 2
    box(top, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(x, y, lower, upper):
    """Cuts and landing pads from one metal up to another, centred on a point."""
    layers = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for layer in layers[:-1]:
        square(top, CUTS[layer][0], x, y, CUTS[layer][1])
    for layer in layers:
        if layer == "li":
            box(top, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        else:
            square(top, layer, x, y, PADS[layer])


# ------------------------------------------------------------------------------
# MOS finger
# ------------------------------------------------------------------------------
# The gate runs up from (0, 0), l wide, across a diffusion w tall, with its
# contact above the diffusion. Implants, lvtn and wells are drawn over rows.
FINGERS = {}


def mos(w, l, tied=False):
    """One finger, source on the left; a tied finger is a dummy on one net."""
    if (w, l, tied) in FINGERS:
        return FINGERS[(w, l, tied)]
    name = f"levra_ota_mos_w{w:g}_l{l:g}".replace(".", "p") + "_tied" * tied
    cell = layout.create_cell(name)
    box(cell, "diff", -0.29, 0, l + 0.29, w)
    box(cell, "poly", 0, -0.13, l, w + 0.485)

    # source and drain columns
    count = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-6))
    span = count * 0.34 - 0.17
    bottom = int((w - span) / 2 * 200) / 200
    vias = spaced(bottom - 0.08, bottom + span + 0.08, 0.17, 0.36)
    for x in (-0.145, l + 0.145):
        for k in range(count):
            square(cell, "licon", x, bottom + 0.085 + k * 0.34, 0.17)
        box(cell, "li", x - 0.085, bottom - 0.08, x + 0.085, bottom + span + 0.08)
        for y in vias:
            square(cell, "mcon", x, y, 0.17)
        box(cell, "met1", x - 0.13, vias[0] - 0.145, x + 0.13, vias[-1] + 0.145)

    # gate contact, held 0.11 um clear of psdm
    gate = w + 0.32
    heads = spaced(0.05, l - 0.05, 0.17, 0.34)
    for x in heads:
        square(cell, "licon", x, gate, 0.17)
    box(cell, "li", heads[0] - 0.165, gate - 0.085, heads[-1] + 0.165, gate + 0.085)
    box(cell, "npc", heads[0] - 0.185, gate - 0.185, heads[-1] + 0.185, gate + 0.185)
    square(cell, "mcon", l / 2, gate, 0.17)
    box(cell, "met1", l / 2 - 0.145, gate - 0.145, l / 2 + 0.145, gate + 0.145)
    if tied:
        box(cell, "li", -0.23, bottom + span - 0.09, l + 0.23, gate + 0.085)
    FINGERS[(w, l, tied)] = cell
    return cell


# ------------------------------------------------------------------------------
# Rows, buses and tap rings
# ------------------------------------------------------------------------------
# A row is a list of fingers (w, l, drain, gate, source, mirrored), built down
# from its top edge. Sources and drains climb on met1 to met2 buses on one
# side of the row, and gates to buses on the other side. Buses of a net that
# has more than one run out to its met3 trunk in the channel. A net named in
# shared takes the track of its partner, as the two halves of a mirrored row
# do, and order lists pad nets from the fingers outwards.
BUS_PITCH = 0.8
BUSES = []           # [net, y, x1, x2]
LOCAL = []           # buses of the detector, joined inside it
TIES = []            # (net, x, x1, y1, x2, y2): a side of a ring, and the ring


def width(fingers, gap=1.2):
    return sum(finger[1] + 0.58 + gap for finger in fingers) - gap


def row(x0, y_top, fingers, gap=1.2, up=True, implant="psdm", lvt=False, extra=(), shared=None, order=()):
    sign = 1 if up else -1
    shared = shared or {}
    tallest = max(finger[0] for finger in fingers)
    gate_nets = list(dict.fromkeys(finger[3] for finger in fingers if finger[3]))
    pad_nets = list(dict.fromkeys([net for finger in fingers for net in (finger[4], finger[2])] + list(extra)))
    if order:
        rank = {net: (order + [net]).index(shared.get(net, net)) for net in pad_nets}
        pad_nets.sort(key=lambda net: rank[net] * sign)

    # bus tracks, then the fingers between them
    ys = {}

    def tracks(nets, y, side):
        for net in nets:
            if net in shared:
                ys[net, side] = ys[shared[net], side]
                continue
            ys[net, side] = y
            y -= BUS_PITCH
        return y

    y = tracks(gate_nets if up else pad_nets, y_top - 0.6, up)
    if up:
        base = y + BUS_PITCH - 0.9 - tallest - 0.485 if gate_nets else y_top - 1.5 - tallest
        y = base - 1.1
    else:
        base = y + BUS_PITCH - 1.1
        y = base - tallest - 1.385
    tracks(pad_nets if up else gate_nets, y, not up)
    gate_ys = {net: ys[net, True] for net in gate_nets}
    pad_ys = {net: ys[net, False] for net in pad_nets}

    reached = {key: [] for key in ys}
    x = x0
    for w, l, drain, gate, source, mirrored in fingers:
        orientation = {(True, False): db.DTrans.R0, (True, True): db.DTrans.M90,
                       (False, False): db.DTrans.M0, (False, True): db.DTrans.R180}[up, mirrored]
        place = db.DTrans(orientation, db.DVector(x + l * mirrored, base))
        top.insert(db.DCellInstArray(mos(w, l, not gate).cell_index(), place))
        for xc, net in ((x - 0.145, drain if mirrored else source), (x + l + 0.145, source if mirrored else drain)):
            box(top, "met1", xc - 0.13, pad_ys[net] - sign * 0.16, xc + 0.13, base + sign * 0.3)
            square(top, "via1", xc, pad_ys[net], 0.15)
            reached[net, False].append(xc)
        if gate:
            yg = base + sign * (w + 0.32)
            box(top, "met1", x + l / 2 - 0.145, yg, x + l / 2 + 0.145, gate_ys[gate] + sign * 0.16)
            square(top, "via1", x + l / 2, gate_ys[gate], 0.15)
            reached[gate, True].append(x + l / 2)
        box(top, implant, x - 0.29 - gap / 2, base - sign * 0.125, x + l + 0.29 + gap / 2, base + sign * (w + 0.125))
        x += l + 0.58 + gap
    left, right = x0 - 0.29, x - gap - 0.29
    if lvt:
        box(top, "lvtn", left + 0.11, base - sign * 0.18, right - 0.11, base + sign * (tallest + 0.18))
    for key, y in ys.items():
        xs = reached[key] or [left]
        BUSES.append([key[0], y, min(xs) - 0.3, max(xs) + 0.3])
    return dict(left=left, right=right, low=min(ys.values()) - 0.6)


def ring(x1, y1, x2, y2, net, well=False, both=False):
    """A tap ring under li; an n-tap ring brings its own n-well."""
    for side in ((x1, y1, x2, y1 + 0.41), (x1, y2 - 0.41, x2, y2), (x1, y1, x1 + 0.41, y2), (x2 - 0.41, y1, x2, y2)):
        box(top, "tap", *side)
        box(top, "li", *side)
    for x in spaced(x1 + 0.2, x2 - 0.2, 0.17, 0.51):
        for y in (y1 + 0.205, y2 - 0.205):
            square(top, "licon", x, y, 0.17)
    for y in spaced(y1 + 0.6, y2 - 0.6, 0.17, 0.51):
        for x in (x1 + 0.205, x2 - 0.205):
            square(top, "licon", x, y, 0.17)
    implant = "nsdm" if well else "psdm"
    for side in ((x1, y1, x2, y1 + 0.41), (x1, y2 - 0.41, x2, y2), (x1, y1, x1 + 0.41, y2), (x2 - 0.41, y1, x2, y2)):
        box(top, implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    if well:
        box(top, "nwell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
    TIES.append((net, x1 + 0.205, x1, y1, x2, y2))
    if both:
        TIES.append((net, x2 - 0.205, x1, y1, x2, y2))


def group(x0, y_top, rows, net, well=False, margin=1.0, both=False):
    """Rows stacked downwards inside one tap ring. Returns the ring's lower edge."""
    y = y_top - margin - 0.41
    placed = []
    for spec in rows:
        placed.append(row(**{"x0": x0, **spec, "y_top": y}))
        y = placed[-1]["low"]
    x1 = min(one["left"] for one in placed) - margin - 0.71
    x2 = max(one["right"] for one in placed) + margin + 0.71
    ring(x1, y - margin - 0.41, x2, y_top, net, well, both)
    return y - margin - 0.41


def reach(bus, x1, x2):
    bus[2], bus[3] = min(bus[2], x1), max(bus[3], x2)


# ------------------------------------------------------------------------------
# Detector legs
# ------------------------------------------------------------------------------
# Straight xhigh_po segments at the pitch of the kit's own resistor array. The
# heads of a leg are joined on li, and only the heads carry wiring.
PITCH = 0.83
HEAD = 2.08


def segment(x, y, length):
    far = y + HEAD + length
    box(top, "poly", x, y, x + 0.35, far + HEAD)
    box(top, "rpoly", x, y + HEAD, x + 0.35, far)
    box(top, "npc", x - 0.095, y - 0.095, x + 0.445, far + HEAD + 0.095)
    box(top, "licon", x + 0.08, y + 0.08, x + 0.27, y + HEAD)
    box(top, "licon", x + 0.08, far, x + 0.27, far + HEAD - 0.08)
    box(top, "li", x, y, x + 0.35, y + HEAD + 0.08)
    box(top, "li", x, far - 0.08, x + 0.35, far + HEAD)


def head(x, y):
    """Met1 down one head of a segment."""
    for yc in spaced(y + 0.08, y + HEAD, 0.17, 0.36):
        square(top, "mcon", x + 0.175, yc, 0.17)
    box(top, "met1", x + 0.045, y + 0.03, x + 0.305, y + HEAD + 0.055)


def legs(x0, y0, length, count):
    """A dummy, the OUTP leg, a dummy, the OUTN leg mirrored, a dummy.

    The output ends sit either side of the middle dummy and the VCMS ends at
    the outer dummies. Returns the nets and places of the lower heads that are
    wired out, the places of the dummies and the top of the block.
    """
    order = [None] + [("p", k) for k in range(count, 0, -1)] + [None] + \
            [("n", k) for k in range(1, count + 1)] + [None]
    far = y0 + 2 * HEAD + length
    ends, dummies = [], []
    for index, part in enumerate(order):
        x = x0 + index * PITCH
        segment(x, y0, length)
        if part is None:
            dummies.append(x)
            continue
        side, k = part
        step = -PITCH if side == "p" else PITCH
        if k < count:
            y = y0 if k % 2 == 0 else far - 0.5
            box(top, "li", min(x, x + step), y, max(x, x + step) + 0.35, y + 0.5)
        if k == 1:
            ends.append(("OUT" + side.upper(), x))
        if k == count // 2:
            ends.append((f"leg{side}{k}", x))
        if k == count:
            ends.append(("VCMS", x))
    right = x0 + (len(order) - 1) * PITCH + 0.35
    box(top, "psdm", x0 - 0.11, y0 - 0.11, right + 0.11, far + 0.11)
    box(top, "urpm", x0 - 0.46, y0 - 0.2, right + 0.46, far + 0.2)
    for x in dummies:
        ends.append(("VSS", x))
        head(x, far - HEAD)
    for _, x in ends:
        head(x, y0)
    return ends, dummies, far


# ------------------------------------------------------------------------------
# MIM unit
# ------------------------------------------------------------------------------
def mim(x, y, side):
    """Capm from (x, y), over its met3 bottom plate, under its met4 top plate."""
    box(top, "capm", x, y, x + side, y + side)
    box(top, "met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    box(top, "met4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
    for xc in spaced(x + 0.415, x + side - 0.415, 0.2, 0.4):
        for yc in spaced(y + 0.415, y + side - 0.415, 0.2, 0.4):
            square(top, "via3", xc, yc, 0.2)


# ------------------------------------------------------------------------------
# Matched arrangements
# ------------------------------------------------------------------------------
def spread(counts, rows):
    """Each name spread evenly along one sequence, dealt out over the rows."""
    order = sorted((((k + 0.5) / n, index), name)
                   for index, (name, n) in enumerate(counts.items()) for k in range(n))
    sequence = [name for _, name in order]
    return [sequence[r::rows] for r in range(rows)]


def centroid(units):
    """Rows of a common-centroid pair with units a side."""
    if units % 4 == 0:
        return ["ABBA" * (units // 4), "BAAB" * (units // 4)]
    if units == 2:
        return ["ABBA"]
    return ["AB" * units]


def fingers(name, drain, gate, source, mirrored=False):
    _, w, l, _, parts = DEVICES[name]
    return [(w / parts, l, drain, gate, source, mirrored)] * parts


def alternate(units):
    return [(w, l, d, g, s, index % 2 == 1) for index, (w, l, d, g, s, _) in enumerate(units)]


def pair(name, a, b, source):
    """A common-centroid pair with a tied dummy at each row end."""
    _, w, l, units, parts = DEVICES[name]
    dummy = [(w / parts, l, source, None, source, False)]
    sides = {"A": fingers(name, *a, source), "B": fingers(name, *b, source)}
    return [dict(fingers=alternate(dummy + [u for c in pattern for u in sides[c]] + dummy), lvt=True)
            for pattern in centroid(units)]


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The detector on the left, trunks in the channel, and the column of
# transistor groups on the right from VDD down to VSS. The detector is a
# mirror pair about the middle dummy of the legs: a bypass pair beside each
# leg and each side's switches under its own leg. Its nets are joined inside
# it, and only OUTP and OUTN leave it, from under the switches. The input
# trunks sit at the far end of the channel from the output trunks, and no
# output wire runs beside the input pair.
CHANNEL = ["VSS", "OUTP", "OUTN", "VDD", "loadp", "loadn", "etail", "tail", "foldp", "foldn",
           "cmg", "cmd", "edg", "edo", "VBN", "VBPC", "VBNC", "VBP", "VOCM", "VCMG", "INP", "INN"]
PORTS = ["INP", "INN", "OUTP", "OUTN", "VOCM", "VCMS", "VCMG", "AZ", "AZB",
         "VBP", "VBPC", "VBN", "VBNC", "VDD", "VSS"]
GROUP_GAP = 2.5
TRUNK_PITCH = 0.8
X_LEGS = 14.0
AXIS = X_LEGS + (DEVICES["segment"][3] + 1) * PITCH + 0.175
BYPASS_GAP = 2.5
X_BYPASS = X_LEGS - BYPASS_GAP - DEVICES["bypass"][1]
X_CHANNEL = 2 * AXIS - X_BYPASS + 0.2 + 2.5
X_COLUMN = X_CHANNEL + len(CHANNEL) * TRUNK_PITCH + 3.0


def mirror(x):
    return 2 * AXIS - x


def column():
    y = 0.0

    # tails and PMOS loads
    kinds = {"tail": "tail", "loadp": "load", "loadn": "load", "etail": "etail"}
    counts = {net: DEVICES[kind][3] for net, kind in kinds.items()}
    rows = [dict(fingers=alternate([u for net in nets for u in fingers(kinds[net], net, "VBP", "VDD")]))
            for nets in spread(counts, 2)]
    y = group(X_COLUMN, y, rows, "VDD", well=True) - GROUP_GAP

    # input pair, n-well on the tail
    y = group(X_COLUMN, y, pair("input", ("foldn", "INP"), ("foldp", "INN"), "tail"), "tail", well=True) - GROUP_GAP

    # error amplifier pair, n-well on its tail
    y = group(X_COLUMN, y, pair("ea", ("cmg", "VCMG"), ("cmd", "VOCM"), "etail"), "etail", well=True) - GROUP_GAP

    # PMOS cascodes
    units = fingers("pcasc", "OUTP", "VBPC", "loadp") + fingers("pcasc", "OUTN", "VBPC", "loadn", True)
    y = group(X_COLUMN, y, [dict(fingers=units, extra=["VDD"])], "VDD", well=True) - GROUP_GAP

    # NMOS cascodes
    units = fingers("dcasc", "cmg", "VBNC", "edg") + fingers("ncasc", "OUTP", "VBNC", "foldp") + \
        fingers("ncasc", "OUTN", "VBNC", "foldn", True) + fingers("dcasc", "cmd", "VBNC", "edo", True)
    y = group(X_COLUMN, y, [dict(fingers=units, implant="nsdm", extra=["VSS"])], "VSS") - GROUP_GAP

    # folding sinks around the diodes
    nets = {"sfp": ("foldp", "VBN"), "sfn": ("foldn", "VBN"), "ssp": ("foldp", "cmd"), "ssn": ("foldn", "cmd"),
            "edg": ("edg", "cmg"), "edo": ("edo", "cmd")}
    sinks = spread({name: DEVICES["sink"][3] for name in ("sfp", "ssn", "sfn", "ssp")}, 2)
    half, rest = DEVICES["diode"][3] // 2, DEVICES["diode"][3] - DEVICES["diode"][3] // 2
    diodes = [["edg"] * half + ["edo"] * half, ["edo"] * rest + ["edg"] * rest]
    rows = []
    for names, middle in zip(sinks, diodes):
        names = names[:len(names) // 2] + middle + names[len(names) // 2:]
        kinds = ["diode" if name in ("edg", "edo") else "sink" for name in names]
        units = [u for name, kind in zip(names, kinds) for u in fingers(kind, *nets[name], "VSS")]
        rows.append(dict(fingers=alternate(units), implant="nsdm"))
    return group(X_COLUMN, y, rows, "VSS")


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------
TAP = f"legp{DEVICES['segment'][3] // 2}"
TWINS = {"OUTP": "OUTN", TAP: TAP.replace("p", "n", 1)}


def halves(side):
    """One side's fingers from the outer end in, and the other side's mirror image."""
    other = [(w, l, TWINS.get(d, d), g, TWINS.get(s, s), not m) for w, l, d, g, s, m in side[::-1]]
    return side + other


def centred(fingers):
    return AXIS - width(fingers) / 2 + 0.29


def switches(y):
    """The equalising switches and their dummies, under their own legs.

    The NMOS switches and their dummies take a row each, and the PMOS share
    one, so that no row is wider than the bypass pairs apart. Returns the
    lower edges of the two rings and the half width of the PMOS ring.
    """
    eqn, eqp, dumn, dump = (DEVICES[name][1:3] for name in ("eqn", "eqp", "dumn", "dump"))
    shared = {twin: net for net, twin in TWINS.items()}
    nmos = halves([(*eqn, TAP, "AZ", "VCMS", False), (*eqn, "OUTP", "AZ", "VCMS", False)])
    dummies = halves([(*dumn, "VCMS", "AZB", "VCMS", False), (*dumn, TAP, "AZB", TAP, False),
                      (*dumn, "VCMS", "AZB", "VCMS", False)])
    pmos = halves([(*dump, "VCMS", "AZ", "VCMS", False), (*eqp, TAP, "AZB", "VCMS", False),
                   (*dump, TAP, "AZ", TAP, False), (*dump, "VCMS", "AZ", "VCMS", False),
                   (*eqp, "OUTP", "AZB", "VCMS", False)])

    # VCMS on the outer track of every row, a supply track nearest the gates
    rows = [dict(x0=centred(nmos), fingers=nmos, up=False, extra=["VSS"], order=["VSS", "OUTP", TAP, "VCMS"]),
            dict(x0=centred(dummies), fingers=dummies, extra=["VSS"], order=["VSS", TAP, "VCMS"])]
    for spec in rows:
        spec.update(implant="nsdm", lvt=True, shared=shared)
    y = group(0, y, rows, "VSS", both=True)
    row_p = dict(x0=centred(pmos), fingers=pmos, up=False, lvt=True, extra=["VDD"], shared=shared,
                 order=["VDD", "OUTP", TAP, "VCMS"])
    return y, group(0, y - GROUP_GAP, [row_p], "VDD", well=True, both=True), width(pmos) / 2 + 1.71 + 0.4


def bypass(y_bottom, out_y, vcms_y):
    """A pair of units beside each leg, bottom plates down to out_y, top plates to vcms_y.

    Returns the inner edge of the OUTP pair's feed.
    """
    _, side, _, units, _ = DEVICES["bypass"]
    ys = [y_bottom + k * (side + 2.0) for k in range(units)]
    for y in ys:
        mim(X_BYPASS, y, side)
        mim(mirror(X_BYPASS + side), y, side)

    # bottom plates joined and fed down the inner edge, top plates down the outer part
    inner = X_BYPASS + side + 0.2
    boxes = [("met3", X_BYPASS - 0.2, ys[0], inner, ys[-1] + side),
             ("met3", inner - 2.0, out_y - 0.3, inner, ys[0]),
             ("met4", X_BYPASS + 1.0, vcms_y - 0.5, X_BYPASS + 3.0, ys[-1] + side - 0.195)]
    boxes += [("via2", x - 0.1, out_y - 0.1, x + 0.1, out_y + 0.1) for x in (inner - 1.5, inner - 0.5)]
    for layer, x1, y1, x2, y2 in boxes:
        box(top, layer, x1, y1, x2, y2)
        box(top, layer, mirror(x1), y1, mirror(x2), y2)
    return inner - 2.0


def riser(net, x, y_top, y_bottom, ends=()):
    """A met3 riser, with a via onto every detector bus of its net that it crosses."""
    wire("met3", x, y_top, x, y_bottom, 0.4)
    for bus in LOCAL + list(ends):
        if bus[0] == net and y_bottom - 1e-6 <= bus[1] <= y_top + 1e-6:
            reach(bus, x - 0.25, x + 0.25)
            square(top, "via2", x, bus[1], 0.2)


def detector(y0):
    """Legs, bypass and switches as a mirror pair about the middle dummy."""
    ends, dummies, far = legs(X_LEGS, y0, DEVICES["segment"][2], DEVICES["segment"][3])
    places = {net: x + 0.175 for net, x in ends if net != "VCMS"}
    vcms = [x + 0.175 for net, x in ends if net == "VCMS"]

    # dummies' far heads on a VSS strip
    strip = far + 1.2
    BUSES.append(["VSS", strip, dummies[0], dummies[-1] + 0.5])
    for x in dummies:
        box(top, "met1", x + 0.045, far - 1.0, x + 0.305, strip + 0.16)
        square(top, "via1", x + 0.175, strip, 0.15)

    # lower heads down to their landings
    y_vss, y_out, y_tap, y_vcms = (y0 - 1.2 - k * BUS_PITCH for k in range(4))
    landing = {"VSS": y_vss, "OUTP": y_out, "OUTN": y_out, TAP: y_tap, TWINS[TAP]: y_tap, "VCMS": y_vcms}
    for net, x in ends:
        box(top, "met1", x + 0.045, landing[net] - 0.16, x + 0.305, y0 + 1.0)
    LOCAL.append(["VSS", y_vss, dummies[0] + 0.175 - 0.3, dummies[-1] + 0.175 + 0.3])
    for x in dummies:
        square(top, "via1", x + 0.175, y_vss, 0.15)
    feed = bypass(y0 + 1.0, y_out, y_vcms)
    for net, end in (("OUTP", feed), ("OUTN", mirror(feed))):
        x = places[net]
        square(top, "via1", x, y_out, 0.15)
        LOCAL.append([net, y_out, min(x, end) - 0.3, max(x, end) + 0.3])
    for net in (TAP, TWINS[TAP]):
        stack(places[net], y_tap, "met1", "met3")
    for x in vcms:
        stack(x, y_vcms, "met1", "met4")
        plate = X_BYPASS + 3.0 if x < AXIS else mirror(X_BYPASS + 3.0)
        box(top, "met4", min(x, plate) - 0.25, y_vcms - 0.5, max(x, plate) + 0.25, y_vcms + 0.5)

    # switches, their buses kept apart from the trunks
    first = len(BUSES)
    bottom_n, bottom, clear = switches(y_vcms - 2.0)
    supplies = [bus for bus in BUSES[first:] if bus[0] in ("VSS", "VDD")]
    LOCAL.extend(bus for bus in BUSES[first:] if bus not in supplies)
    BUSES[first:] = supplies

    # outputs out under the switches, between a VSS and a VDD bus, so that
    # both their trunks run beside a supply trunk over their whole length
    y_bottom = bottom - 1.5
    for k, (net, start) in enumerate((("VSS", "OUTP"), ("OUTP", "OUTP"), ("OUTN", "OUTN"), ("VDD", "OUTN"))):
        x = places[start]
        BUSES.append([net, y_bottom - k * BUS_PITCH, x - 0.3, x + 0.3])
        if net == start:
            riser(net, x, y_out, y_bottom - k * BUS_PITCH, BUSES[-1:])

    # risers, each side's at the mirror place of the other's
    riser("VSS", AXIS, y_vss, bottom_n, supplies)
    for x in vcms:
        riser("VCMS", x, y_vcms, bottom)
    for net in (TAP, TWINS[TAP]):
        riser(net, places[net], y_tap, bottom)

    # gates joined outside the PMOS ring, where no other detector bus runs
    for net, offset in (("AZ", clear + 1.0), ("AZB", clear + 1.8)):
        ys = [bus[1] for bus in LOCAL if bus[0] == net]
        for x in (AXIS - offset, AXIS + offset):
            riser(net, x, max(ys), min(ys))


def trunks():
    counts = {}
    for bus in BUSES:
        counts[bus[0]] = counts.get(bus[0], 0) + 1
    missing = [net for net in counts if counts[net] > 1 and net not in CHANNEL]
    if missing:
        raise SystemExit(f"levra_ota.py: no trunk for {', '.join(missing)}")
    for index, net in enumerate(net for net in CHANNEL if counts.get(net, 0) > 1):
        x = X_CHANNEL + index * TRUNK_PITCH
        ys = []
        for bus in BUSES:
            if bus[0] == net:
                reach(bus, x - 0.25, x + 0.25)
                square(top, "via2", x, bus[1], 0.2)
                ys.append(bus[1])
        wire("met3", x, min(ys), x, max(ys), 0.4)


def draw():
    column()
    detector(-2.0 - 2 * HEAD - DEVICES["segment"][2])

    # rings onto their buses, trunks, buses, labels
    for net, x, x1, y1, x2, y2 in TIES:
        bus = next(bus for bus in BUSES if bus[0] == net and y1 < bus[1] < y2 and bus[2] < x2 and bus[3] > x1)
        reach(bus, x - 0.2, x + 0.2)
        stack(x, bus[1], "li", "met2")
    trunks()
    for net, y, x1, x2 in BUSES + LOCAL:
        box(top, "met2", x1, y - 0.2, x2, y + 0.2)
    for net in PORTS:
        bus = next(bus for bus in BUSES + LOCAL if bus[0] == net)
        top.shapes(layout.layer(*LABEL)).insert(db.Text(net, nm(bus[2] + 0.25), nm(bus[1])))


def picture(gds, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    colours = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 900)


if __name__ == "__main__":
    draw()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)

    # The committed picture is redrawn on request only, so a build leaves it alone.
    if "--picture" in sys.argv[1:]:
        picture(GDS, PICTURE)
    box_um = top.dbbox()
    print(f"{GDS}: {box_um.width():.1f} x {box_um.height():.1f} um")
