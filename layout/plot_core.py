# Filled, layer-coloured picture of the core layout from the GDS that Magic writes,
# run by make layout_plot
import pya

# GDS layer and datatype: colour and dither pattern (0 solid, others stippled)
STYLE = {
    (64, 20): (0xd8d8d8, 0),   # nwell
    (65, 20): (0x22aa22, 0),   # diffusion
    (66, 20): (0xd02020, 0),   # poly
    (67, 20): (0x9a52c8, 2),   # li
    (68, 20): (0x2850e8, 3),   # metal1
    (69, 20): (0xe040c0, 5),   # metal2
    (70, 20): (0x10b0b0, 7),   # metal3
    (89, 44): (0xf0a000, 9),   # MIM capacitor
    (71, 20): (0xb08000, 11),  # metal4
    (72, 20): (0x606000, 13),  # metal5
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in STYLE
    if props.visible:
        colour, pattern = STYLE[key]
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
    view.set_layer_properties(layers, props)
    layers.next()
view.zoom_fit()
view.save_image(out, 1400, 1050)
