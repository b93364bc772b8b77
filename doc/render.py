# =============================================================================
# doc/render.py
# Test cell layout to PNG, run by klayout -zz
# =============================================================================
#
# klayout -zz -rd gds=build/gds/CELL.gds -rd png=doc/figures/CELL.png -r doc/render.py

import pya

# -----------------------------------------------------------------------------
# Layers shown (GDS layer, datatype, colour)
# -----------------------------------------------------------------------------

SHOWN = [
    (64, 20, 0x80a0a0a0, "nwell"),
    (65, 44, 0xffd040, "tap"),
    (65, 20, 0x40c040, "diff"),
    (94, 20, 0xc08040, "psdm"),
    (93, 44, 0x8080c0, "nsdm"),
    (81, 23, 0xff40ff, "diode"),
    (66, 20, 0xe02020, "poly"),
    (66, 44, 0x202020, "licon1"),
    (67, 20, 0x8040c0, "li1"),
    (67, 44, 0x404040, "mcon"),
    (68, 20, 0x4080ff, "met1"),
    (68, 44, 0x202080, "via"),
    (69, 20, 0xff8080, "met2"),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
for layer, datatype, colour, name in SHOWN:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour & 0xffffff
    props.frame_color = colour & 0xffffff
    props.dither_pattern = 5 if name in ("nwell", "psdm", "nsdm") else 2
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# image in the cell's own aspect, 900 pixels on its long side
box = view.cellview(0).layout().top_cell().dbbox()
scale = 900 / max(box.width(), box.height())
view.zoom_fit()
view.save_image(png, max(200, int(box.width() * scale)), max(200, int(box.height() * scale)))
