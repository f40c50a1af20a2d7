# Layout picture for the documents: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 520)
