# Generates doc/pa_output_layout.png from build/gds/pa_output.gds.
# Run with: klayout -zz -r layout/plot_layout.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "pa_output.gds")
PNG = os.path.join(ROOT, "doc", "pa_output_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (31, 0), (32, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

print(f"plotting {GDS}")
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()

# show only wells, active, poly, metals and MIM to keep the floor plan readable
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# size the picture to the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
width = 1400
height = int(width * box.height() / box.width()) + 40
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(PNG, width, height)
print(f"wrote {PNG} ({os.path.getsize(PNG)} bytes)")
