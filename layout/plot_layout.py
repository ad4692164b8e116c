# Draws the top cell of a GDS file into a PNG with the kit's layer colours.
#
#   klayout -zz -r layout/plot_layout.py -rd gds=build/layout/qp_core.gds -rd png=doc/plots/core_layout.png

import os
import sys

import pya

width_px = int(globals().get("width", 1600))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for path in (gds, properties):
    if not os.path.isfile(path):
        sys.exit(f"plot_layout: {path} is missing")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
cell = view.cellview(index).layout().top_cell()
view.load_layer_props(properties)
view.max_hier()

# Marker and fill-blocking layers would cover the devices in one flat colour
hidden = {(189, 4), (111, 0), (8, 25), (67, 25), (126, 25), (63, 0)}
node = view.begin_layers()
while not node.at_end():
    layer = node.current()
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
        view.set_layer_properties(node, layer)
    node.next()

box = cell.dbbox()
height_px = round(width_px * box.height() / box.width())
view.zoom_box(box.enlarged(box.width() * 0.005, box.height() * 0.005))
view.save_image(png, width_px, height_px)
print(f"{png}: {cell.name}, {box.width():.1f} x {box.height():.1f} um, {width_px} x {height_px} px")
