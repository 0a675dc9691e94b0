"""Draws the routed pll_ctrl from the flow's final GDS into a small PNG.

Usage: layout_png.py FINAL_GDS LAYER_PROPERTIES OUT_PNG [PIXELS]
"""

import sys

import klayout.db as db
import klayout.lay as lay

# drawn metal and via layers only: the cell outlines, texts and pins of the kit's GDS would hide the routing
COLOURS = {"M1": 0x4060ff, "M2": 0xff4040, "M3": 0x40c040, "M4": 0xffa020, "M5": 0xc040ff,
           "M6": 0x20d0d0, "M7": 0xffff40, "V1": 0xffffff, "V2": 0xffffff, "V3": 0xffffff,
           "V4": 0xffffff, "V5": 0xffffff, "V6": 0xffffff}


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    gds, properties, png = sys.argv[1:4]
    pixels = int(sys.argv[4]) if len(sys.argv) == 5 else 640

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    layout = view.active_cellview().layout()
    if layout.top_cell() is None or layout.top_cell().bbox().empty():
        sys.exit(f"{gds}: no drawn top cell")

    shown = 0
    for node in view.each_layer():
        # the kit names its layers "19 / 0 M1 drawing"
        words = node.name.split()
        visible = len(words) == 5 and words[3] in COLOURS and words[4] == "drawing"
        node.visible = visible
        if visible:
            node.fill_color = node.frame_color = COLOURS[words[3]]
            node.dither_pattern = 2
        shown += visible
    if shown == 0:
        sys.exit(f"{properties}: none of the layers {', '.join(COLOURS)}")

    view.zoom_fit()
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    main()
