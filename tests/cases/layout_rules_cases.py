"""Writes the test layouts of jerram.layout_rules as GDS files, lengths in um (usage: DIR)."""

import struct
import sys
from pathlib import Path

import klayout.db as db

# kit layers, typed in from the kit's KLayout layer table
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

DBU = 0.001
METAL_Y = 10.0


class Case:
    def __init__(self, shapes, children=None, extra_tops=None, undefined=()):
        self.shapes = shapes                 # [(layer, (x0, y0, x1, y1))] in the top cell
        self.children = children or {}       # name -> ((dx, dy), shapes), placed once in top
        self.extra_tops = extra_tops or {}   # name -> shapes, cells left uninstantiated
        self.undefined = undefined           # children placed but left out of the file


# devices

def tie(x, y, size=1.0, contacted=True):
    shapes = [(ACTIV, (x, y, x + size, y + size)),
              (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)),
              (METAL1, (x + 0.37, y + 0.37, x + 0.63, y + 0.63))]
    if contacted:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def n_active(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def device():
    # farthest N+ point (0, 0) lies 4 um from the tie
    return n_active(0.0, 0.0, 2.0, 0.5) + tie(4.0, 0.0)


def line_pair(layer, width, space, length, neighbour_width, neighbour_length, y=METAL_Y):
    x = width + space
    return [(layer, (0.0, y, width, y + length)),
            (layer, (x, y, x + neighbour_width, y + neighbour_length))]


# latch-up cases

def lu_b_straight(distance):
    # the N+ far edge lies `distance` from the tie's right edge, within its height
    x1 = 1.0 + distance
    return Case(tie(0.0, 0.0) + n_active(x1 - 0.5, 0.25, x1, 0.75))


def lu_b_diagonal():
    # far corner (19, 11) against the tie corner (1, 1): 18 um by 10 um, 20.59 um
    return Case(tie(0.0, 0.0) + n_active(18.5, 10.5, 19.0, 11.0))


def lu_b_diagonal_inside():
    # far corner (18.2, 11) against (1, 1): 17.2 um by 10 um, 19.90 um, which a tie
    # grown by an octagon would not reach
    return Case(tie(0.0, 0.0) + n_active(17.7, 10.5, 18.2, 11.0))


def lu_b_ring():
    # a tie ring 2 um wide around a 48 um square, N+ at the centre 24 um from it
    ring = [(0.0, 0.0, 52.0, 2.0), (0.0, 50.0, 52.0, 52.0),
            (0.0, 2.0, 2.0, 50.0), (50.0, 2.0, 52.0, 50.0)]
    shapes = [(ACTIV, box) for box in ring]
    shapes += [(PSD, (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)) for x0, y0, x1, y1 in ring]
    shapes += [(CONT, (x + 0.92, 0.92, x + 1.08, 1.08)) for x in (0.0, 25.0, 50.0)]
    shapes += [(METAL1, (0.87, 0.87, 1.13, 1.13))]
    return Case(shapes + n_active(25.75, 25.75, 26.25, 26.25))


def lu_b_uncontacted():
    # a p+ active without Cont beside the N+ is no tie
    return Case(lu_b_straight(25.0).shapes + tie(27.0, 0.0, contacted=False))


def lu_b_tie_in_nwell():
    return Case(lu_b_straight(25.0).shapes + tie(27.0, 0.0) + [(NWELL, (26.5, -0.5, 28.5, 1.5))])


def lu_b_two():
    # one N+ 22 um to the right of the tie, one 25 um above it
    return Case(tie(0.0, 0.0) + n_active(22.5, 0.25, 23.0, 0.75) + n_active(0.25, 25.5, 0.75, 26.0))


def lu_b_hierarchy():
    # the tie sits in a placed child cell, the N+ 25 um away in the top
    return Case(n_active(100.5, 50.25, 101.0, 50.75),
                children={"tap": ((75.0, 50.0), tie(0.0, 0.0))})


# wide-metal cases

def metal(shapes):
    return Case(device() + shapes)


def m1_unequal():
    # a wide line with a neighbour at 0.21 um on its left and at 0.20 um on its right
    return metal([(METAL1, (0.0, METAL_Y, 0.2, METAL_Y + 2.0)),
                  (METAL1, (0.41, METAL_Y, 1.41, METAL_Y + 2.0)),
                  (METAL1, (1.61, METAL_Y, 1.81, METAL_Y + 2.0))])


def m1_jog():
    # one neighbour whose edge steps from 0.21 um to 0.20 um beside a wide line
    return metal([(METAL1, (0.0, METAL_Y, 1.0, METAL_Y + 4.0)),
                  (METAL1, (1.21, METAL_Y, 1.41, METAL_Y + 2.0)),
                  (METAL1, (1.20, METAL_Y + 2.0, 1.40, METAL_Y + 4.0))])


def m1_hierarchy():
    # the neighbour sits in a placed child cell
    return Case(device() + [(METAL1, (0.0, METAL_Y, 1.0, METAL_Y + 2.0))],
                children={"strap": ((1.2, METAL_Y), [(METAL1, (0.0, 0.0, 0.2, 2.0))])})


def clean():
    shapes = line_pair(METAL1, 1.0, 0.23, 2.0, 0.2, 2.0)
    shapes += line_pair(METAL1, 0.25, 0.20, 2.0, 0.2, 2.0, y=20.0)
    shapes += line_pair(METAL2, 1.0, 0.25, 2.0, 0.3, 2.0)
    shapes += line_pair(METAL2, 11.0, 0.61, 11.0, 0.3, 11.0, y=20.0)
    shapes += line_pair(TOPMETAL2, 6.0, 5.1, 60.0, 2.0, 60.0)
    return metal(shapes)


def undefined_child():
    case = lu_b_hierarchy()
    case.undefined = ("tap",)
    return case


def two_tops():
    return Case(device(), extra_tops={"spare": [(METAL1, (0.0, 0.0, 0.2, 2.0))]})


CASES = {
    "clean": clean,
    "lu_b_25": lambda: lu_b_straight(25.0),
    "lu_b_19": lambda: lu_b_straight(19.0),
    "lu_b_diagonal": lu_b_diagonal,
    "lu_b_diagonal_inside": lu_b_diagonal_inside,
    "lu_b_ring": lu_b_ring,
    "lu_b_uncontacted": lu_b_uncontacted,
    "lu_b_tie_in_nwell": lu_b_tie_in_nwell,
    "lu_b_two": lu_b_two,
    "lu_b_hierarchy": lu_b_hierarchy,
    "m1_wide_020": lambda: metal(line_pair(METAL1, 1.0, 0.20, 2.0, 0.2, 2.0)),
    "m1_wide_022": lambda: metal(line_pair(METAL1, 1.0, 0.22, 2.0, 0.2, 2.0)),
    "m1_wide_023": lambda: metal(line_pair(METAL1, 1.0, 0.23, 2.0, 0.2, 2.0)),
    "m1_width_031": lambda: metal(line_pair(METAL1, 0.31, 0.20, 2.0, 0.2, 2.0)),
    "m1_width_030": lambda: metal(line_pair(METAL1, 0.30, 0.20, 2.0, 0.2, 2.0)),
    "m1_narrow_020": lambda: metal(line_pair(METAL1, 0.25, 0.20, 2.0, 0.2, 2.0)),
    "m1_run_08": lambda: metal(line_pair(METAL1, 1.0, 0.20, 2.0, 0.2, 0.8)),
    "m1_run_10": lambda: metal(line_pair(METAL1, 1.0, 0.20, 2.0, 0.2, 1.0)),
    "m1_run_11": lambda: metal(line_pair(METAL1, 1.0, 0.20, 2.0, 0.2, 1.1)),
    "m1_both_wide": lambda: metal(line_pair(METAL1, 1.0, 0.20, 2.0, 1.0, 2.0)),
    "m1_unequal": m1_unequal,
    "m1_jog": m1_jog,
    "m1_hierarchy": m1_hierarchy,
    "m1_wide10_050": lambda: metal(line_pair(METAL1, 11.0, 0.50, 11.0, 0.2, 11.0)),
    "m2_wide_022": lambda: metal(line_pair(METAL2, 1.0, 0.22, 2.0, 0.3, 2.0)),
    "m2_wide_024": lambda: metal(line_pair(METAL2, 1.0, 0.24, 2.0, 0.3, 2.0)),
    "m2_wide_025": lambda: metal(line_pair(METAL2, 1.0, 0.25, 2.0, 0.3, 2.0)),
    "m2_width_040": lambda: metal(line_pair(METAL2, 0.40, 0.22, 2.0, 0.3, 2.0)),
    "m2_width_039": lambda: metal(line_pair(METAL2, 0.39, 0.22, 2.0, 0.3, 2.0)),
    "m2_narrow_022": lambda: metal(line_pair(METAL2, 0.30, 0.22, 2.0, 0.3, 2.0)),
    "m2_run_08": lambda: metal(line_pair(METAL2, 1.0, 0.22, 2.0, 0.3, 0.8)),
    "m2_wide10_050": lambda: metal(line_pair(METAL2, 11.0, 0.50, 11.0, 0.3, 11.0)),
    "m2_wide10_width_10": lambda: metal(line_pair(METAL2, 10.0, 0.50, 11.0, 0.3, 11.0)),
    "m2_wide10_run_10": lambda: metal(line_pair(METAL2, 11.0, 0.50, 11.0, 0.3, 10.0)),
    "tm2_040": lambda: metal(line_pair(TOPMETAL2, 6.0, 4.0, 60.0, 2.0, 60.0)),
    "tm2_050": lambda: metal(line_pair(TOPMETAL2, 6.0, 5.0, 60.0, 2.0, 60.0)),
    "tm2_051": lambda: metal(line_pair(TOPMETAL2, 6.0, 5.1, 60.0, 2.0, 60.0)),
    "tm2_run_50": lambda: metal(line_pair(TOPMETAL2, 6.0, 4.0, 60.0, 2.0, 50.0)),
    "no_activ": lambda: Case(line_pair(METAL1, 1.0, 0.23, 2.0, 0.2, 2.0)),
    "no_tie": lambda: Case(n_active(0.0, 0.0, 2.0, 0.5) + [(METAL1, (0.0, 0.0, 0.2, 2.0))]),
    "no_metal1": lambda: Case([s for s in device() if s[0] != METAL1]),
    "two_tops": two_tops,
    "undefined_child": undefined_child,
}


def insert(layout, cell, shapes, reverse):
    for layer, box in (reversed(shapes) if reverse else shapes):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))


