# ---------------------------------------------------------------------------
# plot.py  picture of the drawn core from its GDS
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# layers shown, as GDS layer and datatype
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (66, 13), (125, 44)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Dense stipples make large files, so every layer gets a sparse one.
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    node.visible = (node.source_layer, node.source_datatype) in shown
    node.dither_pattern = 12
    node.transparent = True
    view.set_layer_properties(layers, node)
    layers.next()

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = 900
width = int(height * box.width() / box.height())
view.save_image_with_options(png, width, height, 1, 1, 1, box, False)
