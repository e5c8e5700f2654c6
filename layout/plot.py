"""Draws the core's GDS as a small PNG with the kit's layer colours.

usage: python3 layout/plot.py LAYOUT.gds OUT.png
"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 480
PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py LAYOUT.gds OUT.png")
        return 2
    if not os.path.isfile(argv[1]):
        print(f"no layout {argv[1]}")
        return 1
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
