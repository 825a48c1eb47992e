# Renders build/gds/sirdop_lna.gds (make layout) to doc/lna_layout.png: klayout -zz -r layout/lna_png.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "sirdop_lna.gds")
PNG = os.environ.get("LNA_PNG", os.path.join(ROOT, "doc", "lna_layout.png"))

# drawn layers worth seeing, back to front: (layer, datatype, colour)
LAYERS = [(64, 20, 0xb0d0ff), (65, 20, 0x40c040), (65, 44, 0x80a080), (66, 20, 0xe03030),
          (67, 20, 0xc080ff), (68, 20, 0x4060ff), (69, 20, 0xff60c0), (70, 20, 0x40e0e0),
          (89, 44, 0xffd040), (71, 20, 0x9060ff)]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "6")
view.load_layout(GDS, False)
view.clear_layers()
for layer, dt, colour in LAYERS:
    lp = pya.LayerPropertiesNode()
    lp.source = "%d/%d@1" % (layer, dt)
    lp.fill_color = colour
    lp.frame_color = colour
    lp.dither_pattern = 1 if layer not in (65, 66) else 0
    lp.transparent = True
    view.insert_layer(view.end_layers(), lp)
lp = pya.LayerPropertiesNode()
lp.source = "71/16@1"      # port labels only
lp.frame_color = 0x000000
view.insert_layer(view.end_layers(), lp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = 1000
view.save_image(PNG, width, int(width * box.height() / box.width()) + 40)
print("wrote", PNG)
