# ============================================================================
# render.py   PNG picture of a layout with the kit's layer colours
# ============================================================================
# Run as: klayout -zz -r layout/render.py -rd gds=IN.gds -rd png=OUT.png

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"],
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH_PX = 900

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.active_cellview().layout().top_cell().dbbox()
height_px = max(1, int(WIDTH_PX * box.height() / box.width()))
view.resize(WIDTH_PX, height_px)
view.zoom_box(box)
view.save_image(png, WIDTH_PX, height_px)
