#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot.py  Generates the layout pictures in doc/
#------------------------------------------------------------------------------
# Usage: plot.py GDS_DIR DOC_DIR CELL ...  writes DOC_DIR/layout_CELL.png
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 640


def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = max(160, min(WIDTH, round(WIDTH * box.height() / box.width())))
    view.save_image(str(png), WIDTH, height)


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: plot.py GDS_DIR DOC_DIR CELL ...")
    gds_dir, doc_dir = Path(argv[1]), Path(argv[2])
    for cell in argv[3:]:
        gds = gds_dir / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"no layout {gds}")
        png = doc_dir / f"layout_{cell}.png"
        plot(gds, png)
        print(f"{cell}: {png}")


if __name__ == "__main__":
    main(sys.argv)
