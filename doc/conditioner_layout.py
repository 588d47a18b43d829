# generates doc/conditioner_layout.png from build/layout/conditioner.gds (make layout first)
# run as: klayout -zz -r doc/conditioner_layout.py
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "layout", "conditioner.gds"), True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "conditioner_layout.png"), 640, 1000)
