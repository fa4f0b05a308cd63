"""Draw a block's GDS as a small PNG for the datasheet (generator of doc/layout_*.png).

    $PYTHON_EXE tools/layout_plot.py build/layout/bias/bias.gds doc/layout_bias.png

Uses KLayout's layout view with the kit's layer properties; the picture is 800 pixels wide.
"""
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not os.path.isfile(LAYERS):
        sys.exit(f"{LAYERS}: no such file")
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = max(100, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: tools/layout_plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
