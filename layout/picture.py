#!/usr/bin/env python3
"""Layout pictures"""

import os
import sys

import klayout.lay as lay


def draw(gds, png, size=900):
    """Render the top cell of a GDS file with the kit's layer colours, its longer side size pixels."""
    if not os.path.isfile(gds):
        raise SystemExit(f"picture: no layout at {gds}, run make layout first")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = size / max(box.width(), box.height())
    width = max(1, int(box.width() * scale))
    height = max(1, int(box.height() * scale))
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)
    print(f"picture: {gds} -> {png} ({width} x {height})")


# draw every cell named on the command line
if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: picture.py CELL [CELL ...]")
    for cell in sys.argv[1:]:
        draw(f"build/layout/{cell}.gds", f"doc/{cell}.png")
