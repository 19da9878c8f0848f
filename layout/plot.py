# Draws the PNGs of the drawn blocks in doc/ from their GDS, with the kit's layer colours
import os

import pya

PLOTS = [
    ("build/gds/sawlm_pga.gds", "doc/layout_pga.png", 760, 740),
    ("build/gds/sawlm_pdbuf.gds", "doc/layout_pdbuf.png", 960, 620),
]
LAYERS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Text, implants and device markers are hidden, so that the wiring reads.
HIDDEN = {(14, 0), (51, 0), (52, 0), (63, 0), (40, 0), (111, 0), (8, 2), (5, 2), (30, 2), (50, 2), (67, 2)}

for gds, png, width, height in PLOTS:
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    print("wrote %s" % png)
