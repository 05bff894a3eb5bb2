#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# integrator1.py    draws the integrator 1 cells to GDS
# ----------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db
import klayout.lay as lay

import shapes
import bootswitch
import int1_network
import ota

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CELLS = {
    "bootswitch":   bootswitch.draw,
    "int1_network": int1_network.draw,
    "ota":          ota.draw,
}


def snapshot(gds, png, width=900):
    """Writes a picture of the GDS with the kit's layer colours."""
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(shapes.KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"))
    parser.add_argument("--png", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()

    os.makedirs(args.gds, exist_ok=True)
    for name in args.cells:
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        CELLS[name](layout)

        gds = os.path.join(args.gds, f"{name}.gds")
        layout.write(gds)
        snapshot(gds, os.path.join(args.png, f"layout_{name}.png"))
        print(f"{name}: {gds}")


if __name__ == "__main__":
    main()
