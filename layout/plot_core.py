# Generates doc/vco_core_layout.png from the drawn core: plot_core.py GDS PNG
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")
SHOWN = {"1/0", "5/0", "8/0", "10/0", "30/0", "31/0", "36/0", "50/0", "67/0", "126/0"}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
for node in view.each_layer():
    source = "%d/%d" % (node.source_layer, node.source_datatype)
    node.visible = source in SHOWN or node.source_datatype == 25
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 480)
print("wrote %s" % png)
