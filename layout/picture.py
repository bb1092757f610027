# Layout picture of the top cell

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# sky130 drawing layers in back-to-front order: name, layer, datatype, colour
LAYERS = [
    ("nwell", 64, 20, 0x3d5a80), ("diff", 65, 20, 0x2a9d4a), ("poly", 66, 20, 0xd62828),
    ("li1", 67, 20, 0x9b5de5), ("met1", 68, 20, 0x4cc9f0), ("met2", 69, 20, 0xf4a261),
    ("met3", 70, 20, 0xe9c46a), ("capm", 89, 44, 0x8d99ae), ("met4", 71, 20, 0x90be6d),
]

print(f"picture: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
top = layout.top_cell()

# show the chosen layers only
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0 if name in ("diff", "poly", "li1", "met1") else 5
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()

# keep the picture small enough for the repository
box = top.dbbox()
width = 1400
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"picture: {top.name} {box.width():.1f} x {box.height():.1f} um written to {png}")
