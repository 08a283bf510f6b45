#!/usr/bin/env python3
"""Renders the drawn column's GDS to the PNG in doc/."""
import argparse
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="render a GDS to a PNG")
    parser.add_argument("gds")
    parser.add_argument("--output", required=True)
    parser.add_argument("--height", type=int, default=1400)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="a part of the cell, in um, instead of the whole")
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    if args.window:
        import klayout.db as db
        box = db.DBox(*args.window)
    width = max(200, int(args.height * box.width() / box.height()))
    view.zoom_box(box.enlarged(1, 1))
    view.save_image(args.output, width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
