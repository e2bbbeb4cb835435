"""Layout pictures with KLayout"""

import os
import sys

import klayout.lay as lay


def render(name, gds, png, layer_properties, size, limit_kb, shown=None):
    """Draw a GDS file flat on white, with the given layer colours and, if given, only the shown layers."""
    if not os.path.isfile(gds):
        sys.exit(f"{name}: no layout at {gds}")

    # Render down to the devices
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    if shown is not None:
        for layer in view.each_layer():
            layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    print(f"{name}: drawing {gds}")
    view.save_image(png, *size)
    kilobytes = os.path.getsize(png) // 1024
    print(f"{name}: wrote {png}, {kilobytes} kB")
    if kilobytes > limit_kb:
        sys.exit(f"{name}: picture over {limit_kb} kB")
