"""PNG of a GDS in the kit's layer colours, for the README and the datasheet."""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {(189, 0), (63, 0), (51, 0), (111, 0), (28, 0), (40, 0)}  # boundary, text, HeatTrans, EXTBlock, SalBlock, Substrate


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source not in HIDDEN and layout.find_layer(*source) is not None
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
