import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(props):
    view.load_layer_props(props)
view.max_hier()
box = view.active_cellview().cell.dbbox()
width = 800
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 2, 0, box.enlarged(1.0, 1.0), False)
