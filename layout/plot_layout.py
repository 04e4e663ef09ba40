# PNG of a drawn layout for the documentation
#   klayout -zz -r layout/plot_layout.py -rd gds=build/gds/column_core.gds -rd png=doc/column_core_layout.png

import os
import sys

import pya

gds = globals().get("gds", "")
png = globals().get("png", "")
size = int(globals().get("size", "900"))
if not gds or not png or not os.path.isfile(gds):
    sys.stderr.write("plot_layout: give -rd gds=FILE (existing) and -rd png=FILE\n")
    sys.exit(1)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Implant, well and marker layers hide the devices, so they are left out
hidden = (14, 31, 32, 40, 44, 51, 63)
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    if properties.source_layer in hidden:
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

view.zoom_fit()
view.save_image(png, size, size)
