"""Draws a PNG of one drawn block or the die from its GDS.

Usage: $PYTHON_EXE doc/layout_png.py build/layout/lna_core.gds doc/layout.png [WIDTH]
"""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour, stipple
LAYERS = [
    (65, 20, 0x2e8b57, 0),   # diffusion
    (65, 44, 0x2e8b57, 1),   # tap
    (66, 20, 0xd03030, 0),   # poly
    (67, 20, 0x9a6bd0, 5),   # li
    (68, 20, 0x3070f0, 5),   # metal 1
    (69, 20, 0xe070d0, 9),   # metal 2
    (70, 20, 0x30b0b0, 9),   # metal 3
    (89, 44, 0xd0a020, 2),   # MIM
    (71, 20, 0x909090, 13),  # metal 4
    (72, 20, 0xe08020, 9),   # metal 5
    (235, 4, 0x202020, 1),   # outline, which on the die holds the coil keep-outs
]


def main(source, target, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, False)
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = int(width)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(target, width, height, 1, 1, 1, db.DBox(), False)


if __name__ == "__main__":
    main(*sys.argv[1:4])
