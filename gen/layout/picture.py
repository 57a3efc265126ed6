# Layout picture for the datasheets

# Run with `klayout -zz -r gen/layout/picture.py -rd gds=GDS -rd png=PNG`.
# Draws the GDS's top cell with the kit's layer properties, all hierarchy
# levels shown, and saves a PNG of the given width.

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", "700"))
if not gds or not png:
    sys.exit("picture: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"picture: {gds} is missing")

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"picture: the kit's layer properties {properties} are missing")

# Load and show every level
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Keep the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
print(f"picture: wrote {png}, {width} by {height} pixels")
