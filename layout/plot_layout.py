# Run in KLayout's batch mode:
#   klayout -zz -r layout/plot_layout.py -rd gds=LAYOUT.gds -rd png=OUT.png
import sys

import pya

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


def plot(layout_file, image_file):
    view = pya.LayoutView()
    view.load_layout(layout_file, True)
    top = view.cellview(0).layout().top_cell()
    if top is None or top.bbox().empty():
        raise RuntimeError(f"{layout_file}: no drawn top cell")
    for spec, colour, dither in LAYERS:
        props = pya.LayerPropertiesNode()
        props.source = f"{spec}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(image_file, 1400, 1000)


try:
    plot(gds, png)  # noqa: F821 (set by -rd)
except Exception as error:
    print(f"plot_layout: {error}", file=sys.stderr)
    sys.exit(1)
