"""Places the drawn array, row decoder and 16 column peripheries at their floorplan origins.

Run from the project root, after the three blocks are drawn:
  python3 layout/jerram_bank.py build/layout/jerram_bank.gds
"""

import os
import sys

import klayout.db as db

BUILD = "build/layout"
COLUMNS = 16
COLUMN_PITCH = 6.9

# label layers of the drawn blocks (layer, datatype)
PIN_LAYERS = [(8, 2), (10, 2), (30, 2), (50, 2)]

# Each block's labels become the bank's ports under these names; labels not listed (the
# wordlines, bitlines and SO between blocks) are dropped, as the nets they name are inside.
ROWDEC_PORTS = {"A3": "A3", "A2": "A2", "A1": "A1", "A0": "A0", "WCLK": "WCLK",
                "RCLK": "RCLK", "VDD": "VDD_ROW", "VSS": "VSS"}
ARRAY_PORTS = {"RWL_REP": "RWL_REP", "RBL_REP": "RBL_REP", "VDD": "VDD_ARRAY", "VSS": "VSS"}


def column_ports(column):
    return {"PRE_B": "PRE_B", "WE": "WE", "SAE": "SAE", "D": f"D{column}",
            "DOUT": f"DOUT{column}", "VDD": "VDD_COL", "VSS": "VSS"}


def load(layout, name):
    """Reads a drawn block into the bank's layout, its cells renamed where names clash."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(os.path.join(BUILD, f"{name}.gds"), options)
    new = [cell for cell in layout.each_cell() if cell.cell_index() not in before]
    return next(cell for cell in new if cell.name.startswith(name) and cell.is_top())


def take_labels(layout, cell):
    """Removes a block's port labels and returns them as (layer, text, x, y)."""
    labels = []
    for layer in PIN_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.shapes(index)
        texts = [shape for shape in shapes.each() if shape.is_text()]
        for shape in texts:
            text = shape.dtext
            labels.append((layer, text.string, text.x, text.y))
            shapes.erase(shape)
    return labels


def main(argv):
    target = argv[1] if len(argv) > 1 else os.path.join(BUILD, "jerram_bank.gds")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("jerram_bank")

    placements = []
    for name in ["jerram_array", "jerram_rowdec", "jerram_column"]:
        cell = load(layout, name)
        placements.append((name, cell, take_labels(layout, cell)))

    for name, cell, labels in placements:
        if name == "jerram_column":
            origins = [(column * COLUMN_PITCH, column_ports(column)) for column in range(COLUMNS)]
        else:
            origins = [(0.0, ARRAY_PORTS if name == "jerram_array" else ROWDEC_PORTS)]
        for x, ports in origins:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
            for layer, text, lx, ly in labels:
                if text in ports:
                    index = layout.layer(*layer)
                    top.shapes(index).insert(db.DBox(x + lx - 0.08, ly - 0.08, x + lx + 0.08, ly + 0.08))
                    top.shapes(index).insert(db.DText(ports[text], x + lx, ly))

    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)
    box = top.dbbox()
    print(f"{target}: {top.name} {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
