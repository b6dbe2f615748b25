# =============================================================================
# plot_layout.py   Picture of the drawn core for the datasheet
# =============================================================================

# Run after `make layout`, with a Python that has the klayout module.

import klayout.lay as lay

GDS = "build/layout/okabias_core.gds"
PNG = "doc/plots/okabias_core_layout.png"

# layer, datatype and colour
LAYERS = [
    (64, 20, 0xb0b0ff),  # nwell
    (65, 20, 0x40c040),  # diffusion
    (66, 20, 0xe04040),  # poly
    (67, 20, 0xc8a040),  # li
    (68, 20, 0x4060ff),  # met1
    (69, 20, 0xe040e0),  # met2
    (70, 20, 0x20b0b0),  # met3
    (71, 20, 0x909020),  # met4
    (89, 44, 0xff9000),  # capm
]

view = lay.LayoutView()
view.load_layout(GDS, 0)
view.max_hier()
for layer, datatype, colour in LAYERS:
    shown = lay.LayerPropertiesNode()
    shown.source = f"{layer}/{datatype}@1"
    shown.fill_color = colour
    shown.frame_color = colour
    shown.dither_pattern = 5
    view.insert_layer(view.end_layers(), shown)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 600)
