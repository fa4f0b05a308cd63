"""Draw a block's GDS as a small PNG for the datasheet (generator of doc/layout_*.png).

    $PYTHON_EXE tools/layout_plot.py build/layout/bias/bias.gds doc/layout_bias.png

Uses KLayout's layout view with the kit's layer properties; the picture is 800 pixels wide.
"""
import os
import sys

import klayout.lay as lay

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, width=800):
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set: the kit's layer properties can't be found")
    layers = os.path.join(os.environ["PDK_ROOT"], LAYERS)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not os.path.isfile(layers):
        sys.exit(f"{layers}: no such file")
    view.load_layer_props(layers)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = max(100, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: tools/layout_plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
