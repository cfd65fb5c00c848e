#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gm_array_picture.py   renders the drawn array as a PNG
# ---------------------------------------------------------------------------
"""Usage: python3 scripts/gm_array_picture.py GDS PNG"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1600
HEIGHT = 220
# wells and implants hidden, so the devices and wiring show
HIDDEN = {(64, 20), (93, 44), (94, 20), (95, 20)}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: gm_array_picture.py GDS PNG")
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        sys.exit(f"gm_array_picture.py: no such GDS file {gds}")
    if png.suffix.lower() != ".png":
        sys.exit(f"gm_array_picture.py: {png} is not a .png name")
    colours = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    if not colours.is_file():
        sys.exit(f"gm_array_picture.py: no layer properties at {colours}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
