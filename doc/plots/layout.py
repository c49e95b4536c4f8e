#!/usr/bin/env python3
# ==============================================================================
# layout.py                          PNG of the drawn core from its GDS
# ==============================================================================
"""Usage: layout.py GDS PNG. Run with $PYTHON_EXE, which has KLayout's module."""

import os
import sys

import klayout.lay as lay

WIDTH = 1400


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        print(f"layout.py: no GDS at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # image height follows the cell's aspect, with a margin for the labels
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 60
    view.save_image(png, WIDTH, height)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
