#!/usr/bin/env python3
"""Writes spice/dline.sp, the delay line: a lead-in stage and eight stages, each of two inverters, each inverter
driving a kit poly resistor into a node carrying 40 nMOS varactor units, and 40 bank drivers.

The file it writes is generated (720 varactor units and 40 bank drivers are one pattern); edit this script and
run `make spice/dline.sp`, never the output. The sizing reasons live here and are copied beside the devices.

Sizing (design notes 'DR-1: the line stage' and 'DR-11: re-centring the line' in docs/notes/ hold the runs):
- Inverter nfet 3/0.15 um, pfet 6/0.15 um: its on-resistance (about 1 kOhm at ss 1.62 V) beside the poly
  resistor; a smaller one (2/4) gave 10 % more start delay and more corner spread, a larger one (4/8) less range
  for its gate capacitance on the previous node.
- res_high_po w = 0.35 um, l = R_LEN um (0.6: about 550 + 390 Ohm of heads): shortened from the first cut's
  2.22 um when the drawn wiring (9.8 fF a node) came in; each 0.1 um less takes about 40 ps off D(0) at ss_cold,
  and costs some corner flatness of the step (a unit's step at ss_hot 1.33 times its ff_cold step at 1 um,
  1.45 at 0.5 um).
- Unit k: nfet_01v8 w = 0.42 um (minimum: overlap capacitance, which stays when the unit is off, grows with w),
  length from GRADE (below): long units for range, since the on-state gate capacitance grows faster with length
  than the off-state part (about 0.66 fF per um of unit length on a node, the start delay's price).
- Bank driver k: two inverters (nfet 0.42/pfet 0.84, then nfet 1/pfet 2 um) hold VAR k against the charge that
  18 switching nodes inject through the units' channels, and meet the 17 to 23 fF of the drawn VAR wire.
"""
import sys
from pathlib import Path

N_UNITS = 40
N_STAGES = 8          # taps PHI1..PHI8; the lead-in stage makes PHI0
W_N, W_P = 3.0, 6.0   # stage inverter
R_W, R_LEN = 0.35, 0.6
U_W = 0.42
# Unit lengths (um), piecewise linear in the unit's index k between these knots (re-centring on the drawn line's
# wiring, docs/notes/dr11-recentre.md). A unit's step is nearly proportional to its length, and 1.3 (tt) to 1.6
# (ss_hot) times larger at the other corners than at ff_cold. Three levels, each the longest that keeps the step
# of the corners locking there under 73 ps (the row's 75 less 2): units 0..13 where ss_cold (near code 3) and
# ss_hot (near 8) lock; 16..28 where tt locks (near 23); 31..39 where ff_cold locks (near 37) and the range is
# made; short ramps between them. Each level was set from the step per unit length that the drawn line showed
# at each code and corner (the previous grade's extracted line runs).
GRADE = ((0, 0.725), (13, 0.735), (16, 0.93), (28, 0.945), (31, 1.12), (39, 1.20))
# Wiring estimates (DR-11), for design runs on the schematic (--estimate): the drawn block's own schematic,
# spice/dline.sp, holds devices only (LVS refuses ideal elements; DR-12), and the extracted line carries its real
# wiring. The taps' wires outside the cell are in spice/bittap.sp and benches/line.sp.
# First estimate, from the kit's extraction table (Magic's sky130A tech: poly on field 106 aF/um2 and 55 aF/um of
# edge; metal 1 about 0.09 fF/um): node wire 3.2 fF, poly comb 3.5 fF, 40 VAR crossings 1.0 fF, and 0.9 fF more
# on the taps for the route to the pin: 7.7 fF a node. The drawn line (layout/dline.py), extracted whole by
# `signoff extract`, gives 9.77 fF on each of the 18 loaded nodes (taps and inner nodes alike, within 0.01 fF),
# 8.08 fF on the PHI8 dummy's node and 17 to 23 fF a VAR line (docs/notes/dline-layout.md); the estimates below
# are those figures, so that a design run on the schematic sees the drawn line's wiring.
C_NODE_EST = 9.77     # fF, every stage node (inner nodes and taps): the extracted line's
C_DUMMY_EST = 8.08    # fF, the PHI8 dummy's node (no next inverter on it)
C_VAR_EST = 20.0      # fF, a VAR line across 19 tiles on metal 2 (the extracted line's 17.2 to 22.8)
# Bank driver k (widths in um, both inverters at l = 0.15): the first light on the control wire, the second
# holding VAR k_i against the charge the units inject (layout/dline.py draws these sizes too)
BANK_A_N, BANK_A_P = 0.42, 0.84
BANK_B_N, BANK_B_P = 1, 2


def junction(w):
    """ad as pd ps of a single-finger device, 0.29 um of diffusion on each side; in um and um2 (the kit sets scale=1u)."""
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}"


def unit_length(k):
    """Length of unit k in um: GRADE interpolated linearly, on the kit's 0.005 um grid."""
    for (k0, l0), (k1, l1) in zip(GRADE, GRADE[1:]):
        if k0 <= k <= k1:
            return round(round((l0 + (l1 - l0) * (k - k0) / (k1 - k0)) / 0.005) * 0.005, 3)
    raise ValueError(f"unit {k} outside the grade")


