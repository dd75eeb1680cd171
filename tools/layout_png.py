#!/usr/bin/env python3
"""Renders a GDS to a small PNG for the documents, showing wells, diffusion, poly and metals."""

import sys

import klayout.lay as lay

# (layer, datatype): fill colour and stipple
SHOWN = {
    (64, 20): ("#9fd89f", 1),   # n-well
    (65, 20): ("#5fa85f", 1),   # diffusion
    (66, 20): ("#d04040", 1),   # poly
    (67, 20): ("#8080ff", 1),   # local interconnect
    (68, 20): ("#3030c0", 1),   # metal1
    (69, 20): ("#d08000", 5),   # metal2
    (70, 20): ("#a000a0", 5),   # metal3
    (71, 20): ("#00a0a0", 5),   # metal4
}


def main(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in SHOWN
        if key in SHOWN:
            colour, stipple = SHOWN[key]
            properties.fill_color = int(colour[1:], 16)
            properties.frame_color = int(colour[1:], 16)
            properties.dither_pattern = stipple
        view.set_layer_properties(layer, properties)
        layer.next()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2], 560, 990)
