# Generates doc/flow_layout.png from the routed logic's GDS:
#   klayout -zz -r flow/flow_png.py -rd gds=build/flow/results/sky130hd/boaflash_logic/base/6_final.gds \
#       -rd png=doc/flow_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (given with -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
# Routing metals only: the cells' own layers and the labels would hide the wiring.
ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in ROUTING
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 800)  # noqa: F821
