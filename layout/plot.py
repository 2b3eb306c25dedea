"""Draw the GDS that `make layout` writes as a PNG, with the kit's layer colours.

usage: $PYTHON_EXE layout/plot.py build/layout/core.gds doc/core_layout.png [width_px]
"""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width()) if box.width() else width
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1400)
