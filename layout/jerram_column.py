"""Draws jerram_column, one data column's periphery on the array's 6.9 um pitch.

Devices are named after their instances in cells/jerram_pre.sp, jerram_wdrv.sp and
jerram_sense.sp (sns_n is the four-high sense stack).

Run from the project root: python3 layout/jerram_column.py build/layout/jerram_column.gds
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from jerram_array import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD,  # noqa: E402
                          VIA1, VIA2, WIDTH, Canvas, bitline_x, db)

# The column's top edge is y = 0, where it meets the array's bottom rail, and it grows
# down. Above y = -0.5 only the bitlines and the shared VSS rail are drawn.
BITLINE = bitline_x()
RAIL = 0.30
VDD_TOP = -4.8             # precharge row and sense row share this rail
VSS_MIDDLE = -8.8
VDD_BOTTOM = -14.6
VSS_BOTTOM = -20.2

# vertical Metal3 tracks below the bitlines
D_TRACK = 3.2
VSS_TRACK = 5.3
VSS_TRACK_TOP = 4.78       # clear of RBL down to the sense row
VDD_TRACK = 6.7

# Metal3 jumpers from the latch row to the output row
SAE_JUMPER = 2.40
SAE_L_JUMPER = 1.865
Q_JUMPER = 3.8

# horizontal Metal2 lines across the column
WE_Y = -2.85
PRE_B_Y = -3.35
SAE_Y = -10.75


def snap(x):
    """Nearest point of the 5 nm drawing grid."""
    return round(x / 0.005) * 0.005


class Device:
    """One PCell placed with its active's lower-left corner at (x, y)."""

    def __init__(self, c, kind, w, l, x, y, ng=1):
        layout = c.layout
        cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
        c.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        strips = [s.dbbox().moved(x, y) for s in cell.shapes(layout.layer(*METAL1)).each()]
        self.contacts = sorted({round(s.center().x, 3) for s in strips})
        self.gates = sorted({(round(x + s.dbbox().left, 3), round(x + s.dbbox().right, 3),
                              round(y + s.dbbox().bottom, 3), round(y + s.dbbox().top, 3))
                             for s in cell.shapes(layout.layer(*GATPOLY)).each()})
        self.bottom = strips[0].bottom      # contact strips, Metal1
        self.top = strips[0].top
        self.middle = (self.bottom + self.top) / 2

    def c(self, k):
        return self.contacts[k]

    def g(self, k):
        x0, x1, _, _ = self.gates[k]
        return (x0 + x1) / 2


