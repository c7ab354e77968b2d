#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

PLATFORM_LAYERS = "platforms/sky130hd/sky130hd.lyp"

# drawing layers of the routing, and the cell outlines
SHOWN = {(235, 4), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the routed layers of a GDS to a PNG with KLayout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        sys.exit(f"no layout at {args.gds}")
    properties = Path(os.environ.get("FLOW_HOME", "")) / PLATFORM_LAYERS
    if "FLOW_HOME" not in os.environ or not properties.is_file():
        sys.exit(f"no layer properties at $FLOW_HOME/{PLATFORM_LAYERS}")

    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-visible", "false"), ("cell-box-visible", "false")):
        view.set_config(key, value)
    view.load_layout(args.gds)
    view.load_layer_props(str(properties))

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.pixels, args.pixels)

    size = Path(args.png).stat().st_size
    print(f"{args.png}: {size} bytes")
    if size > 150_000:
        sys.exit("the picture is over 150 kB")


if __name__ == "__main__":
    main()
