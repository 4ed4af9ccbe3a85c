# Picture of a drawn block for the docs, made from its GDS with KLayout's LayoutView in klayout -zz.
# klayout -zz -r layout/picture.py -rd gds=build/layout/comparator.gds -rd out=doc/layout_comparator.png
import os

import pya

gds, out = globals()["gds"], globals()["out"]
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
for layer in view.each_layer():
    # The oxide, heat and text markers cover the picture; only masks and labels are shown.
    if layer.source_layer in (44, 51, 63):
        layer.visible = False
view.zoom_fit()
view.save_image(out, 900, 400)
