"""Draws jerram_rowdec from the kit's device PCells, on the array's row pitch, left of it.

Run from the project root: python3 layout/jerram_rowdec.py build/layout/jerram_rowdec.gds
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from jerram_array import (ACTIV, CONT, GATPOLY, HEIGHT, METAL1, METAL2,  # noqa: E402
                          METAL3, NWELL, PIN, PSD, RAIL, ROWS, TRACK_A, TRACK_C,
                          VIA1, VIA2, VSS_BUS, Canvas, db)

VIA3 = (49, 0)
METAL4 = (50, 0)
LABEL = {**PIN, METAL4: (50, 2)}

# row frame, um: VSS rail at local y = 0, VDD rail at the row's height
N_BOTTOM = 0.48            # pSD.j: gates 0.3 um from the substrate tie's implant
STUB_LO = 0.30             # Metal3 tracks of the row's two pre lines
STUB_HI = 0.72
PHASE_TRACK = 2.74         # Metal3 landing of the phase line

# driver (jerram_wldrv), x from its left edge
NAND_N_BOTTOM = 0.33       # the substrate tie stops under the stack
NAND_P_BOTTOM = 2.35       # the PH pull-up's drain ends 0.18 um short of the VDD rail
NAND_PAD = 2.04            # gate contacts between the tall NAND3 stack and its P
NAND_NWELL = 2.04
H_X, L_X, C_X = 0.0, 1.02, 2.04
PHASE_PAD_X = 3.25
INV_X = 3.62
INV_P_BOTTOM = 1.85
INV_PAD = 1.54
INV_NWELL = 1.54
DRIVER_PITCH = 8.62
TIE_GAP = (-0.25, 3.10)    # no substrate tie under the stack

# gates below the rows, which are taller so that the predecoders' 1 um P fingers clear
# the shared VDD rail: predecoder (NAND2 and inverter) and address inverter
GATE_HEIGHT = 3.6
GATE_P_BOTTOM = 1.90
GATE_PAD = 1.59
GATE_NWELL = 1.59
PREDEC_INV_X = 2.18
PREDEC_PITCH = 4.4
INPUT_TRACKS = (0.30, 0.72, 1.14, 1.56)
PREDEC_OUT = 2.55
ADDRESS_PAD = 1.45
ADDRESS_OUT = 0.65

# placement in the array's frame
WWL_X = -19.93             # the RWL driver's N-well then ends at x = -3.0
RWL_X = WWL_X + DRIVER_PITCH
PRE_LO_X = -20.6
PRE_HI_X = PRE_LO_X - 0.5
ADDRESS_X = (-16.46, -15.06, -12.92, -11.52)   # their lines clear of the pre and phase lines
DROP_X = -0.45             # wordline via down to Metal2, past the array's buses
VSS_STRAP = (-23.15, -22.7)
VDD_STRAP = (-22.45, -22.0)
RAIL_END_VSS = VSS_BUS[0]  # meets the array's VSS rail stubs
RAIL_END = -2.9


class Row:
    """One row: local y from its VSS rail (0) towards its VDD rail at height."""

    def __init__(self, canvas, base, sign, height=HEIGHT):
        self.c = canvas
        self.base = base
        self.sign = sign
        self.height = height

    @classmethod
    def array(cls, canvas, row):
        """A row of the array's frame, odd rows mirrored."""
        if row % 2 == 0:
            return cls(canvas, row * HEIGHT, 1)
        return cls(canvas, (row + 1) * HEIGHT, -1)

    def y(self, y):
        return self.base + self.sign * y

    def box(self, layer, x0, y0, x1, y1):
        self.c.box(layer, x0, self.y(y0), x1, self.y(y1))

    def pad(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def device(self, cell, x, y):
        if self.sign > 0:
            trans = db.DTrans(x, self.y(y))
        else:
            trans = db.DTrans(db.DTrans.M0, x, self.y(y))
        self.c.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    # contacts and vias, each with its own metal

    def poly_contact(self, x, y, m1=(0.21, 0.11)):
        self.pad(GATPOLY, x, y, 0.15, 0.15)
        self.pad(CONT, x, y, 0.08, 0.08)
        self.pad(METAL1, x, y, *m1)   # 0.09 um2 Metal1 area

    def via1(self, x, y, m2=(0.145, 0.105)):
        self.pad(VIA1, x, y, 0.095, 0.095)
        self.pad(METAL1, x, y, 0.145, 0.105)
        self.pad(METAL2, x, y, *m2)

    def via2(self, x, y, m3=(0.145, 0.1)):
        self.pad(VIA2, x, y, 0.095, 0.095)
        self.pad(METAL2, x, y, 0.1, 0.145)
        self.pad(METAL3, x, y, *m3)

    def via3(self, x, y, m3=(0.145, 0.1)):
        self.pad(VIA3, x, y, 0.095, 0.095)
        self.pad(METAL3, x, y, *m3)
        self.pad(METAL4, x, y, 0.1, 0.145)

    def stack(self, x, y, top=METAL3):
        """Metal1 up to Metal3 (or Metal4) at one point, each pad at its least area."""
        self.via1(x, y, m2=(0.19, 0.19))
        self.pad(VIA2, x, y, 0.095, 0.095)
        self.pad(METAL3, x, y, 0.19, 0.19)
        if top == METAL4:
            self.via3(x, y, m3=(0.19, 0.19))

    def drop(self, x, y_track, y_pad):
        """Metal3 track down to a gate contact: via2, a Metal2 run, via1."""
        self.via2(x, y_track)
        lo, hi = min(y_track, y_pad) - 0.145, max(y_track, y_pad) + 0.145
        self.box(METAL2, x - 0.1, lo, x + 0.1, hi)
        if hi - lo < 0.72:
            self.pad(METAL2, x, y_pad, 0.19, 0.19)
        self.via1(x, y_pad)

    def strip(self, x, y0, y1):
        """Metal1 on a contact column, 0.16 wide."""
        self.box(METAL1, x - 0.08, y0, x + 0.08, y1)

    def gate_link(self, x, y0, y1, half=0.065):
        self.box(GATPOLY, x - half, y0, x + half, y1)


class Devices:
    """The kit's PCells, one per size."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def __call__(self, kind, w, l, ng=1):
        key = (kind, w, l, ng)
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev",
                                                      {"w": w, "l": l, "ng": ng})
        return self.cells[key]


def substrate_tie(c, y, x0, x1, gaps=()):
    """Tie under a VSS rail from x0 to x1, left out over each (start, end) of gaps."""
    for start, end in sorted(gaps):
        if start > x0:
            substrate_tie(c, y, x0, start)
        x0 = max(x0, end)
    if x1 - x0 < 0.5:
        return
    c.box(ACTIV, x0, y - 0.15, x1, y + 0.15)
    c.box(PSD, x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18)
    x = x0 + 0.25
    while x < x1 - 0.2:
        c.square(CONT, x, y, 0.08)
        x += 0.5


def well_tie(r, x0, x1):
    r.box(ACTIV, x0, r.height - 0.15, x1, r.height + 0.15)
    x = x0 + 0.25
    while x < x1 - 0.2:
        r.pad(CONT, x, r.height, 0.08, 0.08)
        x += 0.5


def draw_driver(r, dev, x, wl_track):
    """jerram_wldrv: NAND3 of the phase and two pre lines, then the row inverter.
    Returns the x of its HI and LO gate contacts and of its output via."""
    # NAND3 stack, one tall finger each: VSS | HI | m2 | LO | m1 | PH | wl_b
    n14 = dev("nmos", "1.4u", "0.13u")
    for dx in (H_X, L_X, C_X):
        r.device(n14, x + dx, NAND_N_BOTTOM)
    n_top = NAND_N_BOTTOM + 1.4
    r.strip(x + H_X + 0.15, 0, NAND_N_BOTTOM)
    r.box(METAL1, x + H_X + 0.58, 1.0, x + L_X + 0.23, 1.16)
    r.box(METAL1, x + L_X + 0.58, 1.0, x + C_X + 0.23, 1.16)

    # NAND3 pull-ups: HI and LO single, PH in two fingers
    r.device(dev("pmos", "0.3u", "0.13u"), x + H_X, NAND_P_BOTTOM)
    r.device(dev("pmos", "0.3u", "0.13u"), x + L_X, NAND_P_BOTTOM)
    r.device(dev("pmos", "1.2u", "0.13u", 2), x + C_X, NAND_P_BOTTOM)
    for dx in (H_X + 0.15, L_X + 0.66):
        r.strip(x + dx, NAND_P_BOTTOM + 0.3, HEIGHT)
    for dx in (C_X + 0.15, C_X + 1.17):
        r.strip(x + dx, NAND_P_BOTTOM + 0.6, HEIGHT)

    # gates: HI and LO straight up, PH fingers joined by a bar with its contact at the end
    gh, gl, gc = x + H_X + 0.405, x + L_X + 0.405, x + C_X + 0.405
    for g in (gh, gl, gc):
        r.gate_link(g, n_top + 0.1, NAND_P_BOTTOM - 0.08)
    r.gate_link(gc + 0.51, NAND_PAD, NAND_P_BOTTOM - 0.08)
    r.box(GATPOLY, gc - 0.065, NAND_PAD - 0.15, x + PHASE_PAD_X, NAND_PAD + 0.15)
    for g in (gh, gl):
        r.poly_contact(g, NAND_PAD)
    r.poly_contact(x + PHASE_PAD_X, NAND_PAD)

    # wl_b: stack top up to the PH pull-up's drain, the other two drains over Metal2
    wl_b = x + C_X + 0.66
    r.strip(wl_b, n_top - 0.1, NAND_P_BOTTOM + 0.1)
    r.box(METAL1, x + H_X + 0.58, 2.42, x + L_X + 0.23, 2.58)
    r.via1(x + L_X + 0.15, 2.50)
    r.via1(wl_b, 2.50)
    r.box(METAL2, x + L_X + 0.15, 2.40, wl_b, 2.60)

    # row inverter: 6 um P in six 1 um fingers, N drain under the second P finger
    p6 = dev("pmos", "6u", "0.3u", 6)
    n15 = dev("nmos", "1.5u", "0.13u", 2)
    xi = x + INV_X
    r.device(p6, xi, INV_P_BOTTOM)
    r.device(n15, xi + 0.17, N_BOTTOM)
    p_top = INV_P_BOTTOM + 1.0
    n_top_inv = N_BOTTOM + 0.75
    for k in (0, 2, 4, 6):
        r.strip(xi + 0.15 + 0.68 * k, p_top - 0.1, HEIGHT)
    for dx in (0.32, 1.34):
        r.strip(xi + dx, 0, N_BOTTOM + 0.1)

    # inverter gates: one poly bar across the fingers, contact at its left end
    r.box(GATPOLY, xi - 0.2, INV_PAD - 0.15, xi + 0.34 + 0.68 * 5 + 0.3, INV_PAD + 0.15)
    for k in range(6):
        r.box(GATPOLY, xi + 0.34 + 0.68 * k, INV_PAD, xi + 0.64 + 0.68 * k, INV_P_BOTTOM - 0.1)
    for dx in (0.34, 0.85):
        r.box(GATPOLY, xi + 0.17 + dx, n_top_inv + 0.1, xi + 0.30 + dx, INV_PAD)
    r.poly_contact(xi - 0.05, INV_PAD)
    r.box(METAL1, wl_b - 0.08, INV_PAD - 0.08, xi - 0.05, INV_PAD + 0.08)

    # output: N drain, P drains and the strap between them in the gap
    for k in (1, 3, 5):
        r.strip(xi + 0.15 + 0.68 * k, INV_PAD - 0.08, INV_P_BOTTOM + 0.1)
    r.strip(xi + 0.83, n_top_inv - 0.1, INV_PAD + 0.08)
    r.box(METAL1, xi + 0.685, TRACK_A - 0.105, xi + 0.975, INV_PAD + 0.08)
    r.box(METAL1, xi + 0.75, INV_PAD - 0.08, xi + 0.15 + 0.68 * 5 + 0.08, INV_PAD + 0.08)
    out_x = xi + 0.83 if wl_track < INV_PAD else xi + 0.15 + 0.68 * 3
    r.via1(out_x, wl_track, m2=(0.19, 0.19))
    r.pad(VIA2, out_x, wl_track, 0.095, 0.095)

    # phase: Metal4 line, Metal3 landing, Metal2 down to the bar's contact
    r.via3(x + PHASE_PAD_X, PHASE_TRACK, m3=(0.19, 0.19))   # 0.144 um2 Metal3 area
    r.via2(x + PHASE_PAD_X, PHASE_TRACK, m3=(0.19, 0.19))
    r.box(METAL2, x + PHASE_PAD_X - 0.1, NAND_PAD - 0.145, x + PHASE_PAD_X + 0.1,
          PHASE_TRACK + 0.145)
    r.via1(x + PHASE_PAD_X, NAND_PAD)

    # N-wells: above the tall stack, and down to the inverter's gap
    r.box(NWELL, x - 0.31, NAND_NWELL, x + C_X + 1.32 + 0.31, HEIGHT)
    r.box(NWELL, x + C_X + 0.81 + 0.31, INV_NWELL, xi + 4.38 + 0.31, HEIGHT)
    well_tie(r, x + 0.1, x + 1.7)

    # pSD joined over the PH pull-up and the inverter, up to the rail where the mirrored
    # row's meets it (pSD.b)
    r.box(PSD, x + C_X - 0.18, NAND_P_BOTTOM - 0.3, x + C_X + 1.5, HEIGHT)
    r.box(PSD, x + C_X + 1.5, INV_P_BOTTOM - 0.3, xi + 4.38 + 0.18, HEIGHT)
    return gh, gl, out_x


def draw_gate_row_well(r, x0, x1, bottom_rail):
    top = r.height + (0.39 if bottom_rail else 0)
    r.box(NWELL, x0, GATE_NWELL, x1, top)


def draw_predecoder(r, dev, x):
    """jerram_predec: NAND2 of inputs A (top of the stack) and B, and the line inverter.
    Returns the x of the A and B gate contacts and of the output."""
    n06 = dev("nmos", "0.6u", "0.13u")
    p10 = dev("pmos", "1.0u", "0.2u")
    xb = x + 1.09
    for dx in (x, xb):
        r.device(n06, dx, N_BOTTOM)
        r.device(p10, dx, GATE_P_BOTTOM)
        r.gate_link(dx + 0.405, N_BOTTOM + 0.7, GATE_P_BOTTOM - 0.1)
    pad_a, pad_b = x + 0.60, xb + 0.405
    r.box(GATPOLY, x + 0.40, GATE_PAD - 0.15, pad_a + 0.15, GATE_PAD + 0.15)
    r.poly_contact(pad_a, GATE_PAD, m1=(0.18, 0.125))
    r.poly_contact(pad_b, GATE_PAD, m1=(0.18, 0.125))

    # stack y_b | A | m | B | VSS, pull-ups to VDD
    r.strip(x + 0.15, N_BOTTOM + 0.5, GATE_P_BOTTOM + 0.1)
    r.box(METAL1, x + 0.58, 0.62, xb + 0.23, 0.78)
    r.strip(xb + 0.66, 0, N_BOTTOM + 0.1)
    for dx in (x + 0.73, xb + 0.15):
        r.strip(dx, GATE_P_BOTTOM + 0.4, r.height)

    # inverter: 2 um P and 1.6 um N, each in two fingers, the drains in the middle
    xi = x + PREDEC_INV_X
    r.device(dev("pmos", "2u", "0.35u", 2), xi, GATE_P_BOTTOM)
    r.device(dev("nmos", "1.6u", "0.13u", 2), xi + 0.22, N_BOTTOM)
    for dx in (0.15, 1.61):
        r.strip(xi + dx, GATE_P_BOTTOM + 0.9, r.height)
    for dx in (0.37, 1.39):
        r.strip(xi + dx, 0, N_BOTTOM + 0.1)
    r.strip(xi + 0.88, N_BOTTOM + 0.7, GATE_P_BOTTOM + 0.1)
    r.box(GATPOLY, xi - 0.03, GATE_PAD - 0.15, xi + 1.42, GATE_PAD + 0.15)
    for dx in (0.34, 1.07):
        r.box(GATPOLY, xi + dx, GATE_PAD, xi + dx + 0.35, GATE_P_BOTTOM - 0.1)
    for dx in (0.56, 1.07):
        r.box(GATPOLY, xi + dx, N_BOTTOM + 0.9, xi + dx + 0.13, GATE_PAD)
    r.poly_contact(xi + 0.12, GATE_PAD, m1=(0.18, 0.125))

    # y_b over Metal2 from both pull-up drains to the inverter's gate
    r.via1(x + 0.15, 2.15)
    r.via1(xb + 0.73, 2.15)
    r.box(METAL2, x + 0.15, 2.05, xi + 0.22, 2.25)
    r.box(METAL2, xi + 0.02, GATE_PAD, xi + 0.22, 2.25)
    r.via1(xi + 0.12, GATE_PAD)

    r.stack(xi + 0.88, PREDEC_OUT, top=METAL4)
    well_tie(r, x + 0.1, x + 1.8)
    return pad_a, pad_b, xi + 0.88


def draw_address_inverter(r, dev, x):
    """Complement of one address bit. Returns the x of the input and output lines."""
    r.device(dev("nmos", "0.3u", "0.13u"), x, N_BOTTOM)
    r.device(dev("pmos", "0.6u", "0.2u"), x, GATE_P_BOTTOM)
    r.gate_link(x + 0.405, N_BOTTOM + 0.4, GATE_P_BOTTOM - 0.1)
    r.box(GATPOLY, x + 0.08, ADDRESS_PAD - 0.15, x + 0.47, ADDRESS_PAD + 0.15)
    r.poly_contact(x + 0.23, ADDRESS_PAD, m1=(0.16, 0.15))
    r.strip(x + 0.15, 0, N_BOTTOM + 0.1)
    r.strip(x + 0.15, GATE_P_BOTTOM + 0.5, r.height)
    r.box(METAL1, x + 0.58, N_BOTTOM + 0.1, x + 0.81, GATE_P_BOTTOM + 0.1)
    r.stack(x + 0.23, ADDRESS_PAD, top=METAL4)
    r.stack(x + 0.73, ADDRESS_OUT, top=METAL4)
    well_tie(r, x + 0.0, x + 0.88)
    return x + 0.23, x + 0.73


def label(c, layer, x, y, text):
    pin = c.layout.layer(*LABEL[layer])
    c.cell.shapes(pin).insert(db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    c.cell.shapes(pin).insert(db.DText(text, x, y))


def vertical(c, x, y0, y1):
    c.box(METAL4, x - 0.1, y0, x + 0.1, y1)


def draw_rowdec(layout):
    top = layout.create_cell("jerram_rowdec")
    c = Canvas(layout, top)
    dev = Devices(layout)
    top_y = ROWS * HEIGHT

    # rows below the drivers: pre_lo, pre_hi (sharing a VDD rail), address inverters
    lo_row = Row(c, 0, -1, GATE_HEIGHT)
    hi_row = Row(c, -2 * GATE_HEIGHT, 1, GATE_HEIGHT)
    address_row = Row(c, -2 * GATE_HEIGHT, -1, GATE_HEIGHT)
    bottom = -3 * GATE_HEIGHT - RAIL / 2

    # rails, substrate ties and supply straps
    left = VSS_STRAP[0]
    gaps = [(x + TIE_GAP[0], x + TIE_GAP[1]) for x in (WWL_X, RWL_X)]
    rails = [(k * HEIGHT, k % 2 == 0, k >= 0) for k in range(ROWS + 1)]
    rails += [(-GATE_HEIGHT * k, k % 2 == 0, False) for k in (1, 2, 3)]
    for y, vss, at_array in rails:
        end = RAIL_END_VSS if vss and at_array else RAIL_END
        c.box(METAL1, left, y - RAIL / 2, end, y + RAIL / 2)
        strap = VSS_STRAP if vss else VDD_STRAP
        c.via1((strap[0] + strap[1]) / 2, y)
        if vss:
            substrate_tie(c, y, left + 0.1, RAIL_END - 0.1, gaps if at_array else ())
    for name, strap in [("VSS", VSS_STRAP), ("VDD", VDD_STRAP)]:
        c.box(METAL2, strap[0], bottom, strap[1], top_y + RAIL / 2)
        c.label(METAL2, (strap[0] + strap[1]) / 2, top_y / 2, name)

    # predecoders: pre_lo from A1:A0 in the row below the drivers, pre_hi from A3:A2 below it
    groups = [("lo", lo_row, PRE_LO_X, ("A0", "A0_b", "A1", "A1_b"), (1, 0)),
              ("hi", hi_row, PRE_HI_X, ("A2", "A2_b", "A3", "A3_b"), (3, 2))]
    pre_x = {}
    taps = {}
    well = (min(PRE_LO_X, PRE_HI_X) - 0.31,
            max(PRE_LO_X, PRE_HI_X) + PREDEC_PITCH * 3 + PREDEC_INV_X + 1.76 + 0.31)
    for name, r, x0, tracks, (bit_a, bit_b) in groups:
        track_y = dict(zip(tracks, INPUT_TRACKS))
        span = []
        for j in range(4):
            x = x0 + PREDEC_PITCH * j
            pad_a, pad_b, out = draw_predecoder(r, dev, x)
            # input A is the higher bit, B the lower; bit set in j selects the true line
            a = f"A{bit_a}" if j & 2 else f"A{bit_a}_b"
            b = f"A{bit_b}" if j & 1 else f"A{bit_b}_b"
            r.drop(pad_a, track_y[a], GATE_PAD)
            r.drop(pad_b, track_y[b], GATE_PAD)
            span += [pad_a, pad_b]
            pre_x[f"{name}{j}"] = (out, r.y(PREDEC_OUT))
            if j:
                # pSD joined from the last inverter's P to this NAND2's (pSD.b)
                r.box(PSD, x - PREDEC_PITCH + PREDEC_INV_X + 1.76, GATE_P_BOTTOM - 0.3,
                      x, GATE_P_BOTTOM + 1.3)
        draw_gate_row_well(r, *well, False)
        taps[name] = (r, track_y, min(span), max(span))

    # address inverters, bottom row
    r = address_row
    address = {}
    for bit, x in enumerate(ADDRESS_X):
        a, a_b = draw_address_inverter(r, dev, x)
        group = "hi" if bit >= 2 else "lo"
        address[f"A{bit}"] = (a, bottom, group)
        address[f"A{bit}_b"] = (a_b, r.y(ADDRESS_OUT), group)
        if bit and x - ADDRESS_X[bit - 1] < 1.6:
            r.box(PSD, ADDRESS_X[bit - 1] + 0.88, GATE_P_BOTTOM - 0.3, x, GATE_P_BOTTOM + 0.9)
    draw_gate_row_well(r, ADDRESS_X[0] - 0.31, ADDRESS_X[-1] + 0.88 + 0.31, True)

    # address lines on Metal4 up to their tracks, tracks on Metal3 along the predecoders
    for signal, (x, y0, group) in address.items():
        r, track_y, x_lo, x_hi = taps[group]
        y = track_y[signal]
        vertical(c, x, y0, r.y(y))
        r.via3(x, y)
        r.box(METAL3, min(x, x_lo) - 0.145, y - 0.1, max(x, x_hi) + 0.145, y + 0.1)
        if signal[-1].isdigit():
            label(c, METAL4, x, bottom + 0.2, signal)

    # pre lines and phases up the decoder
    for out, y in pre_x.values():
        vertical(c, out, y, top_y)
    for name, x in [("WCLK", WWL_X + PHASE_PAD_X), ("RCLK", RWL_X + PHASE_PAD_X)]:
        vertical(c, x, bottom, top_y)
        label(c, METAL4, x, bottom + 0.2, name)

    # rows: WWL driver, then RWL driver; each wordline leaves on Metal3 at its array track
    for row in range(ROWS):
        r = Row.array(c, row)
        wwl = draw_driver(r, dev, WWL_X, TRACK_A)
        rwl = draw_driver(r, dev, RWL_X, TRACK_C)
        r.box(PSD, WWL_X + INV_X + 4.38, NAND_P_BOTTOM - 0.3, RWL_X, HEIGHT)
        lo_x = pre_x[f"lo{row % 4}"][0]
        hi_x = pre_x[f"hi{row // 4}"][0]
        for line, y, gates in [(lo_x, STUB_LO, (wwl[1], rwl[1])),
                               (hi_x, STUB_HI, (wwl[0], rwl[0]))]:
            r.via3(line, y)
            r.box(METAL3, min(line, gates[0]) - 0.145, y - 0.1, max(line, gates[1]) + 0.145,
                  y + 0.1)
            for g in gates:
                r.drop(g, y, NAND_PAD)
        for name, (_, _, out), y in [("WWL", wwl, TRACK_A), ("RWL", rwl, TRACK_C)]:
            r.box(METAL3, out - 0.145, y - 0.1, DROP_X + 0.145, y + 0.1)
            r.via2(DROP_X, y)
            r.box(METAL2, DROP_X - 0.25, y - 0.11, 0, y + 0.11)   # 0.144 um2 Metal2 area
            c.label(METAL2, -0.15, r.y(y), f"{name}{row}")
    return top


def check_lines(top, layout):
    """Metal4 lines run the whole way in parallel: keep them apart."""
    index = layout.layer(*METAL4)
    region = db.Region(top.begin_shapes_rec(index)).merged()
    violations = region.space_check(int(0.21 / layout.dbu))
    if violations.count():
        raise RuntimeError(f"Metal4 lines closer than 0.21 um: {violations.count()}")


def main(argv):
    target = argv[1] if len(argv) > 1 else "build/layout/jerram_rowdec.gds"
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = draw_rowdec(layout)
    check_lines(top, layout)
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)
    box = top.dbbox()
    print(f"{target}: {top.name} {box.width():.2f} x {box.height():.2f} um "
          f"(x {box.left:.2f} to {box.right:.2f}, y {box.bottom:.2f} to {box.top:.2f})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
