#!/usr/bin/env python3
"""Render a GDS top cell to a PNG with the kit's KLayout layer colours (run with $PYTHON_EXE, which has klayout)."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# routing and device layers shown; implants, markers and text are left out so the wiring reads
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("layout_png: PDK_ROOT is not set")
    properties = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (args.gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"layout_png: {path} not found")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_png: {args.gds} has {len(tops)} top cells")
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = tops[0].dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {tops[0].name} {box.width():.1f} x {box.height():.1f} um, {args.title}")


if __name__ == "__main__":
    main()
