#!/usr/bin/env python3
"""Render a GDS that Magic wrote to a small PNG with the kit's layer colours.

Run with the klayout module, e.g. $PYTHON_EXE scripts/layout_png.py build/layout/ea.gds doc/ea_layout.png
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers worth seeing; implants, markers and text are hidden to keep the picture readable
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (89, 44), (94, 20), (86, 20), (64, 16)}


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view.load_layout(str(gds), True)
    if layers.is_file():
        view.load_layer_props(str(layers))
    cell_view = view.active_cellview()
    layout = cell_view.layout()
    if layout.top_cells() == []:
        raise SystemExit(f"{gds}: no top cell")
    view.max_hier()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        properties.next()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    box = cell_view.cell.dbbox()
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    arguments = parser.parse_args(argv)
    if not Path(arguments.gds).is_file():
        print(f"no GDS at {arguments.gds}", file=sys.stderr)
        return 1
    width, height = render(arguments.gds, arguments.png, arguments.width, arguments.height)
    print(f"{arguments.png}: {width:.2f} x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
