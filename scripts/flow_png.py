"""Control logic layout picture"""

import os
import sys

import klayout.lay as lay

LIMIT_BYTES = 100 * 1024
# Diffusion, poly, local interconnect, metals and vias (layer, datatype)
SHOWN = {(65, 20), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44),
         (71, 20), (71, 44), (72, 20), (235, 4)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/katlix_control/base/6_final.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/katlix_control_layout.png"
    if not os.path.isfile(gds):
        sys.exit(f"flow_png: no layout at {gds}; run make flow first")

    # Render the routed block with the flow's own layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    print(f"flow_png: drawing {gds}")
    view.save_image(png, 600, 600)
    size = os.path.getsize(png)
    print(f"flow_png: wrote {png}, {size // 1024} kB")
    if size > LIMIT_BYTES:
        sys.exit("flow_png: picture over 100 kB")


if __name__ == "__main__":
    main()
