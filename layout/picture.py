# klayout -b -r layout/picture.py -rd gds=build/gds/lysbuf.gds -rd png=doc/layout.png
import os

import pya

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(5, 5)
view.zoom_box(box)
view.save_image(png, 1400, int(1400 * box.height() / box.width()))
