# Layout pictures

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 800


def render(cell):
    gds = os.path.join(ROOT, "build", "gds", cell + ".gds")
    png = os.path.join(ROOT, "doc", "plots", cell + "_layout.png")

    # load the cell with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # keep the aspect ratio of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {os.path.relpath(png, ROOT)} ({WIDTH} x {height})")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        render(name)
