# Layout picture
# KLayout batch mode: klayout -zz -r render.py -rd gds=IN -rd png=OUT -rd lyp=LAYERS
import os
import sys

import pya

width = int(globals().get("width", 1400))
limit = int(globals().get("limit", 200000))

# Load the cell with the kit's colours, all levels shown
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
cellview = view.active_cellview()
extent = cellview.cell.dbbox().enlarged(pya.DVector(1.0, 1.0))
print(f"{gds}: cell {cellview.cell.name}, {extent.width():.1f} x {extent.height():.1f} um with a 1 um border")

# Shrink the picture until it fits the size limit
while True:
    height = max(100, round(width * extent.height() / extent.width()))
    view.zoom_box(extent)
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    print(f"{png}: {width} x {height} px, {size} bytes")
    if size <= limit or width <= 300:
        break
    width = int(width * 0.8)

if os.path.getsize(png) > limit:
    print(f"{png} stays above {limit} bytes")
    sys.exit(1)
