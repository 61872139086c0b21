"""Render a GDS to a small PNG: python3 scripts/plot_layout.py GDS PNG [WIDTH]."""
import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layers worth seeing at this scale, bottom to top, with their colours
LAYERS = [
    ((1, 0), 0x40a040, "Activ"),
    ((14, 0), 0xd0b060, "pSD"),
    ((5, 0), 0xc03030, "GatPoly"),
    ((8, 0), 0x3060ff, "Metal1"),
    ((10, 0), 0xa060ff, "Metal2"),
    ((30, 0), 0x00b0b0, "Metal3"),
    ((50, 0), 0xff8000, "Metal4"),
    ((67, 0), 0xb0b0b0, "Metal5"),
    ((36, 0), 0xff40a0, "MIM"),
    ((126, 0), 0x806040, "TopMetal1"),
    ((134, 0), 0xd02020, "TopMetal2"),
]

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (1, 14) else 5
    props.width = 0
    view.insert_layer(view.end_layers(), props)
box = view.cellview(index).layout().top_cell().dbbox().enlarged(2, 2)
height = int(width * box.height() / box.width()) + 1
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
