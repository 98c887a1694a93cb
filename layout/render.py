"""Renders a drawn block into a PNG for the docs."""
import os
import sys

import klayout.lay as lay

SHOWN = {
    (31, 0): "NWell",
    (1, 0): "Activ",
    (5, 0): "GatPoly",
    (30, 0): "Metal3",
    (50, 0): "Metal4",
    (126, 0): "TopMetal1",
}


def render(gds, png, width=800, tallest=1200):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    found = set()
    for entry in view.each_layer():
        key = (entry.source_layer, entry.source_datatype)
        entry.visible = key in SHOWN
        if key in SHOWN:
            found.add(key)
        # TopMetal1 covers the array, so it is drawn as an outline only
        if key == (126, 0):
            entry.dither_pattern = 1
            entry.frame_color = 0xC06000
            entry.width = 2
    missing = set(SHOWN) - found
    if missing:
        sys.exit(f"layers missing from the kit's layer properties: {sorted(missing)}")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    # The image takes the block's own proportions, with a little room at the edges. A block
    # taller than it is wide is drawn narrower, which keeps its file small.
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(120, round(width * box.height() / box.width()))
    if height > tallest:
        width, height = round(tallest * box.width() / box.height()), tallest
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
