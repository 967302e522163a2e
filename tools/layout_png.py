"""Writes a small PNG of a GDS: python layout_png.py IN.gds OUT.png [width in pixels]."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour: active, poly, Metal1 to Metal5, MIM, TopMetal1
LAYERS = [
    (1, 0, 0x30A030), (5, 0, 0xD03030), (8, 0, 0x3060E0), (10, 0, 0xC0A000), (30, 0, 0x20B0B0),
    (50, 0, 0x9040C0), (67, 0, 0xE07020), (36, 0, 0x808080), (126, 0, 0x505050),
]

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 600

view = lay.LayoutView()
view.load_layout(source)
view.max_hier()
layout = view.cellview(0).layout()
for layer, datatype, colour in LAYERS:
    if layout.find_layer(layer, datatype) is None:
        continue
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = layout.top_cell().dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image(target, width, height)
print(f"wrote {target}, {width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")
