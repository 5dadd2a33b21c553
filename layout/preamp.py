import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

NAME = "rt_preamp"
PORTS = ["vdd", "vss", "inp", "inn", "foldp", "foldn", "pre", "vbp", "vbpc", "vbnc"]

# placement, finger by finger and left to right: a and b are the two halves of each matched group
PAIR_UPPER = "abba" * 5
PAIR_LOWER = "baab" * 5
LOAD_ROW = "abbaabbaabbaab"
CASCODE_HALF = ["a", "bb", "aa", "bb"]
TAIL_ROWS = 6
TAIL_FINGERS = 15

PAIR_NETS = {"a": "foldp", "b": "foldn"}
LOAD_NETS = {"a": "loadp", "b": "loadn"}
CASCODE_NETS = {"a": ("foldp", "mirror"), "b": ("foldn", "pre")}
LOAD_CASCODE_NETS = {"a": ("loadp", "mirror"), "b": ("loadn", "pre")}

# gate bars lie 0.40 to 0.90 um off the active edge, with their contacts and Metal1 centred at 0.65
BAR_NEAR = 0.40
BAR_FAR = 0.90
BAR_MID = 0.65
PAD = 2.0

# vertical plan in um
VSS_RAIL = (1.4, 2.0)
VDD_RAIL = (29.9, 30.5)
SIGNAL_Y = 29.3
HEIGHT = 31.6
CASCODE_Y = 2.6
LOAD_CASCODE_Y = 3.6
LOAD_Y = 6.7
PAIR_Y = 6.7
PAIR_FINGER = 10.0
PAIR_CHANNEL = 1.3
TAIL_BOTTOM = 9.75

# Metal2 levels through both cascode rows: each fold bus has one drain bus beside it
LEVEL = {"mirror": 4.35, "foldp": 3.85, "foldn": 3.35, "pre": 2.85, "loadp": 3.85, "loadn": 3.35}


def hwire(cell, metal, x0, x1, y, width=0.3):
    kit.rect(cell, metal, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, metal, x, y0, y1, width=0.3):
    kit.rect(cell, metal, x - width / 2, y0, x + width / 2, y1)


def via12(cell, x, y):
    kit.via(cell, "Metal1", "Metal2", x, y)


def via23(cell, x, y):
    kit.via(cell, "Metal2", "Metal3", x, y)


