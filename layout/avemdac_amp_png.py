# picture of the core's layout for doc/, run with klayout -zz -r layout/avemdac_amp_png.py

import os

import pya

view = pya.LayoutView()
view.load_layout("build/gds/avemdac_amp.gds", True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/avemdac_amp.png", 500, 900)
