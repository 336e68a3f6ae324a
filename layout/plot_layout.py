# ==============================================================================
# plot_layout.py   PNG of a drawn cell
# ==============================================================================

# gds and png come from KLayout's -rd options. It must run with -zz, because
# -z still asks Qt for a display.

import os

import pya

LONGER_SIDE = 880
LAYERS      = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# image in the cell's own proportions
box = view.cellview(0).layout().top_cell().dbbox()
scale = LONGER_SIDE / max(box.width(), box.height())
view.save_image(png, max(int(box.width() * scale), 200), max(int(box.height() * scale), 200))
