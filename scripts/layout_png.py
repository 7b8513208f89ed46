#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py  picture of a GDS layout for the documents
# ---------------------------------------------------------------------------
"""Draw the top cell of a GDS file into a PNG with KLayout.

Usage: layout_png.py IN.gds OUT.png [WIDTH_PX]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: fill colour, drawn from the substrate up
LAYERS = [
    ((31, 0), 0x7FBF7F, "NWell"),
    ((1, 0), 0x3FA03F, "Activ"),
    ((5, 0), 0xD03030, "GatPoly"),
    ((128, 0), 0xFF9000, "rhigh"),
    ((8, 0), 0x3060E0, "Metal1"),
    ((10, 0), 0xC0C0C0, "Metal2"),
    ((30, 0), 0x20B0B0, "Metal3"),
    ((50, 0), 0xE0C000, "Metal4"),
    ((67, 0), 0x9050D0, "Metal5"),
    ((36, 0), 0xFF60A0, "MIM"),
    ((126, 0), 0x705040, "TopMetal1"),
]


def draw(gds, png, width=900):
    """Draw the top cell of gds into png, width pixels wide. Returns its box
    (left, bottom, right, top) in um."""
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"{gds}: no such GDS file")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise ValueError(f"{gds}: no single top cell")
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if number in (36, 126, 67) else 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{gds}: the top cell is empty")
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)
    return box.left, box.bottom, box.right, box.top


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py IN.gds OUT.png [WIDTH_PX]")
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 900
    draw(sys.argv[1], sys.argv[2], width)


if __name__ == "__main__":
    main()
