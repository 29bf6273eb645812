#!/usr/bin/env python3
# ==== dline.py: layout of the delay line, klayout.db shapes ====
# Every size comes from spice/dline_gen.py, so the drawing follows a re-centring of the line with no edit. The
# floorplan is in docs/notes/dline-layout.md ("bittap architecture", section "The drawn line", has the sketch).
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))
import dline_gen as gen  # noqa: E402  every size of the line comes from here

# ---- the kit's GDS layers (sky130A: layer, datatype) ----
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li.label": (67, 5), "met1.label": (68, 5), "met1.pin": (68, 16), "met2.label": (69, 5), "met2.pin": (69, 16),
    "met3.label": (70, 5), "met3.pin": (70, 16), "boundary": (235, 4),
}

GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


# ---- rule-driven constants (um); sky130 rule names in brackets ----
SD = 0.29        # diffusion beside a gate: licon 0.17 with 0.06 to the gate [licon.11 0.055] and to the edge [licon.5c]
CUT = 0.17       # licon and mcon
ENDCAP = 0.13    # poly past the diffusion [poly.8]
UNIT_SP = 0.27   # units' diffusions side by side [difftap.3]; the strip's width steps half-way between them
STRAP_SP = 0.55  # the gap where the strip is contacted: licon 0.17 and 0.19 to each diffusion [licon.14]
STRAP_EVERY = 8  # units between straps: 5.5 um of strip (about 0.45 kOhm, fed from both ends); each strap costs 60 aF
BANK_SLOT = 4    # units (VAR lines) over which one column of four bank drivers stands
# Tile
TILE_H = 4.8     # tile pitch at least: the inverter and the resistor band on the left (more if the units need it)
Y_NODE = 3.2     # node wire and resistor axis (straight line from the resistor's head into the array)
Y_INV = 0.65     # bottom of the inverter's diffusions (rail's p-tap to 0.165, n-select 0.125 round them)
FINGER_MAX = 1.2  # inverter finger width: the fingers' ends 0.4 um below the resistor's implant [rpm.3]
X_NFET = 0.60    # left edge of the inverter's nfet
X_RES = 1.0      # left end of the resistor's poly
Y_STRIP = 0.225  # the node wire's axis above the strip's lower edge (the strip is L(k) wide, its lower edge straight)
U_W = gen.U_W     # unit width: the diffusion across the strip
U_SD = 0.69      # unit's drain and source: its contact 0.46 from the gate, li pad and via stack away from the node
VIA_OUT = 0.20   # a unit's via stack this far out from its contact along a li strip. Tried on the tile (node wiring,
                 # fF): contact 0.16 from the gate and stack 0.45 out 8.48; 0.36/0.30 8.17; 0.46/0.20 8.06; 0.61/0.05
                 # 7.95. The longer drain and source add junction on the VAR lines, which the bank drivers hold.
ROW_DROP = 0.30  # the row's axis under the resistor's: room above for the sources' via stacks below the rail
# Bank rows
ROW_H = 4.6      # VSS rail to VDD rail of a bank row; rows alternate in y so neighbours share a rail


