# ------------------------------------------------------------------------------------------------
# plot_layout.py: layout PNG of a block from its GDS
# ------------------------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

# Arguments: GDS PNG [WIDTH HEIGHT]
gds, png = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (1500, 700)
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, layers, True)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
