#!/usr/bin/env python3
"""Render a GDS to a small PNG with the kit's layer colours: render_png.py GDS PNG [WIDTH]"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: render_png.py GDS PNG [WIDTH]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, 0)

    # kit colours, where the PDK is installed
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2",
                              "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / max(box.width(), 1e-9)))

    # oversample once, so thin wires survive the reduction
    view.save_image_with_options(png, width, height, 0, 0, 2, db.DBox(), False)


if __name__ == "__main__":
    main()
