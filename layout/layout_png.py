# ----------------------------------------------------------------------------
# layout_png.py  picture of a drawn cell, doc/NAME_layout.png
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

LAYERS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1400

name = sys.argv[1]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(f"build/layout/{name}.gds", True)
view.load_layer_props(LAYERS)
view.max_hier()
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width()) + 40
view.resize(WIDTH, height)
view.zoom_fit()
view.save_image(f"doc/{name}_layout.png", WIDTH, height)
