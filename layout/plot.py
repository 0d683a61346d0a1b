# ----------------------------------------------------------------------------
# plot.py    Picture of the drawn first integrator
# ----------------------------------------------------------------------------
# Run: klayout -zz -r layout/plot.py -rd gds=build/gds/olats_int1.gds -rd png=build/gds/olats_int1.png
#      -rd box=build/gds/olats_int1.box.json

import json
import os

import pya

SIZE = 900

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# device layers, wiring and plates only; fill, markers and text are hidden
SHOWN = {1, 5, 8, 10, 30, 50, 67, 126, 134, 31, 36}
for layer in view.each_layer():
    properties = layer.source_layer
    layer.visible = properties in SHOWN and layer.source_datatype == 0

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
# the picture spans the cell exactly, so that its axes can be drawn in um
extent = view.cellview(0).cell.dbbox()
scale = SIZE / max(extent.width(), extent.height())
view.zoom_box(extent)
view.save_image(png, round(extent.width() * scale), round(extent.height() * scale))

with open(box, "w") as handle:
    json.dump({"width_um": extent.width(), "height_um": extent.height()}, handle)
