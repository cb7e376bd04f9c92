# picture of the drawn detector pair for the datasheet
import pya

LAYOUT = "build/layout/detpair.gds"
PICTURE = "doc/detpair_layout.png"

# layer, colour and stipple, bottom to top
STYLE = [
    ("1/0", 0x00cc66, 5), ("5/0", 0xd02020, 5), ("128/0", 0x8040c0, 9), ("8/0", 0x2060ff, 9),
    ("10/0", 0xc0a000, 10), ("30/0", 0x00a0a0, 11), ("50/0", 0xa04000, 12), ("67/0", 0x606060, 13),
    ("36/0", 0xff80c0, 2), ("126/0", 0xff8000, 14), ("134/0", 0x404080, 3),
]

view = pya.LayoutView()
view.load_layout(LAYOUT, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for source, colour, stipple in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = source
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PICTURE, 560, 700, 0, 0, 0, pya.DBox(), False)
