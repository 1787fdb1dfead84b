import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# layer, datatype, fill colour, stipple; drawn from the bottom up
styles = [
    (64, 20, 0xd0e0ff, 1),
    (65, 20, 0x20a020, 1),
    (66, 20, 0xd02020, 1),
    (67, 20, 0x9060c0, 5),
    (68, 20, 0x2060f0, 5),
    (69, 20, 0xe040e0, 9),
    (70, 20, 0x20b0b0, 1),
    (71, 20, 0xe0a000, 9),
    (89, 44, 0x805020, 1),
    (72, 20, 0x808080, 10),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "4")
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, stipple in styles:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
view.save_image_with_options(png, 560, 1000, 0, 0, 0, db.DBox(), False)
