"""Render a drawn cell to a small PNG with the kit's layer colours.

usage: plot.py LAYOUT.gds CELL OUTPUT.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 420


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    path, cell, output = argv[1:]
    if not os.path.isfile(path):
        print(f"plot.py: {path} does not exist", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(path, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(layers)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        print(f"plot.py: {path} has no cell {cell}", file=sys.stderr)
        return 1
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(output, WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
