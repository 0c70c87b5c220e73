"""Draws a PNG of a GDS with the kit's layer colours: usage layout_png.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.exit("usage: layout_png.py GDS PNG [WIDTH]")
    gds, png = arguments[0], arguments[1]
    width = int(arguments[2]) if len(arguments) == 3 else 1600
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1:])
