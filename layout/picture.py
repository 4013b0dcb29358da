"""Picture of the drawn core for the docs: python layout/picture.py GDS PNG."""
import os
import sys

import klayout.lay as lay

# Metals, vias, MIM and the devices' outlines; fills and markers would hide the wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0),
         (36, 0), (31, 0), (128, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 600, 1000)


if __name__ == "__main__":
    main(*sys.argv[1:3])
