# Run as: klayout -zz -r layout/plot.py -rd gds=build/layout/cdac.gds -rd png=doc/cdac_layout.png [-rd size=640x640]
import pya

# LAYERS DRAWN, bottom to top, with their colours and KLayout stipples (0 solid, 1 hollow)
LAYERS = [
    ((64, 20), "nwell", 0xd8d8a0, 0),
    ((68, 20), "metal1", 0x3060ff, 1),
    ((69, 20), "metal2", 0x30c060, 1),
    ((70, 20), "metal3", 0xe08030, 1),
    ((89, 44), "capm", 0xc03030, 0),
    ((71, 20), "metal4", 0xb040e0, 1),
    ((72, 20), "metal5", 0x808080, 1),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), name, colour, stipple in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
width, height = (int(side) for side in globals().get("size", "900x1130").split("x"))
view.save_image(png, width, height)
