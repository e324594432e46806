# COSQEF core layout plot

import os
import sys

import pya

LAYERS = "libs.tech/klayout/tech/sg13g2.lyp"


def main():
    gds, png = sys.argv[1], sys.argv[2]
    print(f"plotting {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # show the metals, the MIMs and the devices' active and poly, hide fill and marker layers
    shown = {1, 5, 8, 10, 30, 31, 36, 50, 67, 126, 134}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source_layer in shown and node.source_datatype in (0, 25)
        layers.next()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")


main()
