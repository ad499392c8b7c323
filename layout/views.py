"""Layout views as PNG"""
import os

import pya

# Read the arguments given with -rd
gds = globals().get("gds") or os.environ.get("GDS")
png = globals().get("png") or os.environ.get("PNG")
size = int(globals().get("size", 900))
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Load the cell with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Keep the aspect of the cell
box = view.active_cellview().cell.dbbox()
height = max(1, int(size * box.height() / box.width())) if box.width() > box.height() else size
width = size if box.width() > box.height() else max(1, int(size * box.width() / box.height()))
view.save_image(png, width, height)
print(f"views: {gds} -> {png} ({width} x {height})")
