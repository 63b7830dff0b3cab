# ==========================================================================
# integrator1_png.py  renders the integrator1 GDS for the documentation
# ==========================================================================
# klayout -zz -r layout/integrator1_png.py, after make layout
import os
import struct
import zlib

import pya

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS    = os.path.join(ROOT, "build/layout/integrator1.gds")
PNG    = os.environ.get("INTEGRATOR1_PNG", os.path.join(ROOT, "doc/integrator1_layout.png"))
HEIGHT = 900

# layers shown, bottom up, with their colours
SHOWN = [((31, 0), 0xd0d0a0), ((1, 0), 0x00a000), ((5, 0), 0xc00000), ((8, 0), 0x4060ff),
         ((10, 0), 0xc0a000), ((30, 0), 0xff60c0), ((50, 0), 0x00c0c0), ((67, 0), 0x808080),
         ((36, 0), 0xffa040), ((126, 0), 0x804000)]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in SHOWN:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 0 if layer in (31, 67, 36) else 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = int(HEIGHT * box.width() / box.height())
view.save_image_with_options(PNG, width, HEIGHT, 1, 1, 0, pya.DBox(), False)

# generator named in a tEXt chunk after IHDR
data = open(PNG, "rb").read()
text = b"Software\0layout/integrator1_png.py from build/layout/integrator1.gds"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
end = 8 + 4 + 4 + 13 + 4
open(PNG, "wb").write(data[:end] + chunk + data[end:])
print(f"{PNG}: {width} x {HEIGHT}")
