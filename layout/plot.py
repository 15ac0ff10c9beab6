#!/usr/bin/env python3
"""Renders a drawn layout to a small PNG with the kit's layer colours."""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawing layers shown; fill, text and boundary layers stay hidden
SHOWN = {(1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (31, 0)}


def render(gds, png, width, height, top=None, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    if top:
        view.cellview(0).cell = layout.cell(top)
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(node, properties)
        node.next()
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--top")
    parser.add_argument("--size", type=int, nargs=2, default=(300, 1200))
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"), help="area shown, in um")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"no layout at {args.gds}", file=sys.stderr)
        return 1
    render(args.gds, args.png, *args.size, top=args.top, window=args.window)
    return 0


if __name__ == "__main__":
    sys.exit(main())
