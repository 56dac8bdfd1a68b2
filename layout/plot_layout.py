# ----------------------------------------------------------------------------------------------
# plot_layout.py: generates a block's layout PNG from its GDS
# ----------------------------------------------------------------------------------------------
# Usage: plot_layout.py GDS PNG [WIDTH HEIGHT] (run by `make layout` with $PYTHON_EXE, which has
# klayout); the image is 1500 x 700 pixels unless given
import os
import sys

import klayout.lay as lay

WIDTH = 1500
HEIGHT = 700

gds, png = sys.argv[1], sys.argv[2]
if len(sys.argv) == 5:
    WIDTH, HEIGHT = int(sys.argv[3]), int(sys.argv[4])
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, layers, True)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, box, False)
