"""Renders doc/jerram_array.png: the array's corner by the replica column, from the drawn GDS.

Run from the project root, after layout/jerram_array.py:
  python3 layout/plot.py build/layout/jerram_array.gds doc/jerram_array.png
with a Python that has the klayout module ($PYTHON_EXE).
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")

# two data cells and the replica cell, bottom four rows (um)
WINDOW = db.DBox(96.2, -0.6, 118.0, 13.5)
SIZE = (1000, 650)


def main(argv):
    gds, target = argv[1], argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(WINDOW)
    view.save_image(target, *SIZE)
    print(f"{target}: {os.path.getsize(target) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
