# brr_core layout picture for the documents, run by `make plots-layout`
# klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/brr_core.gds -rd png=doc/plots/core_layout.png
import os

import pya

layers_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers_file)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 900)