def drop_structures(data, names):
    # GDS records: 2-byte length, record type, data type; BGNSTR 0x05, STRNAME 0x06, ENDSTR 0x07
    kept, structure, i = [], None, 0
    while i < len(data):
        length = struct.unpack(">H", data[i:i + 2])[0]
        if length < 4:
            break
        record, i = data[i:i + length], i + length
        if record[2] == 0x05:
            structure = [record]
        elif structure is not None:
            structure.append(record)
            if record[2] == 0x07:
                name = next(r for r in structure if r[2] == 0x06)[4:].rstrip(b"\0").decode()
                if name not in names:
                    kept.extend(structure)
                structure = None
        else:
            kept.append(record)
    return b"".join(kept)


def write(name, folder, reverse=False):
    """Writes case `name` as a GDS file, its shapes in reverse order if asked; returns the path."""
    case = CASES[name]()
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    insert(layout, top, case.shapes, reverse)
    for child_name, (offset, shapes) in case.children.items():
        child = layout.create_cell(child_name)
        insert(layout, child, shapes, reverse)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*offset)))
    for extra_name, shapes in case.extra_tops.items():
        insert(layout, layout.create_cell(extra_name), shapes, reverse)

    path = Path(folder) / f"{name}{'_reversed' if reverse else ''}.gds"
    layout.write(str(path))
    if case.undefined:
        path.write_bytes(drop_structures(path.read_bytes(), case.undefined))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_rules_cases.py DIR")
    Path(sys.argv[1]).mkdir(parents=True, exist_ok=True)
    for case_name in CASES:
        print(write(case_name, sys.argv[1]))
