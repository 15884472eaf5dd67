import os

import pya

GDS = globals().get("gds", "build/layout/div.gds")
PNG = globals().get("png", "doc/img/div_layout.png")
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 900, 860)
print(f"wrote {PNG}")
