"""Generates doc/preamp_core_layout.png from the built GDS of the preamp core."""
import sys

import klayout.lay as lay


def main(gds, png, width=900, height=800):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
