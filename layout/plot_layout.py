# Cavot ring layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cavot_ring.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "layout/cavot_ring.png"

# layer colours, GDS layer/datatype of the SKY130 kit
colours = {
    (64, 20): 0x99cc99,  # nwell
    (65, 20): 0x33aa33,  # diffusion
    (66, 20): 0xdd3333,  # poly
    (67, 20): 0x9955cc,  # li
    (68, 20): 0x3366ff,  # metal1
    (69, 20): 0xff66cc,  # metal2
    (70, 20): 0x33cccc,  # metal3
    (71, 20): 0xcc9933,  # metal4
    (89, 44): 0x666666,  # capm
}

print(f"plot_layout: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in colours.items():
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 1400, 900)
print(f"plot_layout: wrote {png}, {os.path.getsize(png)} bytes")
