#-------------------------------------------------------------------------------
# png.py  picture of the drawn core for the datasheet
#-------------------------------------------------------------------------------
# Run as: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG

import os
import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH  = 900
HEIGHT = 780

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
