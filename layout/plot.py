#!/usr/bin/env python3
# Column slice picture

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom up
SHOWN = ["64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20", "69/44", "70/20",
         "67/5", "68/5", "69/5", "70/5"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/col_slice.gds")
    parser.add_argument("--out", default="doc/col_slice.png")
    parser.add_argument("--width", type=int, default=360)
    parser.add_argument("--box", help="x1,y1,x2,y2 in um, for a close look")
    args = parser.parse_args()

    # load with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.load_layout(args.gds, True)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        source = layer.source.split("@")[0]
        layer.visible = source in SHOWN
    view.max_hier()

    # frame the cell, or the box asked for
    if args.box:
        box = db.DBox(*(float(part) for part in args.box.split(",")))
    else:
        box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.2, 0.2)
    view.zoom_box(box)
    height = max(1, round(args.width * box.height() / box.width()))

    # write the picture
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"plot: {args.out}, {args.width} x {height} pixels")


if __name__ == "__main__":
    main()
