"""Writes a PNG of the drawn line from its GDS with KLayout's LayoutView (the kit's layer colours).

The PNG is generated, never edited: `make docs/dline_layout.png`, which runs
    klayout -zz -r layout/plot_layout.py -rd gds=build/gds/dline.gds -rd png=docs/dline_layout.png
"""
import os

import pya

gds = globals().get("gds", "build/gds/dline.gds")
png = globals().get("png", "docs/dline_layout.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                   "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
height = 1000
width = int(height * box.width() / box.height())
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height}) from {gds}")
