import os
import sys

import klayout.db as db

_KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [_KIT, os.path.join(_KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

UM = 1000

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(x0, y0, x1, y1):
    """A box from corners in um."""
    return db.Box(round(min(x0, x1) * UM), round(min(y0, y1) * UM), round(max(x0, x1) * UM), round(max(y0, y1) * UM))


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(cell.layout(), name)).insert(box(x0, y0, x1, y1))


_devices = {}


def device(layout, kind, **params):
    """One PCell variant from SG13_dev, made once a layout and placed as often as needed.

    Sizes go in as strings with units ("0.75u"), counts as integers, as the PCells expect.
    """
    key = (id(layout), kind, tuple(sorted(params.items())))
    if key not in _devices:
        cell = layout.create_cell(kind, "SG13_dev", dict(params))
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {kind}")
        _devices[key] = cell
    return _devices[key]


def place(parent, child, x, y, rotation=0, mirror=False):
    """Place child with its origin at (x, y) um, turned by a multiple of 90 degrees."""
    transform = db.Trans(rotation // 90, mirror, round(x * UM), round(y * UM))
    return parent.insert(db.CellInstArray(child.cell_index(), transform))


def via(parent, bottom, top, x, y, columns=1, rows=1):
    """A via stack from bottom to top metal (Metal1..Metal4), centred on (x, y) um."""
    stack = device(parent.layout(), "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                   vt1_columns=columns, vt1_rows=rows, vt2_columns=columns, vt2_rows=rows)
    return place(parent, stack, x, y)


def label(cell, metal, text, x, y):
    """A port name on the given metal at (x, y) um, over a shape of that net drawn there already."""
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(db.Text(text, db.Trans(round(x * UM), round(y * UM))))


def write(layout, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
