import os
import pya

SOURCE = os.environ.get("LAYOUT_GDS", "build/layout/comparator.gds")
OUTPUT = os.environ.get("LAYOUT_PNG", "doc/layout_comparator.png")
HEIGHT = int(os.environ.get("LAYOUT_PNG_HEIGHT", "900"))

# LAYERS SHOWN, BOTTOM FIRST
SHOWN = [
    ("NWell", 31, 0, 0xc8e6c9, 5),
    ("Activ", 1, 0, 0x2e7d32, 1),
    ("GatPoly", 5, 0, 0xd32f2f, 1),
    ("PolyRes", 128, 0, 0xff8f00, 1),
    ("Metal1", 8, 0, 0x1565c0, 9),
    ("Metal2", 10, 0, 0x8e24aa, 9),
    ("Metal3", 30, 0, 0x455a64, 1),
    ("MIM", 36, 0, 0xf9a825, 1),
]

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.clear_layers()
for name, layer, datatype, color, pattern in SHOWN:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(OUTPUT, int(HEIGHT * box.width() / box.height()) + 20, HEIGHT)
