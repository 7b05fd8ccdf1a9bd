# Generates doc/davrin_core_layout.png from the drawn core's GDS (make layout).
# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG

import pya

# layer, datatype, colour
LAYERS = [
    (64, 20, 0xd8d8d8),  # nwell
    (65, 20, 0x40a040),  # diff
    (65, 44, 0x207020),  # tap
    (66, 20, 0xc83030),  # poly
    (67, 20, 0x9050c0),  # li1
    (68, 20, 0x3060e0),  # met1
    (69, 20, 0xe08020),  # met2
    (70, 20, 0x20a0a0),  # met3
    (89, 44, 0xb0b000),  # capm
    (71, 20, 0x707070),  # met4
]
WIDTH = 700

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 1
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))
