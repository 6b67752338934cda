# Kit access for the layout scripts

import os
import sys

_python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_python, os.path.join(_python, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# GDS layer and datatype of the drawn layers used here
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via2": (29, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "EXTBlock": (111, 0),
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def device(layout, name, **params):
    """One PCell of the kit's SG13_dev library, sizes as strings with units."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def place(parent, child, x_um, y_um, rotation=0, mirror=False):
    transform = db.DCplxTrans(1.0, rotation, mirror, x_um, y_um)
    parent.insert(db.DCellInstArray(child.cell_index(), transform))


def box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(db.DBox(x1, y1, x2, y2))


def pin(cell, layout, metal, net, x1, y1, x2, y2):
    """A port: metal, its pin shape and its label, in the top cell."""
    box(cell, layout, metal, x1, y1, x2, y2)
    box(cell, layout, metal + ".pin", x1, y1, x2, y2)
    text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    cell.shapes(layer(layout, metal + ".text")).insert(text)


def tie_ring(cell, layout, x1, y1, x2, y2, gap=0.3):
    """Substrate ties, 1 um wide, just outside the box x1..x2, y1..y2."""
    length = round(x2 - x1 + 2, 2)
    horizontal = device(layout, "ptap1", w="1u", l=f"{length:.2f}u")
    place(cell, horizontal, x2 + 1, y1 - 1, rotation=90)
    place(cell, horizontal, x2 + 1, y2, rotation=90)
    height = round(y2 - y1 - 2 * gap, 2)
    vertical = device(layout, "ptap1", w="1u", l=f"{height:.2f}u")
    place(cell, vertical, x1 - 1, y1 + gap)
    place(cell, vertical, x2, y1 + gap)

    # join the corners on Metal1 and pSD
    for x in (x1 - 1, x2):
        for low, high in ((y1 - 0.5, y1 + gap + 0.5), (y2 - gap - 0.5, y2 + 0.5)):
            box(cell, layout, "Metal1", x + 0.08, low, x + 0.92, high)
            box(cell, layout, "pSD", x - 0.03, low, x + 1.03, high)


def write(layout, cell, name=None):
    path = os.path.join(ROOT, "build", "gds", (name or cell.name) + ".gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {os.path.relpath(path, ROOT)}")
    return path
