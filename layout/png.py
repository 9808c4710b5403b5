# Core layout picture
# Generated figure: doc/figures/core_layout.png is written by make layout-png from build/layout/core.gds.

import pya

# Layers shown, bottom to top: name, layer, datatype, fill colour, dither pattern
SHOWN = (
    ("diff", 65, 20, 0x2e8b57, 0),
    ("poly", 66, 20, 0xd22020, 0),
    ("li", 67, 20, 0x9370db, 5),
    ("met1", 68, 20, 0x3060ff, 5),
    ("met2", 69, 20, 0xe07000, 5),
    ("met3", 70, 20, 0x00a0a0, 0),
    ("capm", 89, 44, 0xffd700, 0),
    ("met4", 71, 20, 0x8b008b, 9),
    ("met5", 72, 20, 0x606060, 9),
)

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for name, layer, datatype, colour, dither in SHOWN:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    view.insert_layer(view.end_layers(), properties)

# Write the picture
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 1030)
print(f"layout-png: wrote {png}")
