# Draws doc/layout.png from the built core: klayout -zz -r layout/layout_png.py
import os

import pya

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# cuts, markers and the Metal4 sheet, Metal5 plates and TopMetal1 sheet hide the blocks under the array
HIDDEN = {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (129, 0), (51, 0), (52, 0), (63, 0),
          (50, 0), (67, 0), (126, 0)}

view = pya.LayoutView()
view.load_layout("build/gds/coupledecap_core.gds", False)
view.load_layer_props(KIT)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    if (properties.source_layer, properties.source_datatype) in HIDDEN:
        properties.visible = False
        view.set_layer_properties(layers, properties)
    elif (properties.source_layer, properties.source_datatype) == (36, 0):
        properties.dither_pattern = 1
        view.set_layer_properties(layers, properties)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/layout.png", 800, 610)
