# Layout picture
# Run in KLayout's batch mode: klayout -zz -r render.py -rd gds=IN -rd png=OUT -rd lyp=LAYERS
import os
import sys

import pya

width = int(globals().get("width", 1200))
limit = int(globals().get("limit", 200000))

# Load the cell with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Shrink the picture until it fits the size limit
box = view.box()
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
while True:
    view.save_image(png, width, min(height, 2 * width))
    size = os.path.getsize(png)
    print(f"{png}: {width} px wide, {size} bytes")
    if size <= limit or width <= 300:
        break
    scale = 0.8
    width = int(width * scale)
    height = int(height * scale)

if os.path.getsize(png) > limit:
    print(f"{png} stays above {limit} bytes")
    sys.exit(1)
