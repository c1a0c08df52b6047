# picture of the capacitor network's layout for doc/, run with klayout -zz -r layout/avemdac_capnet_png.py

import os

import pya

view = pya.LayoutView()
view.load_layout("build/gds/avemdac_capnet.gds", True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/avemdac_capnet.png", 900, 500)
