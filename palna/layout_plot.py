# ----------------------------------------------------------------------------
# layout_plot.py : small PNG of each drawn block
# ----------------------------------------------------------------------------
# Runs under a Python that has the klayout module (the machine's tool Python,
# not the project's environment), from the GDS that `make layout` builds.
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIXELS = 640


def plot(gds, png, pixels=PIXELS):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    width, height = (pixels, max(1, round(pixels * box.height() / box.width()))) if box.width() >= box.height() \
        else (max(1, round(pixels * box.width() / box.height())), pixels)
    view.save_image(str(png), width, height)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of drawn blocks from their GDS")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--to", default="doc/plots")
    args = parser.parse_args(argv)
    for gds in map(Path, args.gds):
        png = Path(args.to) / f"layout_{gds.stem}.png"
        box = plot(gds, png)
        print(f"{png}: {gds.stem}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
