# ==============================================================================
# draw_png.py    Picture of a GDS for the documents
# ==============================================================================

import os
import sys

import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
LAYER_PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 640, 400)
