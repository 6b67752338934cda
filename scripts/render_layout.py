"""Render drawn cells to PNG"""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                "sg13g2.lyp")
WIDTH_PX = 800


def render(cell):
    gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    if not os.path.isfile(gds):
        raise SystemExit(f"missing {gds}: run make layout first")
    png = os.path.join(ROOT, "doc", "plots", f"{cell}_layout.png")

    # load with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # keep the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(200, min(1200, round(WIDTH_PX * box.height() / box.width())))
    view.save_image(png, WIDTH_PX, height)
    print(f"wrote {os.path.relpath(png, ROOT)} ({WIDTH_PX} x {height} px)")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["ptat_pair", "ctat_device", "comparator_pair"]:
        render(name)
