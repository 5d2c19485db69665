# Draws doc/core_layout.png from build/gds/core.gds: klayout -zz -r layout/plot.py
import os
import pya

GDS = os.environ.get("CORE_GDS", "build/gds/core.gds")
PNG = os.environ.get("CORE_PNG", "doc/core_layout.png")
TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (126, 0), (128, 0), (33, 0)}

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(TECH)
view.max_hier()
for props in view.each_layer():
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
width = int(os.environ.get("CORE_PNG_WIDTH", "480"))
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(PNG, width, height)
print("wrote", PNG)
