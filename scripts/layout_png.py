"""Layout picture: renders build/layout/pixel_core.gds to doc/pixel_core_layout.png.

Run with $PYTHON_EXE (it has the klayout module) from the project root:
    $PYTHON_EXE scripts/layout_png.py [GDS] [PNG] [WIDTH]
"""
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pixel_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/pixel_core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

# Layers shown: (layer, datatype, colour, name)
LAYERS = [
    (64, 20, 0xC8E6C9, "nwell"),
    (65, 20, 0x4CAF50, "diff"),
    (66, 20, 0xE53935, "poly"),
    (67, 20, 0x8D6E63, "li1"),
    (68, 20, 0x1E88E5, "met1"),
    (69, 20, 0xAB47BC, "met2"),
    (70, 20, 0x00ACC1, "met3"),
    (71, 20, 0xFB8C00, "met4"),
    (89, 44, 0xFDD835, "capm"),
]

print(f"layout_png: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
view.zoom_box(box.enlarged(1.0, 1.0))
height = int(width * (box.height() + 2.0) / (box.width() + 2.0))
print(f"layout_png: {box.width():.1f} um x {box.height():.1f} um, {width} x {height} pixels")
view.save_image(png, width, height)
print(f"layout_png: wrote {png}")
