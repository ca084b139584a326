import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
VIEWS = [
    ("smidgeram_bitcell", pya.DBox(-0.5, -0.5, 7.0, 4.2), "doc/layout_cell.png"),
    ("smidgeram_array", pya.DBox(-2.5, -5.5, 17.5, 9.5), "doc/layout_corner.png"),
]

for cell, region, path in VIEWS:
    view = pya.LayoutView()
    view.load_layout(globals().get("gds", "build/layout/smidgeram_array.gds"))
    view.load_layer_props(LAYER_PROPERTIES)
    view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(region)
    view.save_image(path, 900, int(900 * region.height() / region.width()))
