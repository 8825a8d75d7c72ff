#!/usr/bin/env python3
"""Routed block picture."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "eisq_byte" / "base"

# GDS layers shown: met1 to met5, each as drawn
METALS = [(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(RESULTS / "6_final.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "flow_routed.png"))
    parser.add_argument("--size", type=int, default=640, help="picture width and height in pixels")
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        sys.exit(f"error: no GDS at {gds}; run flow/run.sh first")

    # Load the layout with the platform's colours
    print(f"plot: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "sky130hd.lyp"))
    view.max_hier()

    # Keep only the metals, so the picture shows the routing and stays small
    layout = view.cellview(0).layout()
    shown = {layout.find_layer(layer, datatype) for layer, datatype in METALS}
    if None in shown:
        sys.exit("error: the GDS lacks one of the metal layers met1 to met5")
    for node in view.each_layer():
        node.visible = node.layer_index() in shown
    view.zoom_fit()

    # Write the picture
    view.save_image_with_options(args.out, args.size, args.size, 0, 0, 0, db.DBox(), True)
    size = Path(args.out).stat().st_size
    print(f"plot: wrote {args.out} ({size // 1024} kB)", flush=True)
    if size > 150 * 1024:
        sys.exit(f"error: {args.out} is over 150 kB")


if __name__ == "__main__":
    main()
