import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer, datatype, colour and KLayout stipple, drawn in this order
LAYERS = [
    (64, 20, 0x6fa8dc, 1),
    (65, 20, 0x38761d, 0),
    (65, 44, 0x6aa84f, 0),
    (66, 20, 0xcc0000, 3),
    (86, 20, 0xb45f06, 1),
    (67, 20, 0x8e7cc3, 1),
    (68, 20, 0x3d85c6, 5),
    (69, 20, 0xe69138, 9),
    (70, 20, 0x7f6000, 5),
    (71, 20, 0x741b47, 9),
    (72, 20, 0x999999, 2),
]

gds, png = sys.argv[1:3]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, stipple in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

view.save_image_with_options(png, 1000, 720, 1, 1, 0.0, db.DBox(), False)
