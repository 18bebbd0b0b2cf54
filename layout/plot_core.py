# Picture of the core layout from the GDS that Magic writes
#   klayout -zz -rd gds=build/layout/zaro_core.gds -rd out=doc/plots/zaro_core_layout.png -r layout/plot_core.py
import pya

# wells, diffusion, poly, li and the four metals (GDS layer, datatype 20)
COLORS = {
    (64, 20): 0x909090,
    (65, 20): 0x00a000,
    (66, 20): 0xc00000,
    (67, 20): 0x8000c0,
    (68, 20): 0x0000ff,
    (69, 20): 0xff00ff,
    (70, 20): 0x00c0c0,
    (71, 20): 0xc0a000,
    (89, 44): 0xff8000,
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in COLORS
    if props.visible:
        props.fill_color = props.frame_color = COLORS[key]
        props.dither_pattern = 5 if key == (64, 20) else 1
    view.set_layer_properties(layers, props)
    layers.next()
view.zoom_fit()
view.save_image(out, 1200, 800)
