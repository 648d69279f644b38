"""A PNG of a drawn GDS with the kit's layer colours: python3 tools/layout_plot.py IN.gds OUT.png"""
import os
import sys

import klayout.lay as lay

LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# what the picture shows: devices, the metals and the MIMs; implants, marks and text stay hidden
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (128, 0)}


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, int(width * box.height() / box.width()) + 40)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
