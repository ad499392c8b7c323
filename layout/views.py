"""Layout views as PNG"""
import os
import struct
import zlib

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

# Name the generator in a text chunk after the header
# KLayout's own Python has no imaging library, so the chunk is written by hand.
with open(png, "rb") as image:
    data = image.read()
text = b"Software\0layout/views.py with KLayout"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
header_end = 8 + 8 + 13 + 4
with open(png, "wb") as image:
    image.write(data[:header_end] + chunk + data[header_end:])
print(f"views: {gds} -> {png} ({width} x {height})")
