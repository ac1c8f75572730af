# =============================================================================
# gds_png.py  PNG of a drawn cell for the documents
# =============================================================================
# Run as: klayout -zz -rd gds=build/gds/CELL.gds -rd png=doc/figures/CELL.png -r layout/gds_png.py
# with KLAYOUT_PATH pointing at the kit's klayout folder.
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, 600)
