# ==============================================================================
# png.py  --  picture of a drawn cell
# ==============================================================================
import os

import pya

GDS = globals().get("gds", "build/layout/ota.gds")
PNG = globals().get("png", "doc/ota_layout.png")
WIDTH = int(globals().get("width", "900"))

# Run with -zz -rd gds=... -rd png=...; colours from the kit's layer properties
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(WIDTH * box.height() / box.width())
view.set_config("background-color", "#ffffff")
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, pya.DBox(), False)
