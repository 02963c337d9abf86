#!/usr/bin/env python3
"""Picture of a drawn layout in KLayout's rendering with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

LAYER_PROPERTIES = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=360, help="picture width in pixels")
    parser.add_argument("--height", type=int, default=900, help="picture height in pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="show only this window, in um, instead of the whole layout")
    args = parser.parse_args(argv)
    properties = Path(os.path.expandvars(LAYER_PROPERTIES))
    if not Path(args.gds).is_file():
        print(f"render_layout: no layout {args.gds}", file=sys.stderr)
        return 1
    if not properties.is_file():
        print(f"render_layout: no layer properties {properties}", file=sys.stderr)
        return 1

    # Show every level of the hierarchy with the kit's colours, without labels or grid
    view = klay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(str(properties))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    if args.window:
        view.zoom_box(kdb.DBox(*args.window))
    else:
        view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"render_layout: wrote {args.png} from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
