"""Draws jerram_array from the kit's device PCells: 16 x 16 cells and the replica column.

Run from the project root: python3 layout/jerram_array.py build/layout/jerram_array.gds
"""

import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"),
             os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db    # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  registers the SG13_dev library

ROWS = 16
COLUMNS = 16
K_REPLICA = 2              # replica rows hard-wired to discharge RBL_REP

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

# cell frame, um
PITCH = 1.15               # device column: 0.94 um P active and 0.21 um Act.b space
WIDTH = 6 * PITCH
HEIGHT = 3.28              # VSS rail centre to VDD rail centre
N_BOTTOM = 0.50
P_BOTTOM = 2.38
NWELL_BOTTOM = 1.68
TRACK_A = 1.16             # WWL pads, X return; WWL on Metal2
TRACK_B = 1.54             # Q to the right inverter's gate
TRACK_C = 1.92             # QB to the gates, RWL pad; RWL on Metal2
RAIL = 0.30
BITLINE_VIA_Y = 0.65

# supply buses at the array's left edge, Metal2
VSS_BUS = (-2.3, -1.94)
VDD_BUS = (-1.3, -0.94)


def gate_x(column):
    return column * PITCH + 0.105 + 0.47


class Canvas:
    """Rectangles and vias in one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y, m2_pad=True):
        self.square(VIA1, x, y, 0.095)
        self.box(METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        if m2_pad:
            self.box(METAL2, x - 0.2, y - 0.18, x + 0.2, y + 0.18)   # 0.144 um2 Metal2 area

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.095)
        self.box(METAL2, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.box(METAL3, x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def poly_contact(self, x, y):
        self.box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.square(CONT, x, y, 0.08)
        self.box(METAL1, x - 0.15, y - 0.08, x + 0.15, y + 0.08)

    def label(self, layer, x, y, text):
        pin = self.layout.layer(*PIN[layer])
        self.cell.shapes(pin).insert(db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
        self.cell.shapes(pin).insert(db.DText(text, x, y))


def device(layout, name, w, l):
    return layout.create_cell(name, "SG13_dev", {"w": w, "l": l, "ng": 1})


def draw_cell(layout):
    # Six device columns, N below and P above, each on one vertical gate. Q reaches the
    # right inverter's gate on track B and QB the left one's on track C, passing over
    # contact columns that go to the rails, so no two Metal1 wires cross.
    cell = layout.create_cell("jerram_cell")
    c = Canvas(layout, cell)
    n03 = device(layout, "nmos", "0.3u", "0.13u")
    n04 = device(layout, "nmos", "0.4u", "0.13u")
    p015 = device(layout, "pmos", "0.15u", "0.2u")

    # device columns: N width and whether a P sits above
    columns = [(n03, False),   # mwa_q   WBL | WWL | Q
               (n03, True),    # mpd_q, mpu_q   Q | QB | rails
               (n03, True),    # mpd_qb, mpu_qb rails | Q | QB
               (n03, False),   # mwa_qb  QB | WWL | WBLB
               (n04, True),    # mrd, mrp   rails | QB | X, xp
               (n04, True)]    # mra, mrq   X, xp | RWL | RBL, X
    n_top = []
    for i, (nmos, has_p) in enumerate(columns):
        g = gate_x(i)
        cell.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans(g - 0.405, N_BOTTOM)))
        n_top.append(N_BOTTOM + nmos.dbbox().top - 0.18)
        if has_p:
            cell.insert(db.DCellInstArray(p015.cell_index(), db.DTrans(g - 0.47, P_BOTTOM)))
            c.box(GATPOLY, g - 0.065, n_top[i] + 0.1, g + 0.065, P_BOTTOM)

    # gate pads: WWL on track A, QB and RWL on C, Q on B
    for i, y, offset in [(0, TRACK_A, 0.0), (3, TRACK_A, 0.0), (1, TRACK_C, 0.17),
                         (2, TRACK_B, -0.17), (4, TRACK_C, 0.0), (5, TRACK_C, -0.15)]:
        g = gate_x(i)
        c.box(GATPOLY, g - 0.065, n_top[i], g + 0.065, y)
        c.poly_contact(g + offset, y)
    for i, y in [(0, TRACK_A), (3, TRACK_A)]:
        c.via1(gate_x(i), y, m2_pad=False)
        c.box(METAL1, gate_x(i) - 0.15, y - 0.16, gate_x(i) + 0.15, y + 0.16)   # Metal1 area
    c.via1(gate_x(5) - 0.15, TRACK_C, m2_pad=False)
    c.box(METAL1, gate_x(5) - 0.3, TRACK_C - 0.16, gate_x(5), TRACK_C + 0.16)

    # contact columns: N at gate -/+ 0.255, P at gate -/+ 0.32
    def n_left(i):
        return gate_x(i) - 0.255

    def n_right(i):
        return gate_x(i) + 0.255

    def p_left(i):
        return gate_x(i) - 0.32

    def p_right(i):
        return gate_x(i) + 0.32

    n_mid = N_BOTTOM + 0.15
    p_mid = P_BOTTOM + 0.15
    p_top = P_BOTTOM + 0.28

    # rails and ties
    c.box(METAL1, 0, -RAIL / 2, WIDTH, RAIL / 2)
    c.box(METAL1, 0, HEIGHT - RAIL / 2, WIDTH, HEIGHT + RAIL / 2)
    c.box(ACTIV, 0.3, -0.15, WIDTH - 0.3, 0.15)
    c.box(PSD, 0.27, -0.18, WIDTH - 0.27, 0.18)
    c.box(ACTIV, 0.3, HEIGHT - 0.15, WIDTH - 0.3, HEIGHT + 0.15)
    x = 0.45
    while x < WIDTH - 0.45:
        c.square(CONT, x, 0, 0.08)
        c.square(CONT, x, HEIGHT, 0.08)
        x += 0.5
    c.box(NWELL, 0, NWELL_BOTTOM, WIDTH, HEIGHT)

    # sources to the rails
    for x in [n_right(1), n_left(2), n_left(4)]:
        c.box(METAL1, x - 0.08, 0, x + 0.08, N_BOTTOM + 0.1)
    for x in [p_right(1), p_left(2), p_left(4)]:
        c.box(METAL1, x - 0.08, p_top - 0.1, x + 0.08, HEIGHT)

    # Q: access drain, inverter drains, bar up to the P, run to the right gate
    c.box(METAL1, n_right(0) - 0.08, n_mid - 0.08, n_left(1) + 0.08, n_mid + 0.08)
    c.box(METAL1, p_left(1) - 0.08, n_mid, n_left(1) + 0.08, p_top)
    c.box(METAL1, p_left(1) - 0.08, TRACK_B - 0.08, gate_x(2) - 0.17, TRACK_B + 0.08)

    # QB: bar, access drain, run over to the read driver's gate
    c.box(METAL1, n_right(2) - 0.08, n_mid, p_right(2) + 0.08, p_top)
    c.box(METAL1, n_right(2) - 0.08, n_mid - 0.08, n_left(3) + 0.08, n_mid + 0.08)
    c.box(METAL1, gate_x(1) + 0.17, TRACK_C - 0.08, gate_x(4), TRACK_C + 0.08)

    # X and xp: N middle, P middle, P drain of mrq back down on track A
    c.box(METAL1, n_right(4) - 0.08, n_mid - 0.08, n_left(5) + 0.08, n_mid + 0.08)
    c.box(METAL1, p_right(4) - 0.08, p_mid - 0.08, p_left(5) + 0.08, p_mid + 0.08)
    c.box(METAL1, p_right(5) - 0.08, TRACK_A - 0.08, p_right(5) + 0.08, p_top)
    c.box(METAL1, n_left(5) - 0.08, TRACK_A - 0.08, p_right(5) + 0.08, TRACK_A + 0.08)
    c.box(METAL1, n_left(5) - 0.08, n_mid, n_left(5) + 0.08, TRACK_A)

    # bitline contacts up to Metal2, over to the bitlines' tracks
    contacts = {"WBL": n_left(0), "WBLB": n_right(3), "RBL": n_right(5)}
    for name, x in contacts.items():
        c.via1(x, BITLINE_VIA_Y)
        c.box(METAL1, x - 0.145, BITLINE_VIA_Y - 0.16, x + 0.145, BITLINE_VIA_Y + 0.16)   # Metal1 area
        c.box(METAL2, x, BITLINE_VIA_Y - 0.1, bitline_x()[name], BITLINE_VIA_Y + 0.1)
    return cell


def bitline_x():
    # RBL and the next column's WBL are moved 2 um apart: a write swings WBL rail to rail
    # while RBL floats precharged.
    return {"WBL": 1.0, "WBLB": gate_x(3) + 0.255, "RBL": 5.9}


def row_y(row, y):
    """Array y of a cell's local y; odd rows are mirrored about their shared rails."""
    return row * HEIGHT + y if row % 2 == 0 else (row + 1) * HEIGHT - y


