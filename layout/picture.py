#!/usr/bin/env python3
"""Draws a drawn cell's GDS as a small PNG for the documents (make pictures)."""
import sys

import klayout.lay as lay

# layer, fill colour, dither pattern
STYLES = [
    ("31/0", "#a5d6a7", 0), ("1/0", "#43a047", 0), ("5/0", "#e53935", 1), ("6/0", "#000000", 0),
    ("8/0", "#1e88e5", 1), ("19/0", "#311b92", 0), ("10/0", "#8e24aa", 1), ("29/0", "#3e2723", 0),
    ("30/0", "#fb8c00", 1), ("49/0", "#004d40", 0), ("50/0", "#00897b", 1),
    ("8/25", "#000000", 0), ("10/25", "#000000", 0), ("30/25", "#000000", 0),
]


def main():
    gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for source, colour, dither in STYLES:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width() * 1.05)
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
