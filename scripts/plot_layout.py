#!/usr/bin/env python3
"""Render the drawn macro to a small PNG with the layers that show the floorplan, each block outlined and named."""
import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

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

# blocks named on the picture, by cell
BLOCKS = {
    "ota": "OTA",
    "cmfb_first": "loop one",
    "cmfb_second": "loop two",
    "test_mux": "test mux",
}


def render(path, width, height):
    view = lay.LayoutView()
    view.load_layout(path, 0)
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
        raise ValueError(f"{path} has none of the plotted layers")
    view.resize(width, height)
    view.zoom_fit()
    box = view.box()
    handle, image = tempfile.mkstemp(suffix=".png")
    os.close(handle)
    try:
        view.save_image(image, width, height)
        pixels = mpimg.imread(image)
    finally:
        os.remove(image)
    return pixels, box


def blocks(path):
    layout = db.Layout()
    layout.read(path)
    found = []
    top = layout.top_cell()
    for instance in top.each_inst():
        cell = instance.cell
        if cell.name in BLOCKS:
            found.append((cell.name, instance.dbbox()))
        for inner in cell.each_inst():
            if inner.cell.name in BLOCKS:
                box = inner.dbbox().transformed(instance.dcplx_trans)
                found.append((inner.cell.name, box))
    return top.dbbox(), found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", help="GDS of the macro")
    parser.add_argument("image", help="PNG to write")
    args = parser.parse_args(argv)

    try:
        pixels, view = render(args.layout, 760, 530)
        outline, found = blocks(args.layout)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    missing = sorted(set(BLOCKS) - {name for name, _ in found})
    if missing:
        print(f"plot_layout: {args.layout} has no instance of {', '.join(missing)}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.6))
    axes.imshow(pixels, extent=(view.left, view.right, view.bottom, view.top), interpolation="bilinear")
    for name, box in found:
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(),
                                 fill=False, edgecolor="white", linewidth=0.8, linestyle="--"))
        axes.text(box.left + 2, box.top - 2, BLOCKS[name], color="white", fontsize=9,
                  va="top", ha="left", weight="bold",
                  bbox={"facecolor": "black", "edgecolor": "none", "alpha": 0.6, "pad": 1})
    axes.set_xlim(view.left, view.right)
    axes.set_ylim(view.bottom, view.top)
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"herdcm, {outline.width():.1f} x {outline.height():.1f} um", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.image, dpi=90)
    print(f"wrote {args.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
