# vt_ca layout picture
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vt_ca.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/vt_ca_layout.png"

# sky130 drawing layers: GDS layer, datatype, colour
LAYERS = [
    (64, 20, 0x80c080, "nwell"),
    (65, 20, 0x40a040, "diff"),
    (66, 20, 0xd04040, "poly"),
    (67, 20, 0xa070d0, "li1"),
    (68, 20, 0x4070ff, "met1"),
    (69, 20, 0xd0a020, "met2"),
    (70, 20, 0x20b0b0, "met3"),
    (89, 44, 0xff80ff, "capm"),
    (71, 20, 0xe06000, "met4"),
    (72, 20, 0x808080, "met5"),
]

# Load the flattened cell and show only the drawing layers.
print(f"png.py: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 2
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Save a small image at the cell's aspect ratio.
box = view.active_cellview().cell.dbbox()
height = 900
width = max(200, int(height * box.width() / box.height()))
view.save_image(png, width, height)
print(f"png.py: wrote {png} ({width} x {height})")
