# ----------------------------------------------------------------------------
# snapshot.py   PNG picture of a drawn cell
# ----------------------------------------------------------------------------
# Run as
#   klayout -zz -r layout/snapshot.py -rd gds=build/layout/mutex.gds -rd png=doc/layout_mutex.png
# with KLAYOUT_PATH pointing at the kit's klayout folder for its layer colours.

import os
import sys

import pya

WIDTH = 900
HEIGHT = 440
HIDDEN = {(51, 0), (63, 0), (40, 0), (14, 0)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.3")
view.load_layout(gds, True)

properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
else:
    view.add_missing_layers()

for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False

view.max_hier()
view.zoom_box(view.active_cellview().cell.dbbox().enlarged(1.0, 1.0))
if not view.save_image(png, WIDTH, HEIGHT):
    sys.stderr.write(f"snapshot.py: no image written to {png}\n")
    sys.exit(1)
