import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# A view without a region shows its whole cell with a 2 um border and without labels, which would hide it
VIEWS = {
    "cell": ("smidgeram_bitcell", pya.DBox(-0.5, -0.5, 7.0, 4.2), "doc/layout_cell.png", 900),
    "corner": ("smidgeram_array", pya.DBox(-2.5, -5.5, 17.5, 9.5), "doc/layout_corner.png", 900),
    "array": ("smidgeram_array", None, "doc/layout_array.png", 700),
}

for name in globals().get("views", "cell,corner").split(","):
    cell, region, path, width = VIEWS[name]
    view = pya.LayoutView()
    view.load_layout(globals().get("gds", "build/layout/smidgeram_array.gds"))
    view.load_layer_props(LAYER_PROPERTIES)
    top = view.active_cellview().layout().cell(cell)
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if region is None:
        region = top.dbbox().enlarged(2.0, 2.0)
        view.set_config("text-visible", "false")
    view.zoom_box(region)
    view.save_image(path, width, int(width * region.height() / region.width()))
