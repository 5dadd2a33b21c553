import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402

# unit array, top row first: R reference diode, 0..5 segment, B balance unit, C centring unit, . position
# left empty (each segment point-symmetric about the centre, seg0 opposite the balance unit)
UNIT_MAP = [
    "4R5R3R5R",
    "R1R2R4R5",
    "5R5R5R4R",
    "R5R4R3R5",
    "5R4R5R5R",
    "R3R5R5R4",
    "3R5R5R4R",
    "R5RBC4R2",
    "2R4R0R5R",
    "R4R5R5R3",
    "4R5R5R3R",
    "R5R5R4R5",
    "5R3R4R5R",
    "R4R5R5R5",
    "5R4R2R1R",
    "R5R3R5R4",
]

# steering switch pairs, one segment a line: the segment, then each switch's folding node and gate
STEERING = [
    ("seg0", ("foldp", "trim0"), ("foldn", "trim0_b")),
    ("seg1", ("foldp", "trim1"), ("foldn", "trim1_b")),
    ("seg2", ("foldp", "trim2"), ("foldn", "trim2_b")),
    ("seg3", ("foldp", "trim3"), ("foldn", "trim3_b")),
    ("seg4", ("foldp", "trim4"), ("foldn", "trim4_b")),
    ("seg5", ("foldp", "trim5_b"), ("foldn", "trim5")),
]

# fixed folding sources, bottom row first: left outer, left inner, right inner, right outer pair,
# each pair two fingers on one source with their drains on foldp (p) or foldn (n), .. a shorted dummy pair
FOLDING = [
    "pn np  np pn",
    "np pn  pn np",
    "pn np  .. np",
]

UNIT = {"w": "0.75u", "l": "10u", "ng": 1}
UNIT_PAIR = {"w": "1.5u", "l": "10u", "ng": 2}
FOLD_PAIR = {"w": "16u", "l": "4u", "ng": 2}
SWITCH_PAIR = {"w": "2u", "l": "0.13u", "ng": 2}
INVERTER_N = {"w": "0.3u", "l": "0.13u", "ng": 1}
INVERTER_P = {"w": "0.5u", "l": "0.13u", "ng": 1}

# the drawing works in array coordinates: x from the left dummy column, y from the bottom pair
ORIGIN_X, ORIGIN_Y = 20.0, 3.8
LEFT, RIGHT, BOTTOM, TOP = -20.0, 127.1, -3.8, 37.25

PAIR_PITCH = 3.10
B_OFFSET = 1.37
FINGER = 10.38
PAIR_BASES = [10.98 + 21.36 * index for index in range(4)]
DUMMY_BASES = [0.0, 96.42]
ARRAY_RIGHT = 107.1
STRAPS = [(-0.7, -0.4), (107.5, 107.8)]

FOLD_BASES = [-19.4, -10.04, 108.08, 117.44]
FOLD_ROWS = [(1.0, False), (9.62, True), (18.62, False)]
FOLD_LINES = [9.31, 26.93]
FOLD_STUB_Y = 5.0
FOLD_RAILS = [0.49, 18.13]

BUS_Y = [29.54 + 0.55 * index for index in range(6)]
SWITCH_Y = 33.2
FOLD_BUS_Y = {"foldn": 35.2, "foldp": 36.4}
SHIELD_Y = [34.6, 35.8, 37.0]
VDD_Y, VBN_Y, PAD_VIA_Y = -2.15, -3.3, -2.8

TRACK = 0.22
DRAIN_NETS = {"R": "idac", "B": "foldn", "C": "centre_unit", **{str(bit): f"seg{bit}" for bit in range(6)}}
SLOT = {**{f"seg{bit}": bit for bit in range(6)}, "foldn": 6, "centre_unit": 7, "idac": 8}
CENTRE_COLUMN = 7
SWITCH = {"w": "1u", "l": "0.13u", "ng": 1}
LANE_SLOTS = (10, 14)


def rect(cell, layer, x0, y0, x1, y1):
    kit.rect(cell, layer, x0 + ORIGIN_X, y0 + ORIGIN_Y, x1 + ORIGIN_X, y1 + ORIGIN_Y)


