import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern
LAYERS = [
    ("64/18", 0x9bc2e6, 1),   # deep n-well
    ("64/20", 0x7fb0e0, 2),   # n-well
    ("65/20", 0x3fae49, 0),   # diffusion
    ("66/20", 0xd03030, 0),   # poly
    ("67/20", 0xa060c0, 2),   # local interconnect
    ("68/20", 0x4060ff, 2),   # metal 1
    ("69/20", 0xe08020, 2),   # metal 2
    ("70/20", 0x20a0a0, 2),   # metal 3, bottom plates
    ("89/44", 0xc0c000, 5),   # MIM top plates
    ("71/20", 0xa0a0a0, 3),   # metal 4
    ("72/20", 0xe050a0, 4),   # metal 5
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"{gds}: no drawn top cell")
    for spec, colour, dither in LAYERS:
        layer, datatype = (int(part) for part in spec.split("/"))
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 1000)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
