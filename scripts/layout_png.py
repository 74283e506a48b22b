#!/usr/bin/env python3
# ==============================================================================
# layout_png.py                  Renders a layout GDS to a small PNG
# ==============================================================================
"""Usage: $PYTHON_EXE scripts/layout_png.py GDS PNG [WIDTH]

Needs KLayout's Python module. Draws every layer with the kit's layer
properties, hierarchy expanded, and fails if the picture is over 200 kB.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
LIMIT_BYTES = 200_000

# Layers that hide the devices under them when drawn filled
HIDDEN = {(81, 4), (235, 4), (64, 44), (81, 53)}


def render(gds, png, width):
    if not Path(gds).is_file():
        raise SystemExit(f"layout_png.py: {gds} not found")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"layout_png.py: {LAYER_PROPERTIES} not found")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    cell = view.active_cellview().layout().top_cell()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_box(cell.dbbox().enlarged(2, 2))

    box = cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    size = Path(png).stat().st_size
    if size > LIMIT_BYTES:
        raise SystemExit(f"layout_png.py: {png} is {size} bytes, over {LIMIT_BYTES}")
    print(f"{png}: {width} x {height} pixels, {size} bytes, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__.strip())
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 900)
