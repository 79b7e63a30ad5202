#!/usr/bin/env python3
"""Layout plot"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py LAYOUT.gds CELL OUTPUT.png")
    layout, cell, output = sys.argv[1:]

    # draw every level of the cell with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(layout, True)
    view.load_layer_props(LAYERS)
    cellview = view.cellview(index)
    cellview.cell = cellview.layout().cell(cell)
    view.max_hier()
    view.zoom_fit()

    view.save_image(output, 780, 1300)
    print(f"layout_png: wrote {output}")


if __name__ == "__main__":
    main()
