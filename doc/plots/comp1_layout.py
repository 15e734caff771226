# -----------------------------------------------------------------------------
# comp1_layout.py  --  comparator 1 layout picture and size
# -----------------------------------------------------------------------------
# Generated file: doc/plots/comp1_layout.png is written by this script from
# build/layout/comp1.gds (make layout-plot) and committed with it.

import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("comp1_layout.py: the klayout module cannot be imported; run this script with $PYTHON_EXE")

GDS = "build/layout/comp1.gds"
PNG = "doc/plots/comp1_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only, no implants, labels or markers
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

if not os.path.exists(GDS):
    sys.exit(f"comp1_layout.py: {GDS} is missing; run make layout first")

layout = db.Layout()
layout.read(GDS)
cell = layout.cell("comp1")
box = cell.dbbox()
print(f"comp1: {box.width():.2f} um wide, {box.height():.2f} um high, {box.width() * box.height():.0f} um2")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(PNG, 1100, 640)
print(f"wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