def via13(cell, x, y):
    # the stack's own Metal2 landing is under the minimum area
    kit.via(cell, "Metal1", "Metal3", x, y)
    kit.rect(cell, "Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def tap(cell, kind, x0, y0, x1, y1):
    device = kit.device(cell.layout(), kind, w=f"{round(x1 - x0, 3):g}u", l=f"{round(y1 - y0, 3):g}u")
    kit.place(cell, device, x0, y0)
    kit.rect(cell, "Metal1", x0, y0 + 0.03, x1, y1 - 0.03)


class Row:
    """Fingers at one pitch, built from runs that are one PCell each.

    A run is (gate nets, strip nets, empty slots before it). Strip i of a run lies left of its gate i.
    """

    def __init__(self, cell, kind, w, l, x0, y0, runs):
        self.cell = cell
        self.l = l
        self.y0 = y0
        self.top = y0 + w
        self.pitch = round(l + 0.38, 3)
        self.strips = []
        self.gates = []
        slot = 0
        for gates, strips, skip in runs:
            slot += skip
            x = x0 + slot * self.pitch
            device = kit.device(cell.layout(), kind, w=f"{round(w * len(gates), 3):g}u", l=f"{l:g}u", ng=len(gates))
            kit.place(cell, device, x, y0)
            self.strips += [(x + i * self.pitch + 0.15, net) for i, net in enumerate(strips)]
            self.gates += [(x + i * self.pitch + 0.34 + l / 2, net) for i, net in enumerate(gates)]
            slot += len(gates) + 1
        self.left = x0
        self.right = x0 + (slot - 1) * self.pitch + 0.3
        if kind.startswith("pmos"):
            # one implant over the whole row, since the PCells' own leave gaps under 0.31 um between runs
            margin = 0.4 if kind == "pmosHV" else 0.3
            kit.rect(cell, "pSD", self.left - 0.18, y0 - margin, self.right + 0.18, self.top + margin)

    def gates_of(self, net):
        return [i for i, (x, n) in enumerate(self.gates) if n == net]

    def bar(self, side, indices, m1_from=None, m1_to=None):
        """Join the chosen gates by a poly bar on one side; returns the bar's Metal1 centre."""
        sign, edge = (1, self.top) if side == "top" else (-1, self.y0)
        near, far, mid = edge + sign * BAR_NEAR, edge + sign * BAR_FAR, edge + sign * BAR_MID
        xs = [self.gates[i][0] for i in indices]
        half = self.l / 2
        for x in xs:
            kit.rect(self.cell, "GatPoly", x - half, edge, x + half, far)
            kit.rect(self.cell, "Cont", x - 0.08, mid - 0.08, x + 0.08, mid + 0.08)
        kit.rect(self.cell, "GatPoly", min(xs) - half, near, max(xs) + half, far)
        left = min([min(xs) - 0.13] + ([m1_from] if m1_from is not None else []))
        right = max([max(xs) + 0.13] + ([m1_to] if m1_to is not None else []))
        hwire(self.cell, "Metal1", left, right, mid, 0.26)
        return mid

    def column(self, index, y):
        """Stretch a strip's Metal1 from the active area to y."""
        x = self.strips[index][0]
        if y > self.top:
            kit.rect(self.cell, "Metal1", x - 0.08, self.top, x + 0.08, y)
        elif y < self.y0:
            kit.rect(self.cell, "Metal1", x - 0.08, y, x + 0.08, self.y0)

    def bus(self, net, y, x_from=None, x_to=None, width=0.28):
        """Via every strip of net to a Metal2 bus at y."""
        xs = []
        for i, (x, n) in enumerate(self.strips):
            if n == net:
                self.column(i, y + 0.105)
                self.column(i, y - 0.105)
                via12(self.cell, x, y)
                xs.append(x)
        left = min(xs + ([x_from] if x_from is not None else [])) - 0.145
        right = max(xs + ([x_to] if x_to is not None else [])) + 0.145
        hwire(self.cell, "Metal2", left, right, y, width)

    def dummy(self, gate, side, tie_y=None):
        """Short a one-finger dummy's gate to its two strips, and stretch the strips on to tie_y."""
        first = min(i for i, (x, n) in enumerate(self.strips) if abs(x - self.gates[gate][0]) < self.pitch)
        mid = self.bar(side, [gate], self.strips[first][0] - 0.08, self.strips[first + 1][0] + 0.08)
        for i in (first, first + 1):
            self.column(i, mid + (0.13 if side == "top" else -0.13))
            if tie_y is not None:
                self.column(i, tie_y)


def shared_source(pattern, nets, source):
    """One diffusion for two devices with a common source: drains and sources alternate."""
    strips = []
    for i in range(len(pattern) + 1):
        if i % 2:
            strips.append(source)
        else:
            strips.append(nets[pattern[min(i, len(pattern) - 1)]])
    return [nets[g] for g in pattern], strips


def split_runs(half, nets):
    """Runs of the left half, then their mirror image with the two devices swapped.

    Each run of one device has its sources outside and its drains inside.
    """
    swap = {"a": "b", "b": "a"}
    rename = {nets["a"][k]: nets["b"][k] for k in range(2)}
    rename.update({v: k for k, v in rename.items()})
    left = []
    for run in half:
        source, drain = nets[run[0]]
        left.append((list(run), [(source, drain)[i % 2] for i in range(len(run) + 1)]))
    right = [([swap[g] for g in gates], [rename[s] for s in reversed(strips)]) for gates, strips in reversed(left)]
    return left, right


def dummy_run(net):
    return ([net], [net, net], 0)


def draw(layout):
    cell = layout.create_cell(NAME)
    ports = {name: [] for name in PORTS}

    def pad(name, x, y):
        kit.rect(cell, "Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        kit.label(cell, "Metal3", name, x, y)
        ports[name].append((round(x, 3), round(y, 3)))

    # horizontal plan: the pair centred, the tail left of it, the mirror stack right of it
    hv_pitch = 1.38
    pair_width = (len(PAIR_UPPER) + 4) * hv_pitch + 0.3
    tail_width = TAIL_FINGERS * hv_pitch + 0.3
    vdd_left_x = 0.9
    vbnc_x = 1.75
    vbp_x = 2.4
    tail_x = 2.8
    tail_common_x = tail_x + tail_width + 0.6
    pair_x = tail_x + tail_width + 6.2
    middle = pair_x + pair_width / 2
    width = 2 * middle

    # input pair, two rows in a well of their own
    rows = []
    for pattern, y0 in ((PAIR_UPPER, PAIR_Y + PAIR_FINGER + PAIR_CHANNEL), (PAIR_LOWER, PAIR_Y)):
        gates, strips = shared_source(pattern, PAIR_NETS, "common")
        runs = [dummy_run("common"), (gates, strips, 0), dummy_run("common")]
        rows.append(Row(cell, "pmosHV", PAIR_FINGER, 1.0, pair_x, y0, runs))
    upper, lower = rows
    end = len(upper.gates) - 1

    tap_left = (pair_x - 1.5, pair_x - 0.5)
    tap_right = (upper.right + 0.5, upper.right + 1.5)
    for x0, x1 in (tap_left, tap_right):
        tap(cell, "ntap1", x0, lower.y0, x1, upper.top)
    well = (tap_left[0] - 0.62, lower.y0 - 0.62, tap_right[1] + 0.62, upper.top + 0.62)
    kit.rect(cell, "NWell", *well)
    kit.rect(cell, "ThickGateOx", *well)

    inp_lane = tap_left[0] - 0.5
    foldp_lane = inp_lane - 0.8
    inn_lane = tap_right[1] + 0.5
    foldn_lane = inn_lane + 0.8

    # pair gates: inp on the outer bars, inn on the shared middle bar
    inp_top = upper.bar("top", upper.gates_of("foldp"), m1_from=inp_lane)
    inp_bottom = lower.bar("bottom", lower.gates_of("foldp"), m1_from=inp_lane)
    vwire(cell, "Metal1", inp_lane, inp_bottom - 0.13, inp_top + 0.13)
    inn_jog = tap_right[0] - 0.4
    upper.bar("bottom", upper.gates_of("foldn"))
    inn_mid = lower.bar("top", lower.gates_of("foldn"), m1_to=inn_jog)
    via12(cell, inn_jog, inn_mid)
    hwire(cell, "Metal2", inn_jog - 0.145, inn_lane + 0.145, inn_mid)
    via12(cell, inn_lane, inn_mid)
    # the inn lane reaches down as far as the inp lane, so each fold lane has an input lane alongside
    vwire(cell, "Metal1", inn_lane, inp_bottom - 0.13, SIGNAL_Y + 0.105)
    via12(cell, inn_lane, SIGNAL_Y)

    # pair dummies
    upper.dummy(0, "bottom")
    lower.dummy(0, "top")
    upper.dummy(end, "top")
    lower.dummy(end, "bottom")

    # pair buses, mirrored between the rows
    common_buses = []
    for row, order in ((upper, ("foldp", "common", "foldn")), (lower, ("foldn", "common", "foldp"))):
        for level, net in zip((7.5, 5.0, 2.5), order):
            y = row.y0 + level
            if net == "foldp":
                row.bus(net, y, x_from=foldp_lane, width=0.4)
                via12(cell, foldp_lane, y)
            elif net == "foldn":
                row.bus(net, y, x_to=foldn_lane, width=0.4)
                via12(cell, foldn_lane, y)
            else:
                common_buses.append(y)
                row.bus(net, y, x_from=tail_common_x, x_to=sum(tap_right) / 2, width=0.4)
                for x0, x1 in (tap_left, tap_right):
                    via12(cell, (x0 + x1) / 2, y)
    for x in (foldp_lane, foldn_lane):
        vwire(cell, "Metal1", x, LEVEL["foldn"] - 0.15, upper.y0 + 7.7)

    # folding cascodes, split at the centre for the fold wires
    left_runs, right_runs = split_runs(CASCODE_HALF, CASCODE_NETS)
    runs = [dummy_run("vss")] + [(g, s, 0) for g, s in left_runs]
    runs += [(g, s, 4 if i == 0 else 0) for i, (g, s) in enumerate(right_runs)] + [dummy_run("vss")]
    slots = 2 * (2 + sum(len(r) + 1 for r in CASCODE_HALF)) + 4
    cascode = Row(cell, "nmos", 2.0, 0.5, middle - ((slots - 1) * 0.88 + 0.3) / 2, CASCODE_Y, runs)
    end = len(cascode.gates) - 1

    ptap_y = (1.2, 2.2)
    tap(cell, "ptap1", cascode.left, ptap_y[0], middle - 2.2, ptap_y[1])
    tap(cell, "ptap1", middle + 2.2, ptap_y[0], cascode.right, ptap_y[1])
    x = cascode.left + 0.6
    while x < middle - 2.8:
        via12(cell, x, sum(VSS_RAIL) / 2)
        via12(cell, 2 * middle - x, sum(VSS_RAIL) / 2)
        x += 1.0
    cascode.dummy(0, "top", ptap_y[1] - 0.05)
    cascode.dummy(end, "top", ptap_y[1] - 0.05)

    vbnc_bar = cascode.bar("top", list(range(1, end)))
    jog_left, jog_right = cascode.gates[1][0], cascode.gates[end - 1][0]
    via12(cell, jog_left, vbnc_bar)
    via12(cell, jog_right, vbnc_bar)
    hwire(cell, "Metal2", vbnc_x - 0.145, jog_left + 0.145, vbnc_bar)
    # vbnc climbs at the left edge, away from both fold lanes; the stub crosses foldn as vbnc crosses foldp
    hwire(cell, "Metal2", jog_right - 0.145, foldn_lane + 0.8, vbnc_bar)
    vwire(cell, "Metal2", vbnc_x, vbnc_bar - 0.15, SIGNAL_Y - 0.55)

    cascode.bus("foldp", LEVEL["foldp"], x_from=foldp_lane)
    via12(cell, foldp_lane, LEVEL["foldp"])
    cascode.bus("foldn", LEVEL["foldn"], x_to=foldn_lane)
    via12(cell, foldn_lane, LEVEL["foldn"])

    # fold wires down the centre to their pads
    for x, level in ((middle - 1.5, LEVEL["foldp"]), (middle + 1.5, LEVEL["foldn"])):
        via12(cell, x, level)
        vwire(cell, "Metal1", x, 0.6, LEVEL["foldp"] + 0.105)
        via13(cell, x, 0.8)
    pad("foldp", middle - 1.5, PAD / 2)
    pad("foldn", middle + 1.5, PAD / 2)

    # mirror stack: load cascodes across the bus levels, loads above them, one well with a tap row at each end
    stack_x = foldn_lane + 2.9
    left_runs, right_runs = split_runs(CASCODE_HALF, LOAD_CASCODE_NETS)
    runs = [dummy_run("vdd")] + [(g, s, 0) for g, s in left_runs + right_runs] + [dummy_run("vdd")]
    load_cascode = Row(cell, "pmos", 1.0, 0.3, stack_x, LOAD_CASCODE_Y, runs)
    gates, strips = shared_source(LOAD_ROW, LOAD_NETS, "vdd")
    load = Row(cell, "pmos", 3.0, 0.6, stack_x, LOAD_Y, [dummy_run("vdd"), (gates, strips, 0), dummy_run("vdd")])

    stack_right = max(load.right, load_cascode.right)
    mirror_x = stack_right + 0.8
    vbpc_x = mirror_x + 0.8
    pre_x = vbpc_x + 0.8
    vdd_right_x = width - 0.9
    loadp_x = stack_x - 0.9
    loadn_x = loadp_x - 0.8

    top_tap = (load.top + 0.5, load.top + 1.5)
    bottom_tap = (1.5, 2.5)
    for y0, y1 in (top_tap, bottom_tap):
        tap(cell, "ntap1", stack_x, y0, stack_right, y1)
        hwire(cell, "Metal1", stack_right - 0.5, vdd_right_x + 0.145, (y0 + y1) / 2, 0.6)
    kit.rect(cell, "NWell", stack_x - 0.31, bottom_tap[0] - 0.24, stack_right + 0.31, top_tap[1] + 0.24)
    via12(cell, vdd_right_x, sum(top_tap) / 2)
    # the lower tap reaches the vdd wire above the vss rail
    vwire(cell, "Metal1", vdd_right_x, bottom_tap[0] + 0.2, 2.65)
    via12(cell, vdd_right_x, 2.55)

    # load cascodes
    end = len(load_cascode.gates) - 1
    load_cascode.dummy(0, "bottom", bottom_tap[1] - 0.05)
    load_cascode.dummy(end, "bottom", bottom_tap[1] - 0.05)
    vbpc_bar = load_cascode.bar("top", list(range(1, end)), m1_to=vbpc_x)
    via12(cell, vbpc_x, vbpc_bar)
    for net, x in (("loadp", loadp_x), ("loadn", loadn_x)):
        load_cascode.bus(net, LEVEL[net], x_from=x)
        via12(cell, x, LEVEL[net])

    # mirror and pre run straight from the folding cascodes through the load cascodes; their stubs out to the
    # foldp lane give foldp the neighbours that foldn has on its way to the foldn lane
    for net, x in (("mirror", mirror_x), ("pre", pre_x)):
        cascode.bus(net, LEVEL[net], x_from=foldp_lane)
        load_cascode.bus(net, LEVEL[net], x_from=foldp_lane, x_to=x)

    # loads
    end = len(load.gates) - 1
    for gate in (0, end):
        load.dummy(gate, "bottom", top_tap[0] + 0.05)
    for i, (x, net) in enumerate(load.strips):
        if net == "vdd":
            load.column(i, top_tap[0] + 0.05)
    mirror_bar = load.bar("bottom", list(range(1, end)))
    jog = load.gates[end - 1][0]
    via12(cell, jog, mirror_bar)
    hwire(cell, "Metal2", jog - 0.145, mirror_x + 0.15, mirror_bar)
    vwire(cell, "Metal2", mirror_x, LEVEL["mirror"] - 0.15, mirror_bar + 0.15)
    for net, level, x in (("loadp", LOAD_Y + 0.22, loadp_x), ("loadn", LOAD_Y + 0.78, loadn_x)):
        load.bus(net, level, x_from=x)
        via12(cell, x, level)
        vwire(cell, "Metal1", x, LEVEL[net] - 0.105, level + 0.105)

    # tail: rows in pairs around a shared tap, bars shared between pairs
    tail_rows = []
    y = TAIL_BOTTOM + BAR_FAR
    for index in range(TAIL_ROWS):
        strips = ["vdd" if i % 2 == 0 else "common" for i in range(TAIL_FINGERS + 1)]
        tail_rows.append(Row(cell, "pmos", 0.8, 1.0, tail_x, y, [(["vbp"] * TAIL_FINGERS, strips, 0)]))
        y += 0.8 + (2.0 if index % 2 == 0 else 1.3)
    tail_taps = []
    for below, above in zip(tail_rows[0::2], tail_rows[1::2]):
        y0 = below.top + 0.5
        tap(cell, "ntap1", tail_x, y0, tail_x + tail_width, y0 + 1.0)
        tail_taps.append(y0 + 0.5)
        hwire(cell, "Metal1", vdd_left_x - 0.145, tail_x + 0.5, y0 + 0.5, 0.6)
        via12(cell, vdd_left_x, y0 + 0.5)
        for i, (x, net) in enumerate(below.strips):
            if net == "vdd":
                below.column(i, y0 + 0.05)
                above.column(i, y0 + 0.95)
    kit.rect(cell, "NWell", tail_x - 0.31, tail_rows[0].y0 - 0.31, tail_x + tail_width + 0.31, tail_rows[-1].top + 0.31)
    bars = set()
    for index, row in enumerate(tail_rows):
        bars.add(round(row.bar("bottom" if index % 2 == 0 else "top", list(range(TAIL_FINGERS)), m1_from=vbp_x), 3))
        row.bus("common", row.y0 + 0.4, x_to=tail_common_x)
    for y in bars:
        via12(cell, vbp_x, y)
    tail_buses = [row.y0 + 0.4 for row in tail_rows] + common_buses
    vwire(cell, "Metal2", tail_common_x, min(tail_buses) - 0.2, max(tail_buses) + 0.2)
    vwire(cell, "Metal2", vbp_x, min(bars) - 0.15, SIGNAL_Y + 0.15)
    vwire(cell, "Metal2", vdd_left_x, min(tail_taps) - 0.3, VDD_RAIL[1], 0.8)

    # rails and edge pads
    hwire(cell, "Metal2", 0, width, sum(VSS_RAIL) / 2, VSS_RAIL[1] - VSS_RAIL[0])
    hwire(cell, "Metal2", 0, width, sum(VDD_RAIL) / 2, VDD_RAIL[1] - VDD_RAIL[0])
    vwire(cell, "Metal2", vdd_right_x, 2.4, VDD_RAIL[1], 0.8)
    for x in (PAD / 2, width - PAD / 2):
        via23(cell, x, sum(VSS_RAIL) / 2)
        pad("vss", x, sum(VSS_RAIL) / 2)
    edge_y = (PAIR_Y + upper.top) / 2
    for x, wire_x in ((PAD / 2, vdd_left_x), (width - PAD / 2, vdd_right_x)):
        via23(cell, wire_x, edge_y)
        pad("vdd", x, edge_y)

    # top pads, each on a short Metal3 strap over the vdd rail
    pad_y = HEIGHT - PAD / 2

    def strap(name, x, y, pad_x, metal):
        if metal == "Metal1":
            via13(cell, x, y)
        else:
            via23(cell, x, y)
        # a jog just under its pad is filled up to the pad, which leaves no notch
        top = y + 0.15 if y + 0.15 < pad_y - PAD / 2 - 0.3 else pad_y
        kit.rect(cell, "Metal3", min(x, pad_x) - 0.15, y - 0.15, max(x, pad_x) + 0.15, top)
        kit.rect(cell, "Metal3", pad_x - 0.15, y - 0.15, pad_x + 0.15, pad_y)
        pad(name, pad_x, pad_y)

    strap("inp", middle - 2.0, inp_top, middle - 2.0, "Metal1")
    hwire(cell, "Metal2", middle + 2.0 - 0.145, inn_lane + 0.145, SIGNAL_Y)
    strap("inn", middle + 2.0, SIGNAL_Y, middle + 2.0, "Metal2")
    # vbnc's strap passes under the vbp strap, so neither pad sits on the corner
    strap("vbp", vbp_x, SIGNAL_Y, vbp_x + 1.6, "Metal2")
    strap("vbnc", vbnc_x, SIGNAL_Y - 0.7, vbp_x + 4.1, "Metal2")
    vwire(cell, "Metal2", vbpc_x, vbpc_bar - 0.15, SIGNAL_Y + 0.15)
    strap("vbpc", vbpc_x, SIGNAL_Y, vbpc_x - 1.25, "Metal2")
    vwire(cell, "Metal2", pre_x, LEVEL["pre"] - 0.15, SIGNAL_Y + 0.15)
    strap("pre", pre_x, SIGNAL_Y, pre_x + 1.25, "Metal2")

    return cell, ports


if __name__ == "__main__":
    layout = kit.new_layout()
    cell, ports = draw(layout)
    kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/layout/rt_preamp.gds")
    box = cell.dbbox()
    print(f"{NAME}: {box.width():.2f} um x {box.height():.2f} um")
