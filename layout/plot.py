"""Renders a drawn block's PNG for doc/, a window of its GDS chosen by its top cell.

Run from the project root, after the block's layout script:
  python3 layout/plot.py build/layout/jerram_array.gds doc/jerram_array.png
with a Python that has the klayout module ($PYTHON_EXE).
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")

# window (um) and image size for each block
VIEWS = {
    # two data cells and the replica cell, bottom four rows
    "jerram_array": (db.DBox(96.2, -0.6, 118.0, 13.5), (1000, 650)),
    # address inverters, both predecoder rows and the first three rows of drivers
    "jerram_rowdec": (db.DBox(-23.4, -11.4, 0.4, 10.0), (900, 810)),
    # the whole column, the array's bottom rail at the top
    "jerram_column": (db.DBox(-0.4, -20.7, 7.3, 0.5), (400, 1100)),
    # the bank's corner: decoder foot, the first columns and the array's bottom rows
    "jerram_bank": (db.DBox(-23.6, -21.0, 21.0, 14.0), (800, 628)),
}


def main(argv):
    gds, target = argv[1], argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    top = view.active_cellview().layout().top_cell().name
    window, size = VIEWS[top]
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(window)
    view.save_image(target, *size)
    print(f"{target}: {os.path.getsize(target) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
