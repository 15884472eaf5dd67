import os

import pya

CELLS = globals().get("cells", "div ota ref").split()
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SIZE = {"ref": (900, 680)}

for cell in CELLS:
    gds = f"build/layout/{cell}.gds"
    png = f"doc/img/{cell}_layout.png"
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    width, height = SIZE.get(cell, (900, 860))
    view.save_image(png, width, height)
    print(f"wrote {png}")
