#!/usr/bin/env python3
"""Writes spice/dline.sp, the delay line: a lead-in stage and eight stages, each of two inverters, each inverter
driving a kit poly resistor into a node carrying 40 nMOS varactor units, and 40 bank drivers.

The file it writes is generated (720 varactor units and 40 bank drivers are one pattern); edit this script and
run `make spice/dline.sp`, never the output. The sizing reasons live here and are copied beside the devices.

Sizing (design note 'DR-1: the line stage' in docs/notes/ holds the runs behind these numbers):
- Inverter nfet 3/0.15 um, pfet 6/0.15 um: strong enough that its on-resistance (about 1 kOhm at ss 1.62 V)
  stays well under the poly resistor, so R_poly x C rather than the MOS drive sets the delay; larger ones add
  gate capacitance to the previous node and power.
- res_high_po w = 0.35 um, l = R_LEN um: about 3 kOhm with its head, the resistor that makes the stage
  corner-flatter (its res corner still moves it by about +-14 %).
- Unit k: nfet_01v8 w = 0.42 um (minimum: overlap capacitance, which stays when the unit is off, grows with w),
  length graded linearly from L_FIRST to L_LAST um: the slow corners lock at low codes and need small steps there,
  the fast corner locks near the top and needs range, so the step grows with the code.
- Bank driver k: two inverters (nfet 0.42/pfet 0.84, then nfet 1/pfet 2 um) hold VAR k against the charge that
  18 switching nodes inject through the units' channels, and meet the 22 fF of the VAR wire.
"""
import sys
from pathlib import Path

N_UNITS = 40
N_STAGES = 8          # taps PHI1..PHI8; the lead-in stage makes PHI0
W_N, W_P = 3.0, 6.0   # stage inverter
R_W, R_LEN = 0.35, 2.22
U_W = 0.42
L_FIRST, L_LAST = 0.45, 0.80
# Wiring estimates (DR-11), for the schematic before the line is drawn (--estimate): the drawn block's own
# schematic, spice/dline.sp, holds devices only (LVS refuses ideal elements; DR-12), and the extracted line
# carries its real wiring. The taps' wires outside the cell are in spice/bittap.sp and benches/line.sp.
# Each loaded node (18 stage nodes and the PHI8 dummy's node), from the kit's extraction table (Magic's sky130A
# tech: poly on field 106 aF/um2 and 55 aF/um of edge; metal 1 26 aF/um2 and 41 aF/um of edge, about 0.09 fF/um):
#   node wire on metal 1 along a half-row of 20 units, about 35 um                      3.2 fF
#   one poly comb bar shared by the two half-rows, outside the channels, about 35 um
#   under the node wire, with the finger ends (the bar's edges and area)                3.5 fF
#   40 VAR crossings on metal 2 over the node wire                                     1.0 fF
#   the tap's route to its pin at the tile edge (taps only, about 10 um)               0.9 fF
C_NODE_EST = 7.7      # fF, every loaded node
C_TAPPIN_EST = 0.9    # fF more on the eight taps and PHI0
C_VAR_EST = 22.0      # fF, a VAR line across 19 tiles on metal 2, about 150 um
# Bank driver k (widths in um, both inverters at l = 0.15): the first light on the control wire, the second
# holding VAR k_i against the charge the units inject (layout/dline.py draws these sizes too)
BANK_A_N, BANK_A_P = 0.42, 0.84
BANK_B_N, BANK_B_P = 1, 2


def junction(w):
    """ad as pd ps of a single-finger device, 0.29 um of diffusion on each side; in um and um2 (the kit sets scale=1u)."""
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}"


def unit_length(k):
    return round((L_FIRST + (L_LAST - L_FIRST) * k / (N_UNITS - 1)) / 0.005) * 0.005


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
    out.append(f"* l graded {L_FIRST}..{L_LAST} um over k = 0..39. Reasons: see the generator's docstring.")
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
        half_stage(f"s{s}b", inner, tap, out, C_NODE_EST + C_TAPPIN_EST if estimate else None)
        prev = tap
    out.append("* ---- PHI8 has no next stage: a dummy half-stage, drawn like the others (DR-6: equal load on every tap;")
    out.append("* DR-12: its load is real units on the VAR lines, so its Miller load follows the code as a stage's does)")
    half_stage("dm", "PHI8", "PHI8_dn", out, C_NODE_EST if estimate else None)
    out.append(".ends dline")
    Path(path).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if a != "--estimate"]
    main(args[0] if args else Path(__file__).with_name("dline.sp"), estimate="--estimate" in sys.argv[1:])
