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


def write(layout, cell, name=None):
    path = os.path.join(ROOT, "build", "gds", (name or cell.name) + ".gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {os.path.relpath(path, ROOT)}")
    return path
