# ==============================================================================
# plot_layout.py   PNG of the drawn comparator core
# ==============================================================================

# gds and png come from KLayout's -rd options. It must run with -zz, because
# -z still asks Qt for a display.

import os

import pya

WIDTH  = 420
HEIGHT = 880
LAYERS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
