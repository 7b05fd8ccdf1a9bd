# Generates doc/davrin_core_layout.png from the drawn core's GDS (make layout).
# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG

import pya

# layer, datatype, colour, stipple (0 solid, 1 outline)
LAYERS = [
    (64, 20, 0xe4e4e4, 0),  # nwell
    (89, 44, 0xf4eea0, 0),  # capm
    (65, 20, 0x40a040, 0),  # diff
    (65, 44, 0x207020, 1),  # tap
    (66, 20, 0xc83030, 0),  # poly
    (68, 20, 0x3060e0, 1),  # met1
    (69, 20, 0xe08020, 1),  # met2
    (70, 20, 0x20a0a0, 1),  # met3
    (71, 20, 0x606060, 1),  # met4
]
WIDTH = 800

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.clear_layers()
for layer, datatype, colour, stipple in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))
