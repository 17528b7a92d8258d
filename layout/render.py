import sys

import klayout.db as db
import klayout.lay as lay

# colours by GDS layer; layers not listed are hidden
COLOURS = {
    (65, 20): 0x2e9e2e,   # diff
    (66, 20): 0xd03030,   # poly
    (66, 13): 0xff9900,   # poly resistor marker
    (67, 20): 0x9a8cff,   # li
    (68, 20): 0x3060ff,   # met1
    (69, 20): 0xd040d0,   # met2
    (70, 20): 0x20b8b8,   # met3
    (89, 44): 0x707070,   # capm
    (71, 20): 0x9a9a20,   # met4
}
HATCHED = {(66, 13), (89, 44)}
DEVICES = {(65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20)}


def render(gds, png, width, height, shown):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        key = (props.source_layer, props.source_datatype)
        if key in shown:
            props.fill_color = props.frame_color = COLOURS[key]
            props.dither_pattern = 5 if key in HATCHED else 2
        else:
            props.visible = False
        view.set_layer_properties(layers, props)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    # --devices leaves out the MIM plates and the upper metal, which hide the transistors
    shown = DEVICES if "--devices" in sys.argv[5:] else set(COLOURS)
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4]), shown)
