# ----------------------------------------------------------------------------
# picture.py
# PNG of the drawn core for the documents
# ----------------------------------------------------------------------------

# Run by klayout -zz as
#   klayout -zz -rd source=build/layout/core.gds -rd output=doc/core_layout.png -r layout/picture.py

import os

import pya

WIDTH = 1600
HEIGHT = 440

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                   "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(output, WIDTH, HEIGHT)
