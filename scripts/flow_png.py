"""Control logic layout picture"""

import os
import sys

from layout_png import render

LIMIT_BYTES = 100 * 1024
# Diffusion, poly, local interconnect, metals and vias (layer, datatype)
SHOWN = {(65, 20), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44),
         (71, 20), (71, 44), (72, 20), (235, 4)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/katlix_control/base/6_final.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/katlix_control_layout.png"
    colours = os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp")
    render("flow_png", gds, png, colours, (600, 600), LIMIT_BYTES // 1024, SHOWN)


if __name__ == "__main__":
    main()
