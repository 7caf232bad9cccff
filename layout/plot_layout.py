# Picture of the residue path's layout, in KLayout's batch mode:
#   klayout -zz -r layout/plot_layout.py [-rd gds=...] [-rd png=...]

import os
import struct
import zlib

import pya

gds = globals().get("gds", "build/layout/residue_path.gds")
png = globals().get("png", "doc/plots/residue_path_layout.png")
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 1800, max(300, round(1800 * box.height() / box.width())))

# name the generator in the file itself
chunk = b"Software\x00layout/plot_layout.py (KLayout, from build/layout/residue_path.gds)"
data = open(png, "rb").read()
end = data.rindex(b"IEND") - 4
record = struct.pack(">I", len(chunk)) + b"tEXt" + chunk + struct.pack(">I", zlib.crc32(b"tEXt" + chunk))
open(png, "wb").write(data[:end] + record + data[end:])
