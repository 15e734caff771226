# -----------------------------------------------------------------------------
# block_layout.py  --  picture and size of a drawn block
# -----------------------------------------------------------------------------
# Generated files: doc/plots/CELL_layout.png are written by this script from
# build/layout/CELL.gds (make layout-plot) and committed with it.
#
#     $PYTHON_EXE doc/plots/block_layout.py CELL

import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("block_layout.py: the klayout module cannot be imported; run this script with $PYTHON_EXE")

if len(sys.argv) != 2:
    sys.exit("usage: block_layout.py CELL")
CELL = sys.argv[1]
GDS = f"build/layout/{CELL}.gds"
PNG = f"doc/plots/{CELL}_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only, no implants, labels or markers
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

if not os.path.exists(GDS):
    sys.exit(f"block_layout.py: {GDS} is missing; run make layout first")

layout = db.Layout()
layout.read(GDS)
cell = layout.cell(CELL)
box = cell.dbbox()
print(f"{CELL}: {box.width():.2f} um wide, {box.height():.2f} um high, {box.width() * box.height():.0f} um2")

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
# the longer side 1100 pixels
scale = 1100 / max(box.width(), box.height())
view.save_image(PNG, round(box.width() * scale), round(box.height() * scale))
print(f"wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
