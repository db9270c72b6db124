import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers only, in the kit's colours
SHOWN = {
    (64, 20): ("nwell", 0x268c6b), (65, 20): ("diff", 0x33cc33), (65, 44): ("tap", 0x2f9e2f),
    (66, 20): ("poly", 0xff0000), (67, 20): ("li", 0xa07050), (68, 20): ("met1", 0x4d4dff),
    (69, 20): ("met2", 0xcc66ff), (70, 20): ("met3", 0x40c0c0), (71, 20): ("met4", 0xe0a030),
    (89, 44): ("capm", 0x909090),
}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "4")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
layout = view.cellview(index).layout()
for info in layout.layer_infos():
    if (info.layer, info.datatype) not in SHOWN:
        continue
    name, colour = SHOWN[(info.layer, info.datatype)]
    node = lay.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if name in ("nwell", "capm", "met3") else 2
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image_with_options(png, 1200, 860, 0, 0, 0, db.DBox(), False)
