# ----------------------------------------------------------------------------
# plot.py    PNG of the drawn stage 1
# ----------------------------------------------------------------------------
"""Usage: plot.py LAYOUT.gds IMAGE.png"""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PIXELS = 900

# Drawn layers shown, outlined ones hollow
SHOWN = {(1, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0), (126, 0), (31, 0), (128, 0)}
HOLLOW = {31, 36, 126}
SOLID, EMPTY = 0, 1


def main():
    source, target = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
        layer.dither_pattern = EMPTY if layer.source_layer in HOLLOW else SOLID
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).cell.dbbox().enlarged(2, 2)
    height = round(PIXELS * box.height() / box.width())
    view.save_image_with_options(target, PIXELS, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
