# ----------------------------------------------------------------------------
# plot.py : PNG of the drawn core from its GDS
# ----------------------------------------------------------------------------
# gds and png are given on the command line with -rd

import os

import pya

LAYER_PROPERTIES = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH            = 1400
HEIGHT           = 1050

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars(LAYER_PROPERTIES))
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
