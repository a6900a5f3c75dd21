#!/usr/bin/env python3
"""Draw a small PNG of each drawn cell from its GDS, with the kit's KLayout layer colours.

Run with a Python that has the klayout module ($PYTHON_EXE), after make layout:

    $PYTHON_EXE tools/layout_png.py build/layout doc/img

The PNGs in doc/img are made by this script from the GDS that make layout writes.
"""

import os
import sys

import klayout.lay as lay

CELLS = ["camber_copier", "camber_reference"]


def main(arguments):
    if len(arguments) != 2:
        print("usage: layout_png.py GDS_FOLDER PNG_FOLDER", file=sys.stderr)
        return 2
    gds_folder, png_folder = arguments
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("Error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    layers = os.path.join(kit, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    os.makedirs(png_folder, exist_ok=True)
    for cell in CELLS:
        gds = os.path.join(gds_folder, cell + ".gds")
        if not os.path.isfile(gds):
            print("Error: %s is missing (run make layout)" % gds, file=sys.stderr)
            return 1
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(gds, True)
        view.load_layer_props(layers)
        view.max_hier()
        view.zoom_fit()
        png = os.path.join(png_folder, cell + ".png")
        view.save_image(png, 900, 700)
        print("wrote %s" % png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