def place(cell, params, x, y, mirror=False, kind="nmos"):
    device = kit.device(cell.layout(), kind, **params)
    kit.place(cell, device, x + ORIGIN_X, y + ORIGIN_Y, mirror=mirror)


def via(cell, x, y, bottom="Metal1", top="Metal2"):
    kit.via(cell, bottom, top, x + ORIGIN_X, y + ORIGIN_Y)


def contacts(cell, x0, x1, y, pitch=0.5):
    """A row of poly or diffusion contacts from x0 to x1, centred on y."""
    count = int((x1 - x0 - 0.16) / pitch) + 1
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        x = start + index * pitch
        rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def vertical(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(cell, layer, y, x0, x1, width):
    rect(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def track(cell, x, y0, y1):
    vertical(cell, "Metal2", x, y0 - 0.15, y1 + 0.15, TRACK)


def pad(cell, ports, name, x0, y0, x1, y1, via_x, via_y, bottom):
    """A Metal3 landing pad with its label, reached from the bottom metal at (via_x, via_y)."""
    rect(cell, "Metal3", x0, y0, x1, y1)
    via(cell, via_x, via_y, bottom, "Metal3")
    if bottom == "Metal1":
        rect(cell, "Metal2", via_x - 0.3, via_y - 0.15, via_x + 0.3, via_y + 0.15)
    x, y = (x0 + x1) / 2 + ORIGIN_X, (y0 + y1) / 2 + ORIGIN_Y
    kit.label(cell, "Metal3", name, x, y)
    ports.setdefault(name, []).append((round(x, 3), round(y, 3)))


# unit columns


def column_poly(column):
    base = PAIR_BASES[column // 2]
    return base + 0.34 + FINGER * (column % 2)


def column_drain(column):
    base = PAIR_BASES[column // 2]
    return base + 0.15 if column % 2 == 0 else base + 20.91


def slot_x(column, slot):
    """Track positions over a column's gate, counted from its drain side."""
    poly = column_poly(column)
    offset = 0.9 + 0.5 * slot
    return poly + offset if column % 2 == 0 else poly + 10.0 - offset


def lanes(column):
    first, second = (slot_x(column, slot) for slot in LANE_SLOTS)
    return min(first, second), max(first, second)


# rows of units


def row_geometry(y, flipped):
    """Stripe extensions towards the gate line and towards the rail for a row whose active starts at y."""
    if flipped:
        return (y - 0.25, y + 0.1), (y + 0.65, y + 1.15)
    return (y + 0.65, y + 1.0), (y - 0.4, y + 0.1)


def draw_row(cell, y, flipped, marks, taps):
    """One row of units, one map character a column, with a dummy unit at both ends."""
    to_line, to_rail = row_geometry(y, flipped)
    origin = y + 0.75 if flipped else y

    def stripe(x, span):
        rect(cell, "Metal1", x - 0.08, span[0], x + 0.08, span[1])

    for base in DUMMY_BASES:
        place(cell, UNIT, base, origin, flipped)
        stripe(base + 0.15, to_rail)
        stripe(base + 10.53, to_rail)

    for index, base in enumerate(PAIR_BASES):
        fingers = marks[2 * index:2 * index + 2]
        present = [mark != "." for mark in fingers]
        if all(present):
            place(cell, UNIT_PAIR, base, origin, flipped)
        for finger, mark in enumerate(fingers):
            if present[finger] and not all(present):
                place(cell, UNIT, base + FINGER * finger, origin, flipped)
        if any(present):
            stripe(base + 10.53, to_rail)
        for finger, mark in enumerate(fingers):
            column = 2 * index + finger
            drain = column_drain(column)
            if mark in "DR":
                stripe(drain, to_line)
            elif mark != ".":
                net = DRAIN_NETS[mark]
                x = slot_x(column, SLOT[net])
                stub = y + 0.375
                rect(cell, "Metal1", min(drain - 0.08, x - 0.145), stub - 0.145, max(drain + 0.08, x + 0.145),
                     stub + 0.145)
                via(cell, x, stub)
                taps.setdefault((net, column), []).append(stub)


def draw_gate_line(cell, k, rows_present, dummy):
    """Poly straps and contacts between row A and row B of pair k, and the Metal1 line over them."""
    y = PAIR_PITCH * k + 1.06
    polys = [base + 0.34 for base in DUMMY_BASES]
    polys += [column_poly(column) for column in range(8) if any(rows_present[column])]
    for x in polys:
        rect(cell, "GatPoly", x, y - 0.15, x + 10.0, y + 0.15)
        contacts(cell, x + 0.2, x + 9.8, y)
    if dummy:
        horizontal(cell, "Metal1", y, STRAPS[0][0], STRAPS[1][1], 0.22)
        return
    horizontal(cell, "Metal1", y, PAIR_BASES[0] + 0.07, PAIR_BASES[-1] + 20.99, 0.22)
    horizontal(cell, "Metal1", y, STRAPS[0][0], DUMMY_BASES[0] + 10.2, 0.22)
    horizontal(cell, "Metal1", y, DUMMY_BASES[1] + 0.48, STRAPS[1][1], 0.22)


def draw_array(cell, taps):
    rows = [list(line) for line in reversed(UNIT_MAP)]
    dummy_row = ["D"] * 8

    # dummy row below, eight pairs of rows, dummy row above
    draw_row(cell, B_OFFSET, True, dummy_row, taps)
    for row, line in enumerate(rows):
        k = row // 2 + 1
        flipped = row % 2 == 1
        draw_row(cell, PAIR_PITCH * k + (B_OFFSET if flipped else 0.0), flipped, line, taps)
    draw_row(cell, PAIR_PITCH * 9, False, dummy_row, taps)

    for k in range(10):
        if k in (0, 9):
            draw_gate_line(cell, k, [(True, True)] * 8, True)
            continue
        lower, upper = rows[2 * k - 2], rows[2 * k - 1]
        present = [(lower[column] != ".", upper[column] != ".") for column in range(8)]
        draw_gate_line(cell, k, present, False)

    # substrate rails between pairs, tied to the straps at both ends
    for k in range(9):
        y = PAIR_PITCH * k + 2.46
        place(cell, {"w": f"{ARRAY_RIGHT + 1.2:.2f}u", "l": "0.3u"}, -0.6, y, kind="ptap1")
        rect(cell, "Metal1", STRAPS[0][0], y, STRAPS[1][1], y + 0.3)
    for x0, x1 in STRAPS:
        rect(cell, "Metal1", x0, FOLD_RAILS[0] - 0.15, x1, SHIELD_Y[0] + 0.15)

    # reference gate lines joined by two idac tracks
    idac_x = [slot_x(0, SLOT["idac"]), slot_x(7, SLOT["idac"])]
    lines = [PAIR_PITCH * k + 1.06 for k in range(1, 9)]
    for x in idac_x:
        for y in lines:
            via(cell, x, y)
    track(cell, idac_x[0], PAD_VIA_Y, lines[-1])
    track(cell, idac_x[1], lines[0], lines[-1])
    return idac_x[0]


# fixed folding sources


def fold_slot(base, finger, net):
    """Drain track over a folding finger; the right side mirrors the left with foldp and foldn swapped."""
    near = (net == "foldp") == (base < 0)
    offset = 1.14 if near else 2.34
    return base + offset if finger == 0 else base + 9.06 - offset


def draw_folding(cell):
    taps = set()
    rail_spans = [(FOLD_BASES[0] - 0.15, STRAPS[0][1]), (STRAPS[1][0], FOLD_BASES[3] + 9.21)]
    for y in FOLD_RAILS:
        for x0, x1 in rail_spans:
            rect(cell, "Metal1", x0, y - 0.15, x1, y + 0.15)
    for x0, x1 in ((FOLD_BASES[0] + 0.1, FOLD_BASES[1] + 8.96), (FOLD_BASES[2] + 0.1, FOLD_BASES[3] + 8.96)):
        for y in FOLD_RAILS:
            place(cell, {"w": f"{x1 - x0:.2f}u", "l": "0.3u"}, x0, y - 0.15, kind="ptap1")

    for row, ((y, flipped), line) in enumerate(zip(FOLD_ROWS, FOLDING)):
        pairs = line.split()
        gate_y = FOLD_LINES[0] if row < 2 else FOLD_LINES[1]
        rail_y = FOLD_RAILS[0] if row == 0 else FOLD_RAILS[1]
        for base, fingers in zip(FOLD_BASES, pairs):
            place(cell, FOLD_PAIR, base, y + 8.0 if flipped else y, flipped)
            source = base + 4.53
            vertical(cell, "Metal1", source, rail_y, y + 4.0, 0.16)
            for finger in range(2):
                rect(cell, "GatPoly", base + 0.34 + 4.38 * finger, gate_y - 0.15, base + 4.34 + 4.38 * finger,
                     gate_y + 0.15)
                contacts(cell, base + 0.54 + 4.38 * finger, base + 4.14 + 4.38 * finger, gate_y)
            if fingers == "..":
                for drain in (base + 0.15, base + 8.91):
                    vertical(cell, "Metal1", drain, rail_y, gate_y, 0.16)
                horizontal(cell, "Metal1", gate_y, base + 0.07, base + 8.99, 0.22)
                continue
            for finger, mark in enumerate(fingers):
                net = "foldp" if mark == "p" else "foldn"
                drain = base + 0.15 if finger == 0 else base + 8.91
                x = fold_slot(base, finger, net)
                stub = y + 4.0
                rect(cell, "Metal1", min(drain - 0.08, x - 0.145), stub - 0.145, max(drain + 0.08, x + 0.145),
                     stub + 0.145)
                via(cell, x, stub)
                taps.add((net, x))

    # vbn lines, with a dummy pair's own piece of line tied to vss through its drains
    vbn_x = [FOLD_BASES[0] + 3.54, FOLD_BASES[3] + 5.52]
    for gate_y, rows in ((FOLD_LINES[0], FOLDING[:2]), (FOLD_LINES[1], FOLDING[2:])):
        active = [any(line.split()[index] != ".." for line in rows) for index in range(4)]
        for side in (slice(0, 2), slice(2, 4)):
            bases = [base for base, used in zip(FOLD_BASES[side], active[side]) if used]
            if bases:
                horizontal(cell, "Metal1", gate_y, min(bases) + 0.07, max(bases) + 8.99, 0.22)
        if not (active[0] and active[3]):
            raise ValueError("the outer folding pairs carry the vbn taps and must not be dummies")
        for x in vbn_x:
            via(cell, x, gate_y)
    for x in vbn_x:
        track(cell, x, VBN_Y, FOLD_LINES[1])
        via(cell, x, VBN_Y)
    horizontal(cell, "Metal1", VBN_Y, vbn_x[0] - 0.3, vbn_x[1] + 0.3, 0.3)

    # every drain track runs from the lowest row, so foldp and foldn get equal lengths
    for net, x in sorted(taps):
        track(cell, x, FOLD_STUB_Y, FOLD_BUS_Y[net])
        via(cell, x, FOLD_BUS_Y[net])


# steering switches and bit inverters


def draw_switches(cell, bus_taps):
    for index, (segment, left, right) in enumerate(STEERING):
        column = index + 1
        lane_left, lane_right = lanes(column)
        middle = (lane_left + lane_right) / 2
        x = middle - 0.66
        y = SWITCH_Y
        place(cell, SWITCH_PAIR, x, y)

        # gates, contacted below the fingers and carried out to the lanes
        for finger, lane in ((0, lane_left), (1, lane_right)):
            centre = x + 0.405 + 0.51 * finger
            rect(cell, "GatPoly", centre - 0.15, y - 0.52, centre + 0.15, y - 0.18)
            rect(cell, "Cont", centre - 0.08, y - 0.45, centre + 0.08, y - 0.29)
            rect(cell, "Metal1", min(lane - 0.145, centre - 0.13), y - 0.5, max(lane + 0.145, centre + 0.13),
                 y - 0.24)
            via(cell, lane, y - 0.37)

        # segment node down to its bus, folding nodes up to theirs
        via(cell, middle, y + 0.195)
        bus = BUS_Y[int(segment[3:])]
        track(cell, middle, bus, y + 0.195)
        via(cell, middle, bus)
        bus_taps.setdefault(segment, []).append(middle)
        for offset, (node, _) in ((-0.51, left), (0.51, right)):
            via(cell, middle + offset, y + 0.8)
            track(cell, middle + offset, y + 0.8, FOLD_BUS_Y[node])
            via(cell, middle + offset, FOLD_BUS_Y[node])


def draw_centring_switch(cell, ports, stubs, column):
    """The centring switch above the last column, gated straight from its pad, with no inverter.

    The unit's drain crosses the array on Metal3 at its own row, since every Metal2 slot above the array
    is taken.
    """
    lane, _ = lanes(CENTRE_COLUMN)
    middle = sum(lanes(CENTRE_COLUMN)) / 2
    x, y = middle - 0.66, SWITCH_Y
    place(cell, SWITCH, x, y)

    gate = x + 0.405
    rect(cell, "GatPoly", gate - 0.15, y - 0.52, gate + 0.15, y - 0.18)
    rect(cell, "Cont", gate - 0.08, y - 0.45, gate + 0.08, y - 0.29)
    rect(cell, "Metal1", min(lane - 0.145, gate - 0.13), y - 0.5, max(lane + 0.145, gate + 0.13), y - 0.24)
    via(cell, lane, y - 0.37)
    track(cell, lane, PAD_VIA_Y, y - 0.37)
    pad(cell, ports, "centre", lane - 1.0, BOTTOM, lane + 1.0, BOTTOM + 2.0, lane, PAD_VIA_Y, "Metal2")

    # foldn on the left strip, the unit on the right
    foldn_x = x + 0.15
    via(cell, foldn_x, y + 0.8)
    track(cell, foldn_x, y + 0.8, FOLD_BUS_Y["foldn"])
    via(cell, foldn_x, FOLD_BUS_Y["foldn"])
    unit_x, stub = slot_x(column, SLOT["centre_unit"]), min(stubs)
    via(cell, unit_x, stub, "Metal2", "Metal3")
    rect(cell, "Metal2", unit_x - 0.2, stub - 0.2, unit_x + 0.2, stub + 0.2)
    rect(cell, "Metal3", unit_x - 0.15, stub - 0.15, middle + 0.15, stub + 0.15)
    via(cell, middle, stub, "Metal2", "Metal3")
    track(cell, middle, stub, y + 0.195)
    via(cell, middle, y + 0.195)


def draw_inverters(cell, ports):
    spans = []
    for index, (_, left, right) in enumerate(STEERING):
        lane_left, lane_right = lanes(index + 1)
        gate_left = left[1]
        # the input lane carries the true bit, the other lane its complement
        sign = 1 if not gate_left.endswith("_b") else -1
        lane_in = lane_left if sign == 1 else lane_right
        origin = lane_in + 0.38 * sign
        bit = gate_left if sign == 1 else right[1]

        def local(layer, x0, y0, x1, y1):
            a, b = origin + sign * x0, origin + sign * x1
            rect(cell, layer, min(a, b), y0, max(a, b), y1)

        device_x = origin if sign == 1 else origin - 0.81
        place(cell, INVERTER_P, device_x, -1.3, kind="pmos")
        place(cell, INVERTER_N, device_x, 0.1)
        spans.append((min(device_x, lane_left), max(device_x + 0.81, lane_right)))

        # shared gate with its contact out on the input side, drains joined towards the output lane
        local("GatPoly", 0.34, -0.65, 0.47, -0.05)
        local("GatPoly", -0.53, -0.42, 0.47, -0.28)
        local("GatPoly", -0.53, -0.5, -0.23, -0.2)
        local("Cont", -0.46, -0.43, -0.3, -0.27)
        local("Metal1", -0.535, -0.505, -0.225, -0.195)
        local("Metal1", 0.58, -0.85, 0.74, 0.15)
        local("Metal1", 0.58, -0.48, 1.765, -0.22)
        local("Metal1", 0.07, -1.75, 0.23, -1.25)
        local("Metal1", 0.07, 0.35, 0.23, 1.0)
        via(cell, lane_in, -0.35)
        via(cell, origin + 1.62 * sign, -0.35)

        # input lane from its pad, both lanes up to the switch gates
        lane_out = origin + 1.62 * sign
        track(cell, lane_in, PAD_VIA_Y, SWITCH_Y - 0.37)
        track(cell, lane_out, -0.35, SWITCH_Y - 0.37)
        pad(cell, ports, bit, lane_in - 1.0, BOTTOM, lane_in + 1.0, BOTTOM + 2.0, lane_in, PAD_VIA_Y, "Metal2")

    # one n-well and tie row under all pmos
    x0 = min(span[0] for span in spans) - 0.6
    x1 = max(span[1] for span in spans) + 0.6
    rect(cell, "NWell", x0, -2.89, x1, -0.49)
    place(cell, {"w": f"{x1 - x0 - 0.6:.2f}u", "l": "1u"}, x0 + 0.3, -2.65, kind="ntap1")


def draw(layout):
    cell = layout.create_cell("rt_trimdac")
    ports = {}
    taps = {}
    bus_taps = {}

    idac_x = draw_array(cell, taps)
    draw_folding(cell)
    draw_switches(cell, bus_taps)
    draw_inverters(cell, ports)

    # unit tracks up to the segment buses, the balance unit up to foldn
    for (net, column), stubs in taps.items():
        if net == "centre_unit":
            draw_centring_switch(cell, ports, stubs, column)
            continue
        x = slot_x(column, SLOT[net])
        top = FOLD_BUS_Y[net] if net in FOLD_BUS_Y else BUS_Y[int(net[3:])]
        track(cell, x, min(stubs), top)
        via(cell, x, top)
        if net.startswith("seg"):
            bus_taps.setdefault(net, []).append(x)

    # an open foldp twin over the mirror column of the balance track, so both folding nodes carry one wire
    rise = FOLD_BUS_Y["foldp"] - FOLD_BUS_Y["foldn"]
    for (net, column), stubs in taps.items():
        if net == "foldn":
            twin = slot_x(7 - column, SLOT[net])
            track(cell, twin, min(stubs) + rise, FOLD_BUS_Y["foldp"])
            via(cell, twin, FOLD_BUS_Y["foldp"])

    for net, xs in bus_taps.items():
        horizontal(cell, "Metal1", BUS_Y[int(net[3:])], min(xs) - 0.3, max(xs) + 0.3, 0.28)

    # folding buses, each between two vss shields, all five lines over one span
    fold_span = (FOLD_BASES[0] + 0.9, FOLD_BASES[3] + 8.16)
    for y in list(FOLD_BUS_Y.values()) + SHIELD_Y:
        horizontal(cell, "Metal1", y, fold_span[0], fold_span[1], 0.3)
    for x0, x1 in STRAPS:
        x = (x0 + x1) / 2
        for y in SHIELD_Y:
            via(cell, x, y)
        track(cell, x, SHIELD_Y[0], SHIELD_Y[-1])

    # vdd rail
    horizontal(cell, "Metal1", VDD_Y, LEFT + 0.45, RIGHT - 0.45, 0.7)

    # pads
    centre = ARRAY_RIGHT / 2
    pad(cell, ports, "foldp", centre - 2.5, TOP - 2.3, centre - 0.5, TOP, centre - 1.5, FOLD_BUS_Y["foldp"], "Metal1")
    pad(cell, ports, "foldn", centre + 0.5, TOP - 2.3, centre + 2.5, TOP, centre + 1.5, FOLD_BUS_Y["foldn"], "Metal1")
    pad(cell, ports, "vbn", 4.0, BOTTOM, 6.0, BOTTOM + 2.0, 5.0, VBN_Y, "Metal1")
    pad(cell, ports, "idac", idac_x - 1.0, BOTTOM, idac_x + 1.0, BOTTOM + 2.0, idac_x, PAD_VIA_Y, "Metal2")
    for x0, x1, via_x in ((LEFT, LEFT + 2.0, LEFT + 0.8), (RIGHT - 2.0, RIGHT, RIGHT - 0.8)):
        pad(cell, ports, "vdd", x0, VDD_Y - 1.0, x1, VDD_Y + 1.0, via_x, VDD_Y, "Metal1")
        pad(cell, ports, "vss", x0, FOLD_RAILS[1] - 1.0, x1, FOLD_RAILS[1] + 1.0, via_x, FOLD_RAILS[1], "Metal1")
    return cell, ports


if __name__ == "__main__":
    layout = kit.new_layout()
    draw(layout)
    kit.write(layout, sys.argv[1])
