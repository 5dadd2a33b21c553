import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402
import preamp  # noqa: E402
import trimdac  # noqa: E402

CHANNEL = 6.0
TRUNK = 2.0
STRAP = 2.0
FOLD_WIDTH = 1.0
PAD = 2.0


def bounds(cell):
    box = cell.dbbox()
    return box.left, box.bottom, box.right, box.top


def moved(ports, dx, dy):
    return {name: [(x + dx, y + dy) for x, y in centres] for name, centres in ports.items()}


def metal4_line(cell, x0, y0, x1, y1, width=STRAP):
    half = width / 2
    kit.rect(cell, "Metal4", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def metal3_line(cell, x0, y0, x1, y1, width=STRAP):
    half = width / 2
    kit.rect(cell, "Metal3", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def fold_route(core, upper, lower, level):
    """Pad to pad: Metal3 down from the preamplifier, Metal4 across the channel at level, Metal3 down to the DAC."""
    (ux, uy), (lx, ly) = upper, lower
    metal3_line(core, ux, uy, ux, level, FOLD_WIDTH)
    metal3_line(core, lx, level, lx, ly, FOLD_WIDTH)
    if abs(ux - lx) > 1e-3:
        kit.via(core, "Metal3", "Metal4", ux, level)
        kit.via(core, "Metal3", "Metal4", lx, level)
        metal4_line(core, ux, level, lx, level, FOLD_WIDTH)


def draw(layout):
    core = layout.create_cell("rt_core")
    amp, amp_ports = preamp.draw(layout)
    dac, dac_ports = trimdac.draw(layout)

    # floorplan: dac at the bottom, preamplifier above, both centred on x = 0
    dac_left, dac_bottom, dac_right, dac_top = bounds(dac)
    amp_left, amp_bottom, amp_right, amp_top = bounds(amp)
    dac_dx, dac_dy = -(dac_left + dac_right) / 2, -dac_bottom
    amp_dx = -(amp_left + amp_right) / 2
    amp_dy = (dac_top - dac_bottom) + CHANNEL - amp_bottom
    kit.place(core, dac, dac_dx, dac_dy)
    kit.place(core, amp, amp_dx, amp_dy)
    dac_ports = moved(dac_ports, dac_dx, dac_dy)
    amp_ports = moved(amp_ports, amp_dx, amp_dy)

    # folding nodes across the channel, foldp and foldn mirrored so both have one length
    channel_low = dac_top - dac_bottom
    levels = {"foldp": channel_low + CHANNEL / 3, "foldn": channel_low + 2 * CHANNEL / 3}
    for net, level in levels.items():
        upper = min(amp_ports[net], key=lambda point: point[1])
        lower = max(dac_ports[net], key=lambda point: point[1])
        fold_route(core, upper, lower, level)

    # supplies: vdd trunk over the dac's left pad, vss trunk over its right pad, Metal4 stubs from the preamplifier
    height = amp_dy + amp_top
    for net, edge in (("vdd", min), ("vss", max)):
        x, y = edge(dac_ports[net], key=lambda point: point[0])
        kit.rect(core, "Metal4", x - TRUNK / 2, 0, x + TRUNK / 2, height)
        kit.via(core, "Metal3", "Metal4", x, y, 2, 2)
        pad = edge(amp_ports[net], key=lambda point: point[0])
        kit.via(core, "Metal3", "Metal4", pad[0], pad[1], 2, 2)
        metal4_line(core, pad[0], pad[1], x, pad[1])
        kit.rect(core, "Metal4.pin", x - TRUNK / 2, 0, x + TRUNK / 2, height)
        kit.label(core, "Metal4", net, x, height / 2)

    # core ports on the block pads
    for ports, names in ((amp_ports, ("inp", "inn", "pre", "foldp", "vbp", "vbpc", "vbnc")),
                         (dac_ports, ("vbn", "idac", "centre", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"))):
        for name in names:
            x, y = ports[name][0]
            kit.rect(core, "Metal3.pin", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
            kit.label(core, "Metal3", name, x, y)
    return core


if __name__ == "__main__":
    layout = kit.new_layout()
    draw(layout)
    kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/layout/rt_core.gds")
