#!/usr/bin/env python3
"""Render a GDS to a small PNG with the layers that show the floorplan (generated, not drawn by hand)."""
import sys

import klayout.db as db
import klayout.lay as lay

# diffusion, poly, local interconnect, metal1 to metal4 and the MIM top plate
COLOURS = {
    (65, 20): 0x00A000,
    (66, 20): 0xD02020,
    (67, 20): 0x909090,
    (68, 20): 0x3050FF,
    (69, 20): 0xE040E0,
    (70, 20): 0x00C0C0,
    (71, 20): 0xFFA000,
    (89, 44): 0x805000,
}


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[1], 0)
    view.max_hier()
    properties = view.begin_layers()
    shown = 0
    while not properties.at_end():
        layer = properties.current()
        colour = COLOURS.get((layer.source_layer, layer.source_datatype))
        layer.visible = colour is not None
        if colour is not None:
            layer.fill_color = colour
            layer.frame_color = colour
            layer.dither_pattern = 2
            shown += 1
        view.set_layer_properties(properties, layer)
        properties.next()
    if shown == 0:
        print(f"plot_layout: {argv[1]} has none of the plotted layers", file=sys.stderr)
        return 1
    view.zoom_fit()
    view.save_image(argv[2], 1200, 420)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
