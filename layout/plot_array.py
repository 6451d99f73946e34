#!/usr/bin/env python3
# ==============================================================================
# plot_array.py  picture of the drawn unit array
# ==============================================================================
# Usage: plot_array.py GDS PNG [--width PIXELS]

import argparse
import os
import sys

import klayout.lay as lay

# drawing layers shown, with the kit's colours from its layer properties
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=560)
    args = parser.parse_args()

    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(props)

    # Only the drawing layers that show the plan, so labels and implants
    # do not hide the units.
    layout = view.active_cellview().layout()
    for entry in view.each_layer():
        index = entry.layer_index()
        visible = False
        if index >= 0:
            info = layout.get_info(index)
            visible = (info.layer, info.datatype) in SHOWN
        entry.visible = visible

    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
