"""The routed logic's GDS as a PNG, metal layers only: plot_layout.py GDS PNG (klayout's Python module)."""

import sys

import klayout.lay as lay

WIDTH = 640

# ASAP7 GDS layer, colour, and KLayout dither pattern (0 solid, 1 hollow, 2 dotted, 5 and 9 hatched)
LAYERS = [("100/0", "#000000", 1), ("19/0", "#b0b0b0", 2), ("20/0", "#1f5fbf", 5), ("30/0", "#2e9e3e", 9),
          ("40/0", "#e08a00", 5), ("50/0", "#c0302a", 9), ("60/0", "#7a3fa0", 1)]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for source, colour, pattern in LAYERS:
        layer = lay.LayerPropertiesNode()
        layer.source = source
        layer.fill_color = int(colour[1:], 16)
        layer.frame_color = int(colour[1:], 16)
        layer.dither_pattern = pattern
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(png, WIDTH, max(1, round(WIDTH * box.height() / box.width())))


if __name__ == "__main__":
    main(*sys.argv[1:3])
