# Column layout picture

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rf_column_periphery.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/rf_column_periphery.png"
scale = float(sys.argv[3]) if len(sys.argv) > 3 else 8.0

# Load the layout with the kit's layer colours
if not os.path.exists(gds):
    sys.exit("column_png: no layout at %s" % gds)
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()

# Save a picture sized to the cell
cell = view.active_cellview().cell
bbox = cell.dbbox()
width = int(bbox.width() * scale) + 40
height = int(bbox.height() * scale) + 40
view.save_image(png, width, height)
print("column_png: wrote %s (%d by %d pixels)" % (png, width, height))
