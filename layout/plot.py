# ----------------------------------------------------------------------------
# plot.py    Picture of the drawn first integrator
# ----------------------------------------------------------------------------
# Run: klayout -zz -r layout/plot.py -rd gds=build/gds/olats_int1.gds -rd png=doc/olats_int1_layout.png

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
view.zoom_fit()
view.save_image(png, SIZE, SIZE)
