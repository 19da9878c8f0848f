# Draws doc/layout_pga.png from the PGA's GDS, with the kit's layer colours
import os

import pya

GDS = "build/gds/sawlm_pga.gds"
PNG = "doc/layout_pga.png"
LAYERS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Text, implants and device markers are hidden, so that the wiring reads.
HIDDEN = {(14, 0), (51, 0), (63, 0), (40, 0), (8, 2), (5, 2), (30, 2), (50, 2)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 760, 740)
print("wrote %s" % PNG)
