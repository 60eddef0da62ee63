# routed brr_cal picture for the documents
# klayout -zz -r scripts/plot_routed.py -rd gds=build/flow/results/ihp-sg13g2/brr_cal/base/6_final.gds -rd png=doc/plots/brr_cal_routed.png
import os

import pya

layers_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers_file)
view.max_hier()

# wiring only: metals and vias
shown = {(number, 0) for number in (8, 19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 800)
