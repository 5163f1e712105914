import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# LAYERS
colours = {
    (31, 0): 0x9ec5e8, (1, 0): 0x33aa33, (5, 0): 0xcc3333, (8, 0): 0x4466cc, (10, 0): 0xcc66cc,
    (30, 0): 0x33bbbb, (50, 0): 0xddaa33, (67, 0): 0x999999, (36, 0): 0x663399, (126, 0): 0x996633,
    (128, 0): 0xff8800,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.max_hier()
for layer, colour in colours.items():
    node = lay.LayerPropertiesNode()
    node.source = f"{layer[0]}/{layer[1]}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 0 if layer in ((31, 0), (67, 0)) else 1
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

# The image takes the cell's own aspect, 1000 pixels along its longer side.
box = view.active_cellview().cell.dbbox()
scale = 1000 / max(box.width(), box.height())
view.save_image(png, round(box.width() * scale) + 20, round(box.height() * scale) + 20)
