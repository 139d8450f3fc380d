import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Implant and marker layers cover the whole stage and hide the devices, so they are left out.
hidden = {(93, 44), (94, 20), (75, 20), (125, 20), (95, 20)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
width = 1600
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
