# ----------------------------------------------------------------------------
# layout_png.py                picture of a GDS, run by klayout -zz
# ----------------------------------------------------------------------------
# klayout -zz -r layout/layout_png.py -rd gds=IN.gds -rd png=OUT.png

import struct
import zlib

import pya

WIDTH = 800


def add_png_text(path, key, text):
    data = open(path, "rb").read()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = (struct.pack(">I", len(body)) + b"tEXt" + body
             + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF))
    # after the signature (8 bytes) and the IHDR chunk (25 bytes)
    open(path, "wb").write(data[:33] + chunk + data[33:])


view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.cellview(0).layout().top_cell().dbbox()
height = max(1, int(round(WIDTH * box.height() / box.width())))
view.save_image(png, WIDTH, height)
add_png_text(png, "Software", f"layout/layout_png.py from {gds}")
print(f"wrote {png}, {WIDTH} x {height} px")
