# Layout picture of the divider
#
# The PNG is generated from the built GDS (build/layout/ilfd.gds); it is
# never drawn by hand, so rebuild the layout before you run this.

import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ilfd.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ilfd_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 420

# layers drawn, bottom to top, as (layer, datatype, colour, name)
LAYERS = [
    (65, 20, 0x2e8b57, "diff"),
    (65, 44, 0x8fbc8f, "tap"),
    (66, 20, 0xd03030, "poly"),
    (67, 20, 0x9060c0, "li"),
    (68, 20, 0x3070e0, "met1"),
    (69, 20, 0xe0a020, "met2"),
    (70, 20, 0x20b0b0, "met3"),
    (89, 44, 0xff60ff, "capm"),
    (71, 20, 0x808000, "met4"),
    (72, 20, 0x606060, "met5"),
]

print(f"reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
for layer, datatype, colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (71, 72) else 0
    props.transparent = True
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

top = layout.top_cell()
box = top.dbbox()
height = int(width * box.height() / box.width())
print(f"cell {top.name}: {box.width():.2f} x {box.height():.2f} um, writing {png} ({width} x {height})")
view.save_image(png, width, height)