class Column(Canvas):

    def m1v(self, x, y0, y1):
        self.box(METAL1, x - 0.08, y0, x + 0.08, y1)

    def m1h(self, y, x0, x1, half=0.08):
        self.box(METAL1, min(x0, x1) - 0.08, y - half, max(x0, x1) + 0.08, y + half)

    def m2h(self, y, x0, x1):
        self.box(METAL2, min(x0, x1) - 0.145, y - 0.1, max(x0, x1) + 0.145, y + 0.1)

    def m2v(self, x, y0, y1):
        self.box(METAL2, x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)

    def m3v(self, x, y0, y1):
        self.box(METAL3, x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)

    def v1(self, x, y):
        """Via1 onto a Metal2 line drawn separately."""
        self.via1(x, y, m2_pad=False)

    def v2(self, x, y):
        self.square(VIA2, x, y, 0.095)
        self.box(METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        self.box(METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def strip_via(self, x, y):
        """Via1 on a contact strip, with the strip widened to the Metal1 area rule."""
        self.via1(x, y, m2_pad=False)
        self.box(METAL1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)

    def stack(self, x, y):
        """Metal1 to Metal3 on one spot."""
        self.via1(x, y)
        self.box(METAL1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.v2(x, y)

    def gate_pad(self, device, k, y, offset=0.0):
        """Poly from gate k to a contact at y, shifted sideways by offset."""
        x0, x1, y0, y1 = device.gates[k]
        if y < y0:
            self.box(GATPOLY, x0, y, x1, y0 + 0.01)
        else:
            self.box(GATPOLY, x0, y1 - 0.01, x1, y)
        x = (x0 + x1) / 2 + offset
        self.poly_contact(x, y)
        self.box(METAL1, x - 0.15, y - 0.155, x + 0.15, y + 0.155)
        return x

    def poly_join(self, upper, lower, k_upper=0, k_lower=0):
        """One gate line from a device above to the aligned gate of one below."""
        ux0, ux1, uy0, _ = upper.gates[k_upper]
        lx0, lx1, _, ly1 = lower.gates[k_lower]
        self.box(GATPOLY, max(ux0, lx0), ly1 - 0.01, min(ux1, lx1), uy0 + 0.01)

    def internal(self, x, y):
        """Metal1 area on a contact that only joins two series devices."""
        self.box(METAL1, x - 0.155, y - 0.15, x + 0.155, y + 0.15)

    def rail(self, y, tie):
        self.box(METAL1, 0, y - RAIL / 2, WIDTH, y + RAIL / 2)
        if tie is None:
            return
        self.box(ACTIV, 0.3, y - 0.15, WIDTH - 0.3, y + 0.15)
        if tie == "substrate":
            self.box(PSD, 0.27, y - 0.18, WIDTH - 0.27, y + 0.18)
        x = 0.45
        while x < WIDTH - 0.45:
            self.square(CONT, x, y, 0.08)
            x += 0.5

    def p_implant(self, y0, y1):
        """P+ implant over a band of PMOS, one shape so that the devices' own merge."""
        self.box(PSD, 0.27, y0 - 0.3, WIDTH - 0.27, y1 + 0.3)


def draw_column(layout):
    top = layout.create_cell("jerram_column")
    c = Column(layout, top)

    # rails and ties
    c.rail(0.0, None)
    c.rail(VDD_TOP, "well")
    c.rail(VSS_MIDDLE, "substrate")
    c.rail(VDD_BOTTOM, "well")
    c.rail(VSS_BOTTOM, "substrate")

    # One N-well over the P rows either side of each VDD rail, full width so that the
    # columns' wells merge.
    c.box(NWELL, 0, -6.85, WIDTH, -3.45)
    c.box(NWELL, 0, -17.45, WIDTH, -12.35)

    # The write driver sits next to the array: its NMOS use the array's bottom rail, and
    # no N-well comes near the array's substrate tie. The precharge PMOS share the well
    # of the keeper and sense rows, so RBL still reaches the sense gates within 7 um.
    draw_precharge_row(c)
    so_b_x = draw_sense_row(c)
    draw_latch_row(c, so_b_x)
    draw_output_row(c)

    # supply tracks
    c.box(METAL1, VSS_TRACK - 0.08, -0.9, VSS_TRACK + 0.08, 0)
    c.via1(VSS_TRACK, -0.7, m2_pad=False)
    c.box(METAL1, VSS_TRACK - 0.145, -0.86, VSS_TRACK + 0.145, -0.54)
    c.m2h(-0.7, VSS_TRACK_TOP, VSS_TRACK)
    c.v2(VSS_TRACK_TOP, -0.7)
    c.m3v(VSS_TRACK_TOP, -0.7, VSS_MIDDLE)
    for x in [VSS_TRACK_TOP, VSS_TRACK]:
        c.via1(x, VSS_MIDDLE, m2_pad=False)
        c.v2(x, VSS_MIDDLE)
    c.box(METAL1, VSS_TRACK_TOP - 0.145, VSS_MIDDLE - 0.105, VSS_TRACK + 0.145, VSS_MIDDLE + 0.105)
    c.box(METAL2, VSS_TRACK_TOP - 0.2, VSS_MIDDLE - 0.18, VSS_TRACK + 0.2, VSS_MIDDLE + 0.18)
    c.stack(VSS_TRACK, VSS_BOTTOM)
    c.m3v(VSS_TRACK, VSS_MIDDLE, VSS_BOTTOM)
    for y in [VDD_TOP, VDD_BOTTOM]:
        c.stack(VDD_TRACK, y)
    c.m3v(VDD_TRACK, VDD_TOP, VDD_BOTTOM)

    # lines across the column and ports
    for name, y in [("PRE_B", PRE_B_Y), ("WE", WE_Y), ("SAE", SAE_Y)]:
        c.box(METAL2, 0, y - 0.1, WIDTH, y + 0.1)
        c.label(METAL2, 0.2, y, name)
    c.label(METAL1, 0.2, 0.0, "VSS")
    c.label(METAL1, 0.2, VDD_TOP, "VDD")
    for name in ["WBL", "WBLB", "RBL"]:
        c.label(METAL3, BITLINE[name], -0.1, name)
    return top


def draw_precharge_row(c):
    """Write driver below the array's rail, precharge above the shared VDD rail."""
    wbl, wblb, rbl = BITLINE["WBL"], BITLINE["WBLB"], BITLINE["RBL"]

    # write driver: WBL and WBLB pull-downs on a shared WE foot
    wd_bl = Device(c, "nmos", "1.0u", "0.13u", wbl - 0.15, -1.9)
    wd_blb = Device(c, "nmos", "1.0u", "0.13u", wblb - 0.66, -1.9)
    we = Device(c, "nmos", "1.0u", "0.13u", 4.64, -1.9)
    dinv_n = Device(c, "nmos", "0.15u", "0.13u", 5.7, -1.9)

    # precharge and the data inverter's P
    pre_wbl = Device(c, "pmos", "0.3u", "0.13u", wbl - 0.15, -4.1)
    pre_wblb = Device(c, "pmos", "0.3u", "0.13u", wblb - 0.66, -4.1)
    pre_rbl = Device(c, "pmos", "0.3u", "0.13u", rbl - 0.66, -4.1)
    dinv_p = Device(c, "pmos", "0.15u", "0.2u", 2.13, -4.1)
    c.p_implant(-4.1, -3.8)

    # wfoot along the top, sources to the array's rail
    foot_y = -0.6
    for x in [wd_bl.c(1), wd_blb.c(0), we.c(0)]:
        c.m1v(x, wd_bl.middle, foot_y + 0.08)
    c.m1h(foot_y, wd_bl.c(1), we.c(0))
    c.m1v(we.c(1), wd_bl.middle, 0)
    c.m1v(dinv_n.c(1), dinv_n.middle, 0)

    # bitlines: one via stack on each drain
    for x in [wbl, wblb]:
        c.stack(x, -1.2)
        c.box(METAL2, x - 0.2, -1.38, x + 0.2, -1.02)
        c.stack(x, pre_wbl.middle)
        c.box(METAL2, x - 0.2, pre_wbl.middle - 0.18, x + 0.2, pre_wbl.middle + 0.18)
        c.m3v(x, pre_wbl.middle, -0.145)
    c.stack(rbl, pre_rbl.middle)
    c.box(METAL2, rbl - 0.2, pre_rbl.middle - 0.18, rbl + 0.2, pre_rbl.middle + 0.18)

    # d_b: inverter drains to the WBL pull-down's gate
    d_b_y = -1.75
    gate_y = -2.35
    c.strip_via(dinv_n.c(0), d_b_y)
    c.m1v(dinv_p.c(1), dinv_p.middle, d_b_y)
    c.strip_via(dinv_p.c(1), d_b_y)
    c.m2h(d_b_y, wd_bl.g(0), dinv_n.c(0))
    x = c.gate_pad(wd_bl, 0, gate_y)
    c.m2v(x, d_b_y, gate_y)
    c.v1(x, gate_y)

    # D: both data gates, the inverter, and the track down to the pin
    xs = [c.gate_pad(wd_blb, 0, gate_y), c.gate_pad(dinv_n, 0, gate_y),
          c.gate_pad(dinv_p, 0, gate_y, -0.17)]
    for x in xs:
        c.v1(x, gate_y)
    c.m2h(gate_y, min(xs), max(xs))
    c.v2(D_TRACK, gate_y)
    c.m3v(D_TRACK, gate_y, VSS_BOTTOM - 0.005)
    c.label(METAL3, D_TRACK, VSS_BOTTOM, "D")

    # WE
    x = c.gate_pad(we, 0, gate_y)
    c.m1v(x, WE_Y, gate_y)
    c.strip_via(x, WE_Y)

    # PRE_B
    for device in [pre_wbl, pre_wblb, pre_rbl]:
        c.v1(c.gate_pad(device, 0, PRE_B_Y), PRE_B_Y)

    # sources to the VDD rail
    for device, k in [(pre_wbl, 1), (pre_wblb, 0), (pre_rbl, 0), (dinv_p, 0)]:
        c.m1v(device.c(k), VDD_TOP, device.middle)


def draw_sense_row(c):
    """Keeper, sense inverter and the SO buffer, below the shared VDD rail."""
    rbl = BITLINE["RBL"]

    sob_p = Device(c, "pmos", "0.3u", "0.13u", 0.35, -5.8)
    keep = Device(c, "pmos", "0.15u", "0.13u", 1.37, -5.8)
    keep_r = Device(c, "pmos", "0.15u", "2.0u", 2.45, -5.8)
    sns_p = Device(c, "pmos", "1.0u", "0.3u", 5.4, -6.5)
    c.p_implant(-6.5, -5.5)
    sob_n = Device(c, "nmos", "0.15u", "0.13u", 0.32, -8.2)
    sns_n = Device(c, "nmos", "0.6u", "0.13u", 3.745, -8.2, ng=4)

    # sources
    for device, k in [(sob_p, 1), (keep, 0), (sns_p, 1)]:
        c.m1v(device.c(k), device.middle, VDD_TOP)
    for device, k in [(sob_n, 1), (sns_n, 4)]:
        c.m1v(device.c(k), device.middle, VSS_MIDDLE)

    # keeper: switch to limiter, limiter gate to VSS
    c.m1h(keep.middle, keep.c(1), keep_r.c(0))
    c.box(GATPOLY, 3.15, -6.5, 3.45, keep_r.gates[0][2] + 0.01)
    c.poly_contact(3.3, -6.35)
    c.m1v(3.3, VSS_MIDDLE, -6.35)
    c.box(METAL1, 3.15, -6.43, 3.45, -6.27)

    # RBL: limiter end and the sense gates
    c.strip_via(keep_r.c(1), keep_r.middle)
    c.m2h(keep_r.middle, keep_r.c(1), rbl)
    c.v2(rbl, keep_r.middle)
    bar_y = -6.85
    c.box(GATPOLY, sns_n.gates[0][0], bar_y - 0.15, sns_p.gates[0][1], bar_y + 0.15)
    c.box(GATPOLY, sns_p.gates[0][0], bar_y, sns_p.gates[0][1], sns_p.gates[0][2] + 0.01)
    for k in range(4):
        x0, x1, _, y1 = sns_n.gates[k]
        c.box(GATPOLY, x0, y1 - 0.01, x1, bar_y)
    c.poly_contact(4.47, bar_y)
    c.box(METAL1, 4.32, bar_y - 0.15, 4.62, bar_y + 0.15)
    c.v1(4.47, bar_y)
    c.m2h(bar_y, 4.47, rbl)
    c.v2(rbl, bar_y)
    c.m3v(rbl, bar_y, -0.145)
    for k in range(1, 4):
        c.internal(sns_n.c(k), sns_n.middle)

    # SO: sense drains, keeper switch and SO buffer gates
    so_y = -7.45
    c.m1v(sns_p.c(0), so_y, sns_p.middle)
    c.m1v(sns_n.c(0), so_y, sns_n.middle)
    c.m1h(so_y, sns_n.c(0), sns_p.c(0))
    c.poly_join(sob_p, sob_n)
    xs = [c.gate_pad(keep, 0, so_y), c.gate_pad(sob_p, 0, so_y, 0.17)]
    for x in xs + [sns_n.c(0)]:
        c.v1(x, so_y)
    c.m2h(so_y, min(xs), sns_n.c(0))
    c.label(METAL1, sns_n.c(0), so_y, "SO")

    # so_b: buffer drains, then down to the latch row on Metal2
    x = snap((sob_p.c(0) + sob_n.c(0)) / 2)
    c.box(METAL1, x - 0.08, sob_n.middle, x + 0.08, sob_p.middle)
    c.strip_via(x, sob_n.middle)
    c.box(METAL2, x - 0.1, -9.0, x + 0.1, sob_n.middle + 0.145)
    return x


def draw_latch_row(c, so_b_x):
    """SO buffer's second stage, the latch's clocked input and the local SAE complement."""
    n_y = -9.7
    p_y = -13.9
    sobb_n = Device(c, "nmos", "0.3u", "0.13u", 0.495, n_y)
    li_d_n = Device(c, "nmos", "0.3u", "0.13u", 1.75, n_y)
    li_c_n = Device(c, "nmos", "0.3u", "0.13u", 2.85, n_y)
    sael_n = Device(c, "nmos", "0.15u", "0.13u", 4.55, n_y)
    sobb_p = Device(c, "pmos", "0.45u", "0.3u", 0.41, p_y)
    li_d_p = Device(c, "pmos", "1.2u", "0.2u", 1.715, p_y)
    li_c_p = Device(c, "pmos", "1.2u", "0.2u", 3.4, p_y)
    sael_p = Device(c, "pmos", "0.15u", "0.13u", 4.55, p_y)
    c.p_implant(p_y, p_y + 1.2)
    for upper, lower in [(sobb_n, sobb_p), (li_d_n, li_d_p), (sael_n, sael_p)]:
        c.poly_join(upper, lower)

    # sources
    for device, k in [(sobb_n, 0), (li_d_n, 0), (sael_n, 1)]:
        c.m1v(device.c(k), device.middle, VSS_MIDDLE)
    for device, k in [(sobb_p, 0), (li_d_p, 0), (sael_p, 1)]:
        c.m1v(device.c(k), device.middle, VDD_BOTTOM)

    # so_b from the sense row
    so_b_y = -10.25
    x = c.gate_pad(sobb_n, 0, so_b_y, -0.17)
    c.v1(x, so_b_y)
    c.box(METAL2, so_b_x - 0.1, so_b_y - 0.1, so_b_x + 0.1, -8.95)
    c.box(METAL2, so_b_x - 0.1, so_b_y - 0.1, x + 0.145, so_b_y + 0.1)

    # so_bb to the latch input
    so_bb_y = -11.25
    x = snap((sobb_n.c(1) + sobb_p.c(1)) / 2)
    c.box(METAL1, x - 0.08, sobb_p.middle, x + 0.08, sobb_n.middle)
    c.m1h(so_bb_y, x, c.gate_pad(li_d_n, 0, so_bb_y))

    # series nodes of the clocked input
    c.m1h(li_d_n.middle, li_d_n.c(1), li_c_n.c(0))
    c.m1h(li_d_p.middle, li_d_p.c(1), li_c_p.c(0))

    # SAE: N enable of the latch input and the SAE inverter
    for device, offset in [(li_c_n, -0.17), (sael_n, 0.17)]:
        c.v1(c.gate_pad(device, 0, SAE_Y, offset), SAE_Y)
    c.v2(SAE_JUMPER, SAE_Y)
    c.m3v(SAE_JUMPER, SAE_Y, -16.1)

    # sae_l: inverter drains, P enable of the latch input, down to the feedback
    sae_l_y = -11.75
    x = sael_n.c(0)
    c.m1v(x, sael_p.middle, sael_n.middle)
    c.m1h(sae_l_y, c.gate_pad(li_c_p, 0, sae_l_y, 0.17), x)
    c.v1(x, sae_l_y)
    c.m2h(sae_l_y, SAE_L_JUMPER, x)
    c.v2(SAE_L_JUMPER, sae_l_y)
    c.m3v(SAE_L_JUMPER, sae_l_y, -18.3)

    # q: latch input drains, down to the feedback and the q inverter
    q_y = -12.25
    c.m1v(li_c_n.c(1), q_y, li_c_n.middle)
    c.m1h(q_y, li_c_n.c(1), li_c_p.c(1), half=0.105)
    c.m1v(li_c_p.c(1), q_y, li_c_p.middle)
    c.via1(Q_JUMPER, q_y, m2_pad=False)
    c.v2(Q_JUMPER, q_y)
    c.box(METAL2, Q_JUMPER - 0.2, q_y - 0.18, Q_JUMPER + 0.2, q_y + 0.18)
    c.m3v(Q_JUMPER, q_y, -16.6)


def draw_output_row(c):
    """Latch feedback, q inverter and the DOUT buffer above the bottom rail."""
    p_top = -15.3
    n_y = -19.6
    fb_d_p = Device(c, "pmos", "0.15u", "0.2u", 0.43, p_top - 0.3)
    fb_c_p = Device(c, "pmos", "0.15u", "0.2u", 2.1, p_top - 0.3)
    qb_p = Device(c, "pmos", "0.6u", "0.15u", 3.785, p_top - 0.6)
    out_p = Device(c, "pmos", "1.8u", "0.2u", 5.06, p_top - 1.8)
    c.p_implant(p_top - 1.8, p_top)
    fb_d_n = Device(c, "nmos", "0.15u", "0.13u", 0.465, n_y)
    fb_c_n = Device(c, "nmos", "0.15u", "0.13u", 1.6, n_y)
    qb_n = Device(c, "nmos", "0.45u", "0.13u", 3.795, n_y)
    out_n = Device(c, "nmos", "0.75u", "0.13u", 5.095, n_y)
    for upper, lower in [(fb_d_p, fb_d_n), (qb_p, qb_n), (out_p, out_n)]:
        c.poly_join(upper, lower)

    # sources
    for device, k in [(fb_d_p, 0), (qb_p, 1), (out_p, 0)]:
        c.m1v(device.c(k), device.middle, VDD_BOTTOM)
    for device, k in [(fb_d_n, 0), (qb_n, 1), (out_n, 0)]:
        c.m1v(device.c(k), device.middle, VSS_BOTTOM)

    # series nodes of the feedback
    c.m1h(fb_d_n.middle, fb_d_n.c(1), fb_c_n.c(0))
    c.m1h(fb_d_p.middle, fb_d_p.c(1), fb_c_p.c(0))

    # SAE and sae_l to the feedback enables
    sae_y = -16.1
    x = c.gate_pad(fb_c_p, 0, sae_y, -0.17)
    c.via1(x, sae_y)
    c.v2(SAE_JUMPER, sae_y)
    sae_l_y = -18.3
    x = c.gate_pad(fb_c_n, 0, sae_l_y, -0.17)
    c.via1(x, sae_l_y)
    c.v2(SAE_L_JUMPER, sae_l_y)

    # q: feedback drains and the q inverter's gate
    q_y = -16.6
    c.m1v(fb_c_n.c(1), q_y, fb_c_n.middle)
    c.m1v(fb_c_p.c(1), q_y, fb_c_p.middle)
    c.m1h(q_y, fb_c_n.c(1), fb_c_p.c(1), half=0.105)
    x_q = snap((fb_c_n.c(1) + fb_c_p.c(1)) / 2)
    c.v1(x_q, q_y)
    x = c.gate_pad(qb_p, 0, q_y, 0.17)
    c.v1(x, q_y)
    c.m2h(q_y, x_q, x)
    c.v2(Q_JUMPER, q_y)

    # qb: q inverter drains, feedback gate, DOUT buffer gate
    qb_y = -17.55
    x_qb = snap((qb_n.c(0) + qb_p.c(0)) / 2)
    c.box(METAL1, x_qb - 0.08, qb_n.middle, x_qb + 0.08, qb_p.middle)
    c.v1(x_qb, qb_y)
    xs = [c.gate_pad(fb_d_p, 0, qb_y), c.gate_pad(out_p, 0, qb_y, -0.17)]
    for x in xs:
        c.v1(x, qb_y)
    c.m2h(qb_y, min(xs), max(xs))

    # DOUT down to the bottom edge
    x = snap((out_n.c(1) + out_p.c(1)) / 2)
    c.box(METAL1, x - 0.08, out_n.middle, x + 0.08, out_p.middle)
    dout_y = -18.3
    c.stack(x, dout_y)
    c.box(METAL2, x - 0.2, dout_y - 0.18, x + 0.2, dout_y + 0.18)
    c.m3v(x, dout_y, VSS_BOTTOM - 0.005)
    c.label(METAL3, x, VSS_BOTTOM, "DOUT")


def main(argv):
    target = argv[1] if len(argv) > 1 else "build/layout/jerram_column.gds"
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = draw_column(layout)
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)
    box = top.dbbox()
    print(f"{target}: {top.name} {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