class Cell:
    """A klayout cell with rectangle helpers in um (database unit 1 nm; every edge on the 5 nm grid)."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        ln, dt = LAYERS[name]
        return self.layout.layer(ln, dt)

    def box(self, name, x1, y1, x2, y2):
        xs, ys = sorted((x1, x2)), sorted((y1, y2))
        b = db.Box(*(int(round(snap(v) * 1000)) for v in (xs[0], ys[0], xs[1], ys[1])))
        if b.width() > 0 and b.height() > 0:
            self.cell.shapes(self.layer(name)).insert(b)

    def sq(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y, w=0.14, h=0.14):
        """A port: its text on the metal's label purpose and a pin shape on the pin purpose."""
        self.box(f"{metal}.pin", x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        t = db.Text(text, db.Trans(int(round(snap(x) * 1000)), int(round(snap(y) * 1000))))
        self.cell.shapes(self.layer(f"{metal}.label")).insert(t)

    def insert(self, other, x=0.0, y=0.0):
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), db.Trans(int(round(x * 1000)), int(round(y * 1000)))))

    # -- contacts --
    def licon_mcon(self, x, y):
        """licon + li + mcon at (x, y) (li 0.08 past the cut in y [li.5])."""
        self.sq("licon", x, y, CUT / 2)
        self.box("li", x - CUT / 2, y - CUT / 2 - 0.08, x + CUT / 2, y + CUT / 2 + 0.08)
        self.sq("mcon", x, y, CUT / 2)

    def via1(self, x, y, m1=(0.29, 0.32), m2=(0.26, 0.32)):
        """via (0.15) with metal-1 and metal-2 pads [via.4a/5a, m2.4/5]."""
        self.sq("via", x, y, 0.075)
        self.box("met1", x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
        self.box("met2", x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2)

    def via2(self, x, y):
        """via2 (0.2) with metal-2 (0.04/0.085) and metal-3 (0.065/0.085) pads [via2.4/5, m3.4]."""
        self.sq("via2", x, y, 0.10)
        self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.box("met3", x - 0.17, y - 0.185, x + 0.17, y + 0.185)

    def poly_contact(self, x, y, px=(0.165, 0.165), py=(0.165, 0.165)):
        """licon on a poly pad (0.08 round the cut), n-poly-cut 0.1 round it [licon.6], li 0.08 past in y."""
        self.box("poly", x - px[0], y - py[0], x + px[1], y + py[1])
        self.sq("licon", x, y, CUT / 2)
        self.sq("npc", x, y, CUT / 2 + 0.10)
        self.box("li", x - CUT / 2, y - CUT / 2 - 0.08, x + CUT / 2, y + CUT / 2 + 0.08)

    # -- rails --
    def rail(self, x1, x2, y, ptap=True):
        """A metal-1 supply rail over a tap strip (p-tap under VSS, n-tap under VDD), contacts every 0.36 um."""
        self.box("tap", x1, y - 0.165, x2, y + 0.165)   # 0.235 from the dummies' gate contacts [licon.9]
        self.box("psdm" if ptap else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        self.box("li", x1, y - 0.165, x2, y + 0.165)
        self.box("met1", x1 - 0.05, y - 0.25, x2 + 0.05, y + 0.25)
        n = int((x2 - x1 - 0.24 - CUT) / 0.36) + 1             # 0.12 of tap past the end contacts [licon.7]
        x0 = snap(x1 + (x2 - x1 - (n - 1) * 0.36 - CUT) / 2 + CUT / 2)
        for i in range(n):
            xc = snap(x0 + i * 0.36)
            self.sq("licon", xc, y, CUT / 2)
            self.sq("mcon", xc, y, CUT / 2)


def licon_rows(y0, w):
    """Centres of the contacts down a diffusion of width w from y0 (pitch 0.34, at least 0.06 from its ends)."""
    n = int((w - 0.12 - CUT) / 0.34 + 1e-9) + 1
    start = snap(y0 + (w - (n * 0.34 - 0.17)) / 2)
    return [snap(start + CUT / 2 + i * 0.34) for i in range(n)]


def mos(c, x0, y0, w, l, nf):
    """nf gate fingers running in y over one diffusion [x0.., y0..y0+w]; returns the source/drain centres (x),
    the gates' left edges and the contact rows (y). Poly stops ENDCAP past the diffusion; callers extend it."""
    width = (nf + 1) * SD + nf * l
    c.box("diff", x0, y0, x0 + width, y0 + w)
    regions = [snap(x0 + i * (SD + l) + SD / 2) for i in range(nf + 1)]
    gates = [snap(x0 + SD + i * (SD + l)) for i in range(nf)]
    for g in gates:
        c.box("poly", g, y0 - ENDCAP, g + l, y0 + w + ENDCAP)
    rows = licon_rows(y0, w)
    for xc in regions:
        for yc in rows:
            c.sq("licon", xc, yc, CUT / 2)
    return regions, gates, rows


# ---------------------------------------------------------------------------------------------------------------
class Plan:
    """Every coordinate that two parts share, from the generator's sizes."""

    def __init__(self):
        self.yn = Y_NODE
        self.L = [gen.unit_length(k) for k in range(gen.N_UNITS)]
        assert gen.N_UNITS % STRAP_EVERY == 0 and STRAP_EVERY % BANK_SLOT == 0
        assert gen.U_W >= 0.42 and min(self.L) >= 0.45
        # inverter fingers
        self.nf_n = math.ceil(gen.W_N / FINGER_MAX - 1e-9)
        self.nf_p = math.ceil(gen.W_P / FINGER_MAX - 1e-9)
        self.wf_n = snap(gen.W_N / self.nf_n)
        self.wf_p = snap(gen.W_P / self.nf_p)
        self.x_ndiff1 = snap(X_NFET + (self.nf_n + 1) * SD + self.nf_n * 0.15)
        self.x_nwell0 = snap(self.x_ndiff1 + 0.34)              # n-well 0.34 from the nfet's diffusion [nwell.5]
        self.x_ntap = snap(self.x_nwell0 + 0.18)               # n-tap 0.18 inside the well
        self.x_pdiff0 = snap(self.x_ntap + 0.29 + 0.27)        # 0.27 from the tap [difftap.3]
        self.x_pdiff1 = snap(self.x_pdiff0 + (self.nf_p + 1) * SD + self.nf_p * 0.15)
        self.x_nwell1 = snap(self.x_pdiff1 + 0.18)
        self.x_in = snap(self.x_pdiff1 + 0.35)                 # input contact: licon 0.235 from the p diffusion [licon.9]
        self.y_top = snap(Y_INV + max(self.wf_n, self.wf_p))  # top of the inverter's diffusions
        # the gates' poly bar runs under the fingers, on the rail's side: the drains leave upwards without crossing
        # it (no Miller coupling from input to output over the bar), and the input sits low, near the tile below
        self.bar = (snap(Y_INV - ENDCAP - 0.15), snap(Y_INV - ENDCAP))
        self.y_in = 0.60                                       # input contact: pad on the bar's end, metal 0.19 off the rail
        self.y_d = snap(self.y_top + 0.30)                     # drains' metal-1 bar, clear of the fingers' ends
        self.x_vdd = snap(self.x_ntap + 0.145)                 # VDD spine over the n-tap
        self.x_vss = 0.30                                      # VSS spine
        # resistor along x: heads 2.08 um each (the kit's 2.0 um contact slot), body R_LEN
        self.r_len = snap(gen.R_LEN)
        self.xr0 = X_RES
        self.xr1 = snap(X_RES + 2 * 2.08 + self.r_len)
        # the next tile's input comes straight down onto this tile's resistor head (the node) where it can
        if self.xr1 - 2.135 + 0.145 <= self.x_in <= self.xr1 - 0.30 - 0.14 - 0.145:   # clear of the wire's jog
            self.x_hop = self.x_in
        else:
            self.x_hop = snap(self.xr1 + 0.30)

        # the row: left dummy, strap, units 0..3, strap, ..., units 36..39, strap, right dummy (x of diffusions)
        self.yw = snap(self.yn - ROW_DROP)                     # the row's node wire, a little under the resistor's axis
        self.yb = snap(self.yw - Y_STRIP)                      # the strip's lower edge
        self.y_hop = self.yn if self.x_hop == self.x_in else self.yw  # where it lands: the head, or the node wire
        # the tile's height: the sources' via stacks of the longest unit, metal spacing, then half the rail
        top = self.yb + max(self.L) + U_SD - 0.145 + VIA_OUT + 0.16 + 0.14 + 0.25
        self.H = max(TILE_H, math.ceil(top / 0.05 - 1e-9) * 0.05)
        x = snap(self.xr1 + 1.10)                              # dummy's gate pad 0.4 from the resistor's implant [rpm.3]
        self.dummies = [x]
        x_strip0 = snap(x + U_W + ENDCAP + 0.21)               # dummy's poly, then poly spacing [poly.2]
        self.straps = [snap(x_strip0 + 0.08 + CUT / 2)]
        x = snap(self.straps[0] + CUT / 2 + 0.19)
        self.ux = []
        for k in range(gen.N_UNITS):
            self.ux.append(x)
            if (k + 1) % STRAP_EVERY == 0:
                self.straps.append(snap(x + U_W + STRAP_SP / 2))
                x = snap(x + U_W + STRAP_SP)
            else:
                x = snap(x + U_W + UNIT_SP)
        x_strip1 = snap(self.straps[-1] + CUT / 2 + 0.08)
        self.strip = (x_strip0, x_strip1)
        self.dummies.append(snap(x_strip1 + 0.21 + ENDCAP))
        self.x_end = snap(self.dummies[1] + U_W + 0.44 + 0.30)  # the tile's right edge: tap pins
        self.width = self.x_end
        # VAR k_i lines: over unit k's column
        self.var_x = {k: snap(self.ux[k] + U_W / 2) for k in range(gen.N_UNITS)}
        # bank slots: four units each, from mid-strap to mid-strap
        edges = [self.straps[0]] + [snap((self.ux[k - 1] + U_W + self.ux[k]) / 2)
                                    for k in range(BANK_SLOT, gen.N_UNITS, BANK_SLOT)] + [self.straps[-1]]
        self.slots = list(zip(edges[:-1], edges[1:]))


# ---------------------------------------------------------------------------------------------------------------
def draw_tile(layout, P):
    """One loaded node: inverter, resistor, 40 units, dummies, its rail, its VAR crossings and its input jog."""
    c = Cell(layout, "dline_tile")
    H, yn = P.H, P.yn

    # rail along the bottom edge (the tile above draws the next one), VSS spine with a via on it
    c.rail(0.10, P.x_end - 0.10, 0.0, ptap=True)
    c.box("met2", P.x_vss - 0.07, 0.0, P.x_vss + 0.07, H)
    c.via1(P.x_vss, 0.0)

    # ---- inverter: nfet fingers, then the pfet's in an n-well with an n-tap; gates joined by a poly bar ----
    yb = Y_INV
    nreg, ngates, nrows = mos(c, X_NFET, yb, P.wf_n, 0.15, P.nf_n)
    preg, pgates, prows = mos(c, P.x_pdiff0, yb, P.wf_p, 0.15, P.nf_p)
    bar = P.bar
    assert P.yn - 0.635 - (P.y_top + ENDCAP) >= 0.40, "the fingers' ends to the resistor's implant [rpm.3]"
    c.box("poly", ngates[0], bar[0], P.x_in + 0.165, bar[1])
    c.poly_contact(P.x_in, P.y_in, py=(0.165, 0.165))             # input: poly pad on the bar's end
    c.sq("mcon", P.x_in, P.y_in, CUT / 2)
    c.via1(P.x_in, P.y_in, m1=(0.29, 0.35))
    c.box("nsdm", X_NFET - 0.125, yb - 0.125, P.x_ntap + 0.29 + 0.125, yb + P.wf_n + 0.125)
    c.box("nsdm", P.x_ntap - 0.125, yb - 0.125, P.x_ntap + 0.29 + 0.125, yb + P.wf_p + 0.125)
    c.box("psdm", P.x_ntap + 0.29 + 0.125, 0.0, P.x_pdiff1 + 0.125, yb + P.wf_p + 0.125)
    c.box("nwell", P.x_nwell0, yb - 0.18, P.x_nwell1, yb + P.wf_p + 0.18)
    c.box("tap", P.x_ntap, yb, P.x_ntap + 0.29, yb + P.wf_p)
    xt = P.x_vdd
    for yc in prows:
        c.sq("licon", xt, yc, CUT / 2)
    # li: nfet sources down into the rail's li; drains up to their metal-1 bar; pfet sources and the n-tap joined by a
    # metal-1 bar across the pfet (VDD) that the drains' li passes under
    yv = prows[len(prows) // 2]
    for i, xc in enumerate(nreg):
        if i % 2 == 0:
            c.box("li", xc - 0.085, 0.0, xc + 0.085, nrows[-1] + 0.165)
        else:
            c.box("li", xc - 0.085, nrows[0] - 0.165, xc + 0.085, P.y_d + 0.085)
            c.sq("mcon", xc, P.y_d, CUT / 2)
    for i, xc in enumerate(preg):
        if i % 2 == 0:
            c.box("li", xc - 0.085, prows[0] - 0.165, xc + 0.085, prows[-1] + 0.165)
            c.sq("mcon", xc, yv, CUT / 2)
        else:
            c.box("li", xc - 0.085, prows[0] - 0.165, xc + 0.085, P.y_d + 0.085)
            c.sq("mcon", xc, P.y_d, CUT / 2)
    c.box("li", xt - 0.085, prows[0] - 0.165, xt + 0.085, prows[-1] + 0.165)
    c.sq("mcon", xt, yv, CUT / 2)
    c.box("met1", xt - 0.145, yv - 0.145, preg[0::2][-1] + 0.145, yv + 0.145)
    c.via1(xt, yv, m1=(0.29, 0.35))
    c.box("met2", xt - 0.07, 0.0, xt + 0.07, H)                   # VDD spine
    # drains: metal-1 bar over the gate bar, up into the resistor's left head
    d_lo = min(nreg[1], preg[1]) - 0.145                             # drains: the odd regions
    d_hi = max(nreg[1::2][-1], preg[1::2][-1]) + 0.145
    c.box("met1", d_lo, P.y_d - 0.145, d_hi, P.y_d + 0.145)
    c.box("met1", P.xr0 + 0.04, P.y_d - 0.145, P.xr0 + 0.33, yn + 0.125)

    # ---- resistor: res_high_po, w R_W, body R_LEN, along x; the kit's head (2.0 um contact slot) at each end ----
    r_w = gen.R_W
    assert abs(r_w - 0.35) < 1e-9, "the head below is the kit's 0.35 um one"
    xr0, xr1 = P.xr0, P.xr1
    c.box("poly", xr0, yn - 0.175, xr1, yn + 0.175)
    c.box("polyres", xr0 + 2.08, yn - 0.175, xr1 - 2.08, yn + 0.175)
    c.box("rpm", xr0 - 0.20, yn - 0.635, xr1 + 0.20, yn + 0.635)
    c.box("psdm", xr0 - 0.11, yn - 0.285, xr1 + 0.11, yn + 0.285)
    c.box("npc", xr0 - 0.095, yn - 0.27, xr1 + 0.095, yn + 0.27)
    for a, sgn in ((xr0, 1), (xr1, -1)):
        c.box("licon", a + sgn * 0.08, yn - 0.095, a + sgn * 2.08, yn + 0.095)
        c.box("li", a, yn - 0.175, a + sgn * 2.16, yn + 0.175)
        c.box("met1", a + sgn * 0.03, yn - 0.125, a + sgn * 2.135, yn + 0.125)
        for i in range(6):
            o = 0.10 + 0.36 * i
            c.box("mcon", a + sgn * o, yn - 0.085, a + sgn * (o + 0.17), yn + 0.085)

    # ---- node wire and the input jog to the tile below ----
    yw = P.yw
    c.box("met1", xr1 - 0.30, yw - 0.07, P.x_end, yw + 0.07)          # minimum width; on the strip, which shields it
    c.box("met1", xr1 - 0.30, yw - 0.07, xr1 - 0.03, yn + 0.125)      # down from the resistor's head
    yh = P.y_in
    if P.x_hop != P.x_in:
        c.box("met2", P.x_in, yh - 0.07, P.x_hop + 0.07, yh + 0.07)
    c.box("met2", P.x_hop - 0.07, P.y_hop - H, P.x_hop + 0.07, yh + 0.07)
    c.via1(P.x_hop, P.y_hop - H, m1=(0.29, 0.35))

    # ---- units: their gates are one poly strip under the node wire; each unit's diffusion crosses it in y, ----
    # drain below and source above, both up to its VAR line on metal 2. The strip is L(k) wide over unit k (its lower
    # edge straight, the step half-way between diffusions), contacted to the node wire in every fourth gap.
    yb = P.yb
    x0, x1 = P.strip
    c.box("poly", x0, yb, x1, yb + 0.45)                           # strip between the units and at the straps
    for k, xu in enumerate(P.ux):
        l = P.L[k]
        yt = snap(yb + l)
        xc = snap(xu + U_W / 2)
        c.box("poly", xu - UNIT_SP / 2, yb, xu + U_W + UNIT_SP / 2, yt)    # gate: 0.135 past the diffusion
        c.box("diff", xu, yb - U_SD, xu + U_W, yt + U_SD)
        # contacts U_SD - 0.23 from the gate, the via stacks VIA_OUT further out: little fringe from the node to them
        for ylic, yv in ((yb - U_SD + 0.145, yb - U_SD + 0.145 - VIA_OUT), (yt + U_SD - 0.145, yt + U_SD - 0.145 + VIA_OUT)):
            c.sq("licon", xc, ylic, CUT / 2)
            c.box("li", xc - 0.17, ylic - 0.085, xc + 0.17, ylic + 0.085)
            c.box("li", xc - 0.085, ylic, xc + 0.085, yv)                # li from the contact out to the via stack
            c.sq("li", xc, yv, CUT / 2)
            c.sq("mcon", xc, yv, CUT / 2)                                  # mcon, via stacked
            c.sq("via", xc, yv, 0.075)
            c.box("met1", xc - 0.145, yv - 0.16, xc + 0.145, yv + 0.16)
            c.box("met2", xc - 0.13, yv - 0.16, xc + 0.13, yv + 0.16)
    for xs in P.straps:
        c.sq("licon", xs, P.yw, CUT / 2)
        c.sq("npc", xs, P.yw, CUT / 2 + 0.10)
        c.box("li", xs - 0.085, P.yw - 0.165, xs + 0.085, P.yw + 0.165)
        c.sq("mcon", xs, P.yw, CUT / 2)
        c.box("met1", xs - 0.145, P.yw - 0.115, xs + 0.145, P.yw + 0.115)  # 0.03/0.06 round the mcon [m1.4, m1.5]
    # shorted dummies at the row's ends: gate (its own poly, contacted on the outer side), source and drain on VSS
    l_d = (P.L[0], P.L[-1])
    for side, xd in enumerate(P.dummies):
        l = l_d[side]
        xc = snap(xd + U_W / 2)
        xg = snap(xd - 0.19 - CUT / 2) if side == 0 else snap(xd + U_W + 0.19 + CUT / 2)
        c.box("poly", min(xg - 0.165, xd - ENDCAP), yb, max(xg + 0.165, xd + U_W + ENDCAP), yb + l)
        c.box("diff", xd, yb - SD, xd + U_W, yb + l + SD)
        c.sq("licon", xg, P.yw, CUT / 2)
        c.sq("npc", xg, P.yw, CUT / 2 + 0.10)
        c.box("li", xg - 0.085, P.yw - 0.165, xg + 0.085, H)
        for ylic, y_rail in ((yb - 0.145, 0.0), (yb + l + 0.145, H)):
            c.sq("licon", xc, ylic, CUT / 2)
            c.box("li", xc - 0.17, ylic - 0.085, xc + 0.17, ylic + 0.085)
            c.box("li", xc - 0.085, ylic, xc + 0.085, y_rail)
    lmax = max(P.L)
    c.box("nsdm", P.dummies[0] - 0.125, yb - U_SD - 0.125, P.dummies[1] + U_W + 0.125, yb + lmax + U_SD + 0.125)
    # VAR k_i lines: the full tile height, so the tiles' lines join and every node is crossed alike
    for k, xv in P.var_x.items():
        c.box("met2", xv - 0.07, 0.0, xv + 0.07, H)
    return c


# ---------------------------------------------------------------------------------------------------------------
def draw_driver(c, x0, x1, y0, flip, xp, k, y_array, y_top):
    """Bank driver k in a slot from x0 (bars to x0 + width), rail at y0 (VSS), VDD at y0 + flip * ROW_H.
    Input VAR k on metal 3 at x xp from y_top down; output VAR k_i on metal 2 at x xp down to y_array."""
    Y = lambda v: y0 + flip * v  # noqa: E731
    xs = x0 + 0.20
    an, ap, bn, bp = gen.BANK_A_N, gen.BANK_A_P, gen.BANK_B_N, gen.BANK_B_P
    assert an <= bn <= 1.0 and ap <= bp <= 2.0
    yt_n, yb_p = 1.50, 2.12                                       # n diffusions end, p begin (0.235 from the gate contacts [licon.9])
    xa, xb = xs, snap(xs + 2 * SD + 0.15 + 0.27)                  # inverter a, inverter b (diffusions' left edges)

    def dev(x, y_lo, y_hi):
        c.box("diff", x, Y(y_lo), x + 2 * SD + 0.15, Y(y_hi))
        return [snap(x + SD / 2), snap(x + SD + 0.15 + SD / 2)]

    s_a, d_a = dev(xa, yt_n - an, yt_n)
    dev(xa, yb_p, yb_p + ap)
    s_b, d_b = dev(xb, yt_n - bn, yt_n)
    dev(xb, yb_p, yb_p + bp)
    for xg, h in ((xa + SD, ap), (xb + SD, bp)):
        lo = yt_n - (an if xg == xa + SD else bn)
        c.box("poly", xg, Y(lo - ENDCAP), xg + 0.15, Y(yb_p + h + ENDCAP))
    ymid = 1.80
    # gate a: pad to the left of its finger; gate b: pad to the left of its finger, reached by a li bar from D_a
    c.box("poly", xa, Y(ymid - 0.165), xa + SD + 0.15, Y(ymid + 0.165))
    c.sq("licon", xa + 0.165, Y(ymid), CUT / 2)
    c.sq("npc", xa + 0.165, Y(ymid), CUT / 2 + 0.10)
    c.box("li", xa, Y(ymid - 0.085), xa + 0.33, Y(ymid + 0.085))
    c.sq("mcon", xa + 0.165, Y(ymid), CUT / 2)
    xgb = snap(xb + 0.105)
    c.box("poly", xgb - 0.165, Y(ymid - 0.165), xb + SD + 0.15, Y(ymid + 0.165))
    c.sq("licon", xgb, Y(ymid), CUT / 2)
    c.sq("npc", xgb, Y(ymid), CUT / 2 + 0.10)
    c.box("li", d_a - 0.085, Y(ymid - 0.085), xgb + 0.085 + 0.08, Y(ymid + 0.085))
    # contacts and li columns
    for x, lo, hi, net in ((s_a, yt_n - an, yt_n, "vss"), (d_a, yt_n - an, yt_n, "da"), (s_b, yt_n - bn, yt_n, "vss"),
                           (d_b, yt_n - bn, yt_n, "db"), (s_a, yb_p, yb_p + ap, "vdd"), (d_a, yb_p, yb_p + ap, "da"),
                           (s_b, yb_p, yb_p + bp, "vdd"), (d_b, yb_p, yb_p + bp, "db")):
        rows = licon_rows(lo, hi - lo)
        for yc in rows:
            c.sq("licon", x, Y(yc), CUT / 2)
        a, b = rows[0] - 0.165, rows[-1] + 0.165
        if net == "vss":
            a = 0.0
        if net == "vdd":
            b = ROW_H
        c.box("li", x - 0.085, Y(a), x + 0.085, Y(b))
    c.box("li", d_a - 0.085, Y(licon_rows(yt_n - an, an)[-1]), d_a + 0.085, Y(licon_rows(yb_p, ap)[0]))
    c.box("li", d_b - 0.085, Y(licon_rows(yt_n - bn, bn)[-1]), d_b + 0.085, Y(licon_rows(yb_p, bp)[0]))
    # implants and well
    x_hi = xb + 2 * SD + 0.15
    c.box("nsdm", xa - 0.125, Y(yt_n - bn - 0.125), x_hi + 0.125, Y(yt_n + 0.125))
    c.box("psdm", xa - 0.125, Y(yb_p - 0.125), x_hi + 0.125, Y(yb_p + bp + 0.125))
    # metal-1 bars across the slot: output (below the input bar, on the array's side) and input
    xl, xr = x0 + 0.07, x1 - 0.07
    y_out = 1.0 if flip > 0 else 2.75
    c.sq("mcon", d_b, Y(y_out), CUT / 2)
    c.box("met1", xl, Y(y_out - 0.145), xr, Y(y_out + 0.145))
    c.box("met1", xl, Y(ymid - 0.145), xr, Y(ymid + 0.145))
    c.via1(xp, Y(y_out))
    c.box("met2", xp - 0.07, Y(y_out), xp + 0.07, y_array)       # down to the array's top
    c.sq("via", xp, Y(ymid), 0.075)
    c.via2(xp, Y(ymid))
    c.box("met3", xp - 0.17, Y(ymid), xp + 0.17, y_top)
    c.label("met3", f"VAR{k}", xp, y_top - 0.2, w=0.34, h=0.34)


# node of each tile (bottom to top) and its input; PHIL, PHI0 and PHI1..PHI8 are ports
TILE_NODES = ["PHIL", "PHI0"] + [n for s in range(1, gen.N_STAGES + 1) for n in (f"n{s}", f"PHI{s}")] + ["PHI8_dn"]


def build(path, tile_only=False):
    P = Plan()
    layout = db.Layout()
    layout.dbu = 0.001
    tile = draw_tile(layout, P)
    H = P.H
    if tile_only:
        top = Cell(layout, "dline_tile_top")
        top.insert(tile, 0, 0)
        top.rail(0.10, P.x_end - 0.10, H, ptap=True)
        top.via1(P.x_vss, H)
        top.label("met2", "IN", P.x_hop, P.y_hop - H)
        top.label("met1", "OUT", P.x_end - 0.2, P.yw)
        top.label("met2", "VDD", P.x_vdd, H - 0.3)
        top.label("met2", "VSS", P.x_vss, H - 0.3)
        for k, xv in P.var_x.items():
            top.label("met2", f"VAR{k}_i", xv, H / 2 + 0.3)
    else:
        assert len(TILE_NODES) == 2 * gen.N_STAGES + 3
        top = Cell(layout, "dline")
        n = len(TILE_NODES)
        for i in range(n):
            top.insert(tile, 0, i * H)
        y0 = n * H                                                  # bank: four rows above the last tile
        rails = [(y0, True), (y0 + ROW_H, False), (y0 + 2 * ROW_H, True), (y0 + 3 * ROW_H, False), (y0 + 4 * ROW_H, True)]
        for y, vss in rails:
            top.rail(0.10, P.x_end - 0.10, y, ptap=vss)
            top.via1(P.x_vss if vss else P.x_vdd, y)
        for yv in (y0 + ROW_H, y0 + 3 * ROW_H):
            top.box("nwell", -0.10, yv - ROW_H + 1.94, P.x_end + 0.10, yv + ROW_H - 1.94)
        y_top = y0 + 4 * ROW_H + 0.60
        top.box("met2", P.x_vss - 0.07, y0, P.x_vss + 0.07, y_top)
        top.box("met2", P.x_vdd - 0.07, y0, P.x_vdd + 0.07, y0 + 3 * ROW_H)
        for k in range(gen.N_UNITS):
            s, r = divmod(k, 4)
            x0, x1 = P.slots[s]
            ybase = y0 + (r // 2) * 2 * ROW_H + (2 * ROW_H if r % 2 else 0)
            draw_driver(top, x0, x1, ybase, -1 if r % 2 else 1, P.var_x[k], k, y0, y_top)
        # ports
        top.label("met2", "CKL", P.x_hop, P.y_hop - H)
        for i, name in enumerate(TILE_NODES):
            if not name.startswith("n") and name != "PHI8_dn":
                top.label("met1", name, P.x_end - 0.2, i * H + P.yw)
        top.label("met2", "VDD", P.x_vdd, y0 + 3 * ROW_H - 0.3)
        top.label("met2", "VSS", P.x_vss, y_top - 0.3)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return P


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    tile_only = "--tile" in sys.argv[1:]
    out = Path(args[0]) if args else ROOT / "build" / "gds" / ("dline_tile.gds" if tile_only else "dline.gds")
    P = build(out, tile_only)
    print(f"wrote {out}: tile {P.width:.2f} x {P.H:.2f} um")
