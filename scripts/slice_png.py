"""Slice layout picture"""

import os
import sys

from layout_png import render


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/katlix_slice.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/katlix_slice_layout.png"
    colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    render("slice_png", gds, png, colours, (900, 820), 200)


if __name__ == "__main__":
    main()
