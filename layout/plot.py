"""Renders a GDS to a PNG with the kit's layer colours.

Usage: plot.py LAYOUT.gds OUT.png
"""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "sg13g2.lyp")


def render(gds, png, width=400):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
