"""Slice layout picture"""

import os
import sys

import klayout.lay as lay


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/katlix_slice.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/katlix_slice_layout.png"
    if not os.path.isfile(gds):
        sys.exit(f"slice_png: no layout at {gds}; run make layout first")

    # Render every layer with the kit's colours, down to the devices
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    print(f"slice_png: drawing {gds}")
    view.save_image(png, 900, 820)
    size = os.path.getsize(png)
    print(f"slice_png: wrote {png}, {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit("slice_png: picture over 200 kB")


if __name__ == "__main__":
    main()
