# klayout -zz -r tools/layout_png.py -rd gds=build/layout/opamp.gds -rd png=doc/layout_opamp.png
import os

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 640

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
if not os.path.exists(LAYERS):
    raise SystemExit(f"layout_png: no layer properties at {LAYERS}")
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
height = max(160, int(WIDTH * box.height() / box.width())) if box.width() > 0 else WIDTH
view.save_image(png, WIDTH, height)