def draw_array(layout, cell):
    top = layout.create_cell("jerram_array")
    c = Canvas(layout, top)
    right = COLUMNS * WIDTH

    # Odd rows are mirrored: neighbouring rows share the VSS rail with its substrate tie,
    # or the VDD rail with its N-well tie.
    for row in range(ROWS):
        for column in range(COLUMNS + 1):
            x = column * WIDTH
            if row % 2 == 0:
                trans = db.DTrans(x, row * HEIGHT)
            else:
                trans = db.DTrans(db.DTrans.M0, x, (row + 1) * HEIGHT)
            top.insert(db.DCellInstArray(cell.cell_index(), trans))

    # wordlines, Metal2
    for row in range(ROWS):
        for name, y in [("WWL", TRACK_A), ("RWL", TRACK_C)]:
            c.box(METAL2, 0, row_y(row, y) - 0.1, right, row_y(row, y) + 0.1)
            c.label(METAL2, 0.2, row_y(row, y), f"{name}{row}")

    # bitlines, Metal3
    top_y = ROWS * HEIGHT
    for column in range(COLUMNS):
        for name, x in bitline_x().items():
            x += column * WIDTH
            c.box(METAL3, x - 0.1, 0, x + 0.1, top_y)
            c.label(METAL3, x, 0.1, f"{name}{column}")
            for row in range(ROWS):
                c.via2(x, row_y(row, BITLINE_VIA_Y))

    # replica column: RWL_REP and RBL_REP, WWL to VDD, write bitlines to the rails
    x0 = COLUMNS * WIDTH
    rbl = x0 + bitline_x()["RBL"]
    rwl = x0 + gate_x(4)
    c.box(METAL3, rbl - 0.1, 0, rbl + 0.1, top_y)
    c.box(METAL3, rwl - 0.1, 0, rwl + 0.1, top_y)
    c.label(METAL3, rbl, 0.1, "RBL_REP")
    c.label(METAL3, rwl, 0.1, "RWL_REP")
    for row in range(ROWS):
        c.via2(rbl, row_y(row, BITLINE_VIA_Y))
        y = row_y(row, TRACK_C)
        c.box(METAL2, rwl - 0.145, y - 0.1, x0 + gate_x(5) - 0.005, y + 0.1)
        c.via2(rwl, y)

        y = row_y(row, TRACK_A)
        c.box(METAL2, x0 + gate_x(0) - 0.145, y - 0.1, x0 + gate_x(3) + 0.145, y + 0.1)
        rail_tie(c, x0 + gate_x(1), row, TRACK_A, HEIGHT)

        wbl_rail, wblb_rail = (0, HEIGHT) if row < K_REPLICA else (HEIGHT, 0)
        rail_tie(c, x0 + bitline_x()["WBL"], row, BITLINE_VIA_Y, wbl_rail)
        rail_tie(c, x0 + bitline_x()["WBLB"], row, BITLINE_VIA_Y, wblb_rail)

    # supplies: rails to the buses at the left edge
    for k in range(ROWS + 1):
        y = k * HEIGHT
        bus = VSS_BUS if k % 2 == 0 else VDD_BUS
        c.box(METAL1, bus[0], y - RAIL / 2, 0, y + RAIL / 2)
        c.via1((bus[0] + bus[1]) / 2, y, m2_pad=False)
    for name, bus in [("VSS", VSS_BUS), ("VDD", VDD_BUS)]:
        c.box(METAL2, bus[0], -RAIL / 2, bus[1], top_y + RAIL / 2)
        c.label(METAL2, (bus[0] + bus[1]) / 2, top_y / 2, name)

    # N-well past the last P device at the right edge
    for k in range(1, ROWS, 2):
        c.box(NWELL, right + WIDTH - 0.2, k * HEIGHT - (HEIGHT - NWELL_BOTTOM),
              right + WIDTH + 0.4, k * HEIGHT + (HEIGHT - NWELL_BOTTOM))
    return top


def rail_tie(c, x, row, y, rail):
    """Metal3 from a via at local y to the rail at local y = rail, down to its Metal1."""
    y0, y1 = row_y(row, y), row_y(row, rail)
    c.via2(x, y0)
    c.box(METAL3, x - 0.1, y0, x + 0.1, y1)
    c.via2(x, y1)
    c.box(METAL2, x - 0.24, y1 - 0.15, x + 0.24, y1 + 0.15)   # 0.144 um2 Metal2 area
    c.via1(x, y1, m2_pad=False)


def main(argv):
    target = argv[1] if len(argv) > 1 else "build/layout/jerram_array.gds"
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = draw_array(layout, draw_cell(layout))
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)
    print(f"{target}: {top.name} {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