def half_stage(name, inp, node, out, wire=None):
    """One inverter, its poly resistor and the loaded node (with its estimated wiring when wire is given, in fF)."""
    drv = f"{name}_d"
    out.append(f"* {name}: {inp} -> {node}")
    out.append(f"xm{name}p {drv} {inp} VDD VDD sky130_fd_pr__pfet_01v8 w={W_P} l=0.15 {junction(W_P)} $ 2x nfet: equal rise and fall")
    out.append(f"xm{name}n {drv} {inp} VSS VSS sky130_fd_pr__nfet_01v8 w={W_N} l=0.15 {junction(W_N)} $ drive well under R_poly")
    out.append(f"xr{name} {drv} {node} VSS sky130_fd_pr__res_high_po w={R_W} l={R_LEN} $ R_poly x C sets the delay")
    for k in range(N_UNITS):
        ln = unit_length(k)
        note = " $ unit k: on when VAR k is low" if k == 0 else ""
        out.append(f"xu{name}_{k} VAR{k}_i {node} VAR{k}_i VSS sky130_fd_pr__nfet_01v8 w={U_W} l={ln:.3f} {junction(U_W)}{note}")
    if wire is not None:
        out.append(f"cw{name} {node} VSS {wire:.3g}f $ estimated wiring (DR-11)")


def main(path, estimate=False):
    """Write the line's netlist to path; with estimate, the wiring estimates go in as capacitors (design runs
    before the line is drawn, and the comparison with the extracted tile; never the drawn block's schematic)."""
    out = []
    ports = "CKL PHIL " + " ".join(f"PHI{i}" for i in range(N_STAGES + 1)) + " " + " ".join(f"VAR{k}" for k in range(N_UNITS)) + " VDD VSS"
    out.append("* bittap delay line: lead-in stage (PHI0) and eight stages (PHI1..PHI8), 40 graded varactor units on each")
    out.append("* inverter output, 40 bank drivers. GENERATED by spice/dline_gen.py: edit that script, not this file.")
    out.append("* Unit k of all 18 nodes shares VAR k: VAR k high = unit off (no channel), low = unit on (delay added).")
    out.append("* PHIL, the lead-in stage's inner node (PHI0 inverted, half a stage earlier), feeds the clock buffer's CK branch.")
    out.append(f"* Stage: inverter n {W_N}/p {W_P} um -> res_high_po {R_W}x{R_LEN} um -> node with units w={U_W} um,")
    out.append("* l graded " + ", ".join(f"{l} um at unit {k}" for k, l in GRADE) + " (linear between). Reasons: see the generator.")
    out.append(f".subckt dline {ports}")
    # Bank drivers
    out.append("* Bank drivers: VAR k (from the controller's bridge) -> two inverters -> VAR k_i on the units")
    for k in range(N_UNITS):
        note = (" $ small first inverter: light load on the control wire", " $ holds VAR k against injected charge") if k == 0 else ("", "")
        out.append(f"xmb{k}ap VAR{k}_b VAR{k} VDD VDD sky130_fd_pr__pfet_01v8 w={BANK_A_P} l=0.15 {junction(BANK_A_P)}{note[0]}")
        out.append(f"xmb{k}an VAR{k}_b VAR{k} VSS VSS sky130_fd_pr__nfet_01v8 w={BANK_A_N} l=0.15 {junction(BANK_A_N)}")
        out.append(f"xmb{k}bp VAR{k}_i VAR{k}_b VDD VDD sky130_fd_pr__pfet_01v8 w={BANK_B_P} l=0.15 {junction(BANK_B_P)}{note[1]}")
        out.append(f"xmb{k}bn VAR{k}_i VAR{k}_b VSS VSS sky130_fd_pr__nfet_01v8 w={BANK_B_N} l=0.15 {junction(BANK_B_N)}")
        if estimate:
            out.append(f"cv{k} VAR{k}_i VSS {C_VAR_EST:.3g}f $ estimated VAR wire (DR-11)")
    # Lead-in stage and the eight stages
    prev = "CKL"
    for s in range(N_STAGES + 1):
        tap = f"PHI{s}"
        inner = "PHIL" if s == 0 else f"n{s}"
        out.append(f"* ---- stage {s} ({'lead-in: shapes PHI0 like every other tap (DR-6)' if s == 0 else f'PHI{s-1} -> PHI{s}'})")
        half_stage(f"s{s}a", prev, inner, out, C_NODE_EST if estimate else None)
        half_stage(f"s{s}b", inner, tap, out, C_NODE_EST if estimate else None)
        prev = tap
    out.append("* ---- PHI8 has no next stage: a dummy half-stage, drawn like the others (DR-6: equal load on every tap;")
    out.append("* DR-12: its load is real units on the VAR lines, so its Miller load follows the code as a stage's does)")
    half_stage("dm", "PHI8", "PHI8_dn", out, C_DUMMY_EST if estimate else None)
    out.append(".ends dline")
    Path(path).write_text("\n".join(out) + "\n")


def write_half_stage(path):
    """Write one half-stage of the line as a subcircuit for benches (dline_half IN NODE VDD VSS, parameter code:
    units k < code on), with the drawn node's wiring; ideal sources stand in for the bank drivers."""
    out = ["* ---- dline_half.inc: one line half-stage at a preset code ----",
           "* GENERATED by spice/dline_gen.py --half: edit that script, not this file.",
           ".subckt dline_half IN NODE VDD VSS code=0"]
    half_stage("h", "IN", "NODE", out)
    out.append(f"cwh NODE VSS {C_NODE_EST:.3g}f $ the drawn node's wiring, as extracted")
    out.append("* VAR k_i as the bank drivers hold it: low (unit on) for k < code")
    for k in range(N_UNITS):
        out.append(f"ev{k} VAR{k}_i VSS VDD VSS {{(code > {k}) ? 0 : 1}}")
    out.append(".ends dline_half")
    Path(path).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--half"]:
        write_half_stage(sys.argv[2] if len(sys.argv) > 2 else Path(__file__).parents[1] / "benches" / "dline_half.inc")
        sys.exit(0)
    args = [a for a in sys.argv[1:] if a != "--estimate"]
    main(args[0] if args else Path(__file__).with_name("dline.sp"), estimate="--estimate" in sys.argv[1:])
