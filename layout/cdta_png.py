#!/usr/bin/env python3
# =============================================================================
# cdta_png.py : picture of the drawn cdta cell
# =============================================================================
"""Render build/layout/cdta.gds to a small PNG with KLayout.

Run with the Python that holds the klayout module ($PYTHON_EXE):
    $PYTHON_EXE layout/cdta_png.py build/layout/cdta.gds doc/cdta_layout.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1200
LIMIT_BYTES = 200_000

# GDS layer/datatype, fill colour and drawing order, bottom first
LAYERS = [
    ((64, 20), 0x6f9bd1, "nwell"),
    ((65, 20), 0x3fbf3f, "diff"),
    ((65, 44), 0x9fdf6f, "tap"),
    ((66, 20), 0xd03030, "poly"),
    ((67, 20), 0x8a6bd1, "li1"),
    ((68, 20), 0x3a7fd0, "met1"),
    ((69, 20), 0xe08a20, "met2"),
    ((70, 20), 0x20b0b0, "met3"),
    ((71, 20), 0xc040c0, "met4"),
]


def render(gds, png, box):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("nwell", "diff", "tap") else 2
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height_px = max(200, int(WIDTH_PX * box.height() / box.width()))
    view.save_image(png, WIDTH_PX, height_px)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: cdta_png.py LAYOUT.gds OUT.png")
    gds, png = argv[1], argv[2]
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"cdta_png.py: {gds} holds no drawn cell")
    render(gds, png, top.dbbox())
    with open(png, "rb") as handle:
        size = len(handle.read())
    if size > LIMIT_BYTES:
        sys.exit(f"cdta_png.py: {png} is {size} bytes, over {LIMIT_BYTES}")
    print(f"{png}: {size} bytes")


if __name__ == "__main__":
    main(sys.argv)
