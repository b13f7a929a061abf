#!/usr/bin/env python3
"""Layout pictures"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIDE = 900


def layer_properties():
    """The kit's KLayout layer colours."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("layout_plot: PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        sys.exit(f"layout_plot: no layer properties {path}")
    return str(path)


def plot(gds, png, properties):
    """Write one GDS's top cell, all levels shown, as a PNG."""
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_plot: {gds} has {len(tops)} top cells")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        sys.exit(f"layout_plot: {gds} is empty")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    scale = SIDE / max(box.width(), box.height())
    view.save_image(str(png), max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))
    print(f"layout_plot: {top.name} {box.width():.1f} x {box.height():.1f} um, wrote {png}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="PNG pictures of drawn blocks")
    parser.add_argument("--gds", action="append", required=True, help="a built GDS, once for each block")
    parser.add_argument("--out", default="doc", help="folder for layout_CELL.png")
    args = parser.parse_args()
    properties = layer_properties()
    for gds in args.gds:
        path = Path(gds)
        if not path.is_file():
            sys.exit(f"layout_plot: no GDS {path}")
        plot(path, Path(args.out) / f"layout_{path.stem}.png", properties)


if __name__ == "__main__":
    main()
