# generated doc/rcref_integrator_layout.png from the GDS that `make layout` writes
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# drawn layers, bottom up, with fill colours
layers = [
    ((64, 20), 0xe4f0e4, "nwell"),
    ((65, 20), 0x40a040, "diff"),
    ((65, 44), 0x2a7a2a, "tap"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0xb080d0, "li"),
    ((68, 20), 0x4060e0, "met1"),
    ((69, 20), 0xe0a020, "met2"),
    ((70, 20), 0x30b0b0, "met3"),
    ((89, 44), 0xe0e0e0, "capm"),
    ((71, 20), 0xe04090, "met4"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour, name in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if name in ("nwell", "capm") else 1
    node.name = name
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1300)
