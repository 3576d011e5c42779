import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "rt_frontend.gds")
PNG = os.path.join(ROOT, "doc", "rt_frontend_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 1000

if not os.path.exists(GDS):
    print("plot: %s is missing, run make layout" % GDS, file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Kit text and marker layers would cover the devices.
for layer in view.each_layer():
    if layer.source_layer in (51, 63) or layer.source_datatype == 25:
        layer.visible = False

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
height = int(WIDTH * box.height() / box.width())
if os.path.exists(PNG):
    os.remove(PNG)
view.save_image(PNG, WIDTH, height)
if not os.path.exists(PNG) or os.path.getsize(PNG) == 0:
    print("plot: %s was not written" % PNG, file=sys.stderr)
    sys.exit(1)
print("plot: %s, %d kB" % (PNG, os.path.getsize(PNG) // 1024))
