#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.lay as lay

# Layers shown, by GDS number: NWell, Activ, GatPoly, Metal1 to Metal5, MIM and
# TopMetal1. Implants, contacts and vias are left out to keep the picture small.
SHOWN = [31, 1, 5, 8, 10, 30, 50, 67, 36, 126]


def main():
    parser = argparse.ArgumentParser(description="PNG of a GDS cell with the kit's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=260, help="image width in pixels")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    layout = view.cellview(0).layout()
    shown = {index for index in layout.layer_indexes()
             if layout.get_info(index).layer in SHOWN and layout.get_info(index).datatype == 0}
    for layer in view.each_layer():
        layer.visible = layer.layer_index() in shown

    box = view.cellview(0).cell.dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(str(arguments.png), arguments.width, height)


if __name__ == "__main__":
    main()
