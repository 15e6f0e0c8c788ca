# quadgen as a PNG for the docs, drawn with the kit's layer colours
#
#   klayout -zz -r layout/png.py -rd gds=build/gds/quadgen.gds -rd png=doc/quadgen_layout.png
import os

import pya

gds = globals().get("gds", "build/gds/quadgen.gds")
png = globals().get("png", "doc/quadgen_layout.png")
tech = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1000, 560)
print(f"wrote {png}")
