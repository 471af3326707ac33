# Layout picture of osc_core
#
# Run with klayout -zz -r layout/plot.py; it reads build/layout/osc_core.gds and
# writes doc/osc_core_layout.png.

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "osc_core.gds")
PNG = os.path.join(ROOT, "doc", "osc_core_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# load the layout with the kit's colours
print(f"reading {GDS}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()

# hide the marker and label layers, which only clutter a small picture
for layer in view.each_layer():
    if layer.source_datatype in (5, 13, 16) or layer.source_layer in (86, 95, 93, 94, 125):
        layer.visible = False

# save a picture small enough to commit, 560 pixels wide at the core's own aspect
box = view.active_cellview().layout().top_cell().dbbox()
height = round(560 * box.height() / box.width()) + 40
view.save_image_with_options(PNG, 560, height, 0, 0, 0, db.DBox(), False)
print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
