# Generates doc/core_layout.png from the core's GDS:
#   klayout -zz -r layout/core_png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (given with -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
# The cell outline's fill would hide the drawing.
for node in view.each_layer():
    if node.source_layer == 235:
        node.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 420)  # noqa: F821
