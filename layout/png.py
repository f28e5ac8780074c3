"""Picture of a GDS cell: python3 layout/png.py CELL.gds OUT.png (KLayout's Python module)."""
import sys

import klayout.lay as lay

# layers shown, back to front: (layer, datatype, colour)
SHOWN = [
    (64, 20, 0x9f9f00), (65, 20, 0x00cc66), (65, 44, 0x006633), (66, 20, 0xff0000),
    (67, 20, 0xcc99ff), (68, 20, 0x3366ff), (69, 20, 0xff66cc), (70, 20, 0x33cccc),
    (89, 44, 0xff9900), (71, 20, 0x996633),
]


def render(gds, out, width=1000, height=1000):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.clear_layers()
    for layer, datatype, colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
