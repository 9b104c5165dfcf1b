import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
colours = {
    (64, 20): 0x40a0ff, (65, 20): 0x30c030, (66, 20): 0xe04040, (67, 20): 0x9a6fd0,
    (68, 20): 0x3050ff, (69, 20): 0xe0a000, (70, 20): 0x00b0b0, (71, 20): 0xb04080,
    (89, 44): 0x707070,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
for (layer, datatype), colour in colours.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1200
view.save_image(png, width, int(width * box.height() / box.width()) + 20)
