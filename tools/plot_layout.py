#!/usr/bin/env python3
"""Picture of a drawn cell for the documentation, with its size.

Run with KLayout's Python ($PYTHON_EXE), which has the klayout module:
    $PYTHON_EXE tools/plot_layout.py build/layout/rpge_amp.gds doc/rpge_amp_layout.png
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"plot_layout: no layout {args.gds}", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"plot_layout: {args.gds} has {len(tops)} top cells, not one", file=sys.stderr)
        return 1
    box = tops[0].dbbox()
    if box.empty():
        print(f"plot_layout: {args.gds} is empty", file=sys.stderr)
        return 1
    print(f"{tops[0].name}: width {box.width():.2f} um, height {box.height():.2f} um, "
          f"area {box.width() * box.height():.0f} um2")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    height = round(args.width * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
