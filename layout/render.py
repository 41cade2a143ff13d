"""Renders a GDS to a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay



def render(gds, png, width=900, height=900):
    if "PDK_ROOT" not in os.environ:
        sys.exit("render.py: PDK_ROOT must name the folder of the process kits")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
