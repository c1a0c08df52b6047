# picture of a drawn block's layout for doc/, run with klayout -zz -rd block=NAME -r layout/png.py

import os

import pya

view = pya.LayoutView()
view.load_layout("build/gds/%s.gds" % block, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
width, height = (500, 900) if extent.height() > extent.width() else (900, 500)
view.save_image("doc/%s.png" % block, width, height)
