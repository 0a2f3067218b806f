import os

import pya

width = int(globals().get("width", 420))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# cuts, implants and markers only add noise at this scale
for layer in view.each_layer():
    if layer.source_layer in (81, 93, 94, 95, 235) or (layer.source_datatype == 44 and layer.source_layer != 89):
        layer.visible = False

box = view.active_cellview().cell.dbbox()
height = int(round(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
