#!/usr/bin/env python3
# Picture of the drawn fine bank for the datasheet

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer and datatype of what the picture shows, bottom up
SHOWN = {
    (65, 20): "diff",
    (66, 20): "poly",
    (70, 20): "met3",
    (89, 44): "capm",
    (71, 20): "met4",
    (72, 20): "met5",
}


def main():
    parser = argparse.ArgumentParser(prog="layout_png")
    parser.add_argument("gds", help="the drawn array, such as build/layout/fine_bank.gds")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("--width", type=int, default=520, help="picture width in pixels")
    args = parser.parse_args()

    # Load the layout with the kit's layer colours
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: {args.gds} is missing")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    # Hide every layer but the drawn ones
    found = set()
    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        layer.visible = key in SHOWN
        found.update([key] if key in SHOWN else [])
    missing = [SHOWN[key] for key in SHOWN if key not in found]
    if missing:
        sys.exit(f"layout_png: the layer properties have no {', '.join(missing)}")

    # Render the whole top cell
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    if box.empty():
        sys.exit(f"layout_png: {args.gds} is empty")
    height = round(args.width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(args.target, args.width, height)
    print(f"wrote {args.target}, {box.width():.1f} x {box.height():.1f} um, {args.width} x {height} pixels")


if __name__ == "__main__":
    main()
