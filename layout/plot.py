#!/usr/bin/env python3
"""PNG of a drawn cell with the kit's layer colours, for the README and the datasheet."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=700, help="pixels")
    args = parser.parse_args(argv)

    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for path in (args.gds, colours):
        if not path.is_file():
            print(f"plot: missing {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(args.width * box.height() / box.width())

    # text labels and fill patterns make a small picture noisy, so the fill is kept and the texts dropped
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"plot: {args.png}, {args.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
