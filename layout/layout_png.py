# Draws a layout's picture for the documents, at width x height pixels:
#   klayout -zz -r layout/layout_png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -rd size=1600x420
#   klayout -zz -r layout/layout_png.py -rd gds=build/layout/frontend.gds -rd png=doc/frontend_layout.png -rd size=800x500
import os

import pya

width, height = (int(v) for v in size.split("x"))  # noqa: F821 (given with -rd)
view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
# The cell outline's fill would hide the drawing.
for node in view.each_layer():
    if node.source_layer == 235:
        node.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)  # noqa: F821
