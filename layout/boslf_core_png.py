# ----------------------------------------------------------------------------
# boslf_core_png.py  picture of the core, doc/boslf_core_layout.png
# ----------------------------------------------------------------------------
import os

import klayout.lay as lay

GDS = "build/layout/boslf_core.gds"
PNG = "doc/boslf_core_layout.png"
LAYERS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH, HEIGHT = 1400, 840

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
