# The drawn line (dline layout)

`layout/dline.py` draws the whole `dline` block (lead-in, eight stages, the PHI8 dummy half-stage, 40 bank
drivers) with klayout.db rectangles on the kit's GDS layers: no PCells, no router, no generator library. Every
size comes from `spice/dline_gen.py`, imported as a module (N_UNITS, N_STAGES, W_N, W_P, R_W, R_LEN, U_W,
unit_length(k), and the bank-driver widths, now named constants there: BANK_A_N/P, BANK_B_N/P; the netlist it
writes is byte-identical). `make` (target `build`) writes `build/gds/dline.gds`; `make docs/dline_layout.png`
draws `docs/dline_layout.png` from it with KLayout's LayoutView (`layout/plot_layout.py`).
`signoff/dline.toml` (kind analog) judges it: KLayout's and Magic's DRC, Magic + netgen LVS against
`spice/dline.sp`, capacitance extraction, and the planted fault. `layout/wiring.py` sums the extracted
capacitance of the nodes and VAR lines.

## 1. Floorplan

Block 40.27 x 111.98 um (4509 um2): 19 tiles of 40.07 x 4.80 um stacked in y, all alike and in the same
orientation, then four rows of ten bank drivers (4 x 4.6 um) on top.

A tile is one loaded node (tile 0: CKL -> PHIL, tile 1: PHIL -> PHI0, tiles 2 to 17 the stages, odd ones
PHI1..PHI8, tile 18 the PHI8 dummy, node PHI8_dn). From the left:

- a VSS spine (metal 2) and, along the tile's bottom edge, a metal-1 VSS rail on a p-tap strip (shared with the
  tile below; the top tile's upper rail is the bank's first rail);
- the inverter: nfet of 3 fingers (W_N / 3), pfet of 5 fingers (W_P / 5) in its own n-well with an n-tap column;
  fingers of at most 1.2 um keep their ends 0.4 um from the resistor's implant (rpm.3). The gates are joined by a
  poly bar under the fingers, on the rail's side, so the drains leave upwards on li without crossing the input;
  a metal-1 bar across the pfet joins its sources and the n-tap to the VDD spine (metal 2);
- the res_high_po, lying along x above the inverter at y = 3.2 um, with the kit's heads (2.0 um contact slots,
  copied from Magic's generator); its left head takes the drains' metal-1 bar;
- the row: from the resistor's right head the node wire (metal 1, 0.14 um) runs 0.3 um lower along the row to the
  tile's right edge, where PHIL and PHI0..PHI8 are pins. Under it lies one poly strip: the gates of all 40 units.
  Each unit's diffusion (w U_W) crosses the strip in y, its drain below and its source above; the strip is
  unit_length(k) wide over unit k (lower edge straight, the step half-way between diffusions, 0.135 um past
  each). The strip is contacted to the node wire in six gaps (every eight units). A shorted dummy (its own gate,
  contacted on the outer side; gate, source and drain on VSS) ends the row at each side;
- each unit's source and drain go out on li, 0.46 um from the gate, to a via stack 0.2 um further out and up to
  its VAR k_i line on metal 2, which runs in y over the unit's column through every tile, so each VAR line crosses
  every node once, the same way;
- the tile's input: a metal-2 jog from the inverter's input contact straight down onto the previous tile's
  resistor head (the previous node). Tile 0's jog ends on a pad, the pin CKL.

Bank drivers: the driver of VAR k stands in row k mod 4, over the four columns k - k mod 4 .. k - k mod 4 + 3;
each is two inverters side by side (0.42/0.84 then 1/2 um, single fingers) with a metal-1 input bar and output bar
across its slot. Its output drops onto its own VAR k_i line; lines of the rows above pass it on metal 2, the
inputs VAR k come down from the block's top edge on metal 3 (pins there), so no two wires of one layer meet.
Rows alternate in y and share rails.

Where it departs from the sketch in "bittap architecture" (section "The drawn line"): the sketch has two half-rows of 20 units
either side of the node wire, their gates a poly comb (spine plus a finger per unit). That was drawn first (see
"The first tile" below) and extracted at 15.3 fF on the node, twice the estimate: the comb's spine and fingers
carried 132 um of poly edge. Turning the units so that their gates are the strip itself removes the fingers and
their end caps; the strip is covered by the node wire, which it shields, and a row of 40 units 0.69 um apart is
as long (32 um) as the sketch's half-row. The rest of the sketch holds: identical tiles, dummies at the row ends,
the gates strapped to the node wire (six straps, not a contact per unit), VAR lines on metal 2 crossing every
node alike, bank drivers at one edge, taps as pins at the far edge.

## 2. The first tile, extracted, against the estimate

One tile alone (top cell `dline_tile_top`: tile, upper rail, pins IN, OUT, VAR0_i..VAR39_i, VDD, VSS) was drawn
by `layout/dline.py --tile`, checked (DRC, LVS against a one-half-stage schematic written by
`dline_gen.half_stage`) and extracted with `signoff extract` on a scratch configuration outside the project.
What is counted: Magic's capacitance extraction (sky130A tech, `ext2spice cthresh 0`, capacitance only): the node
to the substrate (which is VSS, so it reads as node-to-VSS) and the node's coupling to every other net; the
tables split it. Not counted: the units' own gate, overlap and junction capacitances (in the device models).

| tile, node OUT | total fF | to VSS/VDD | to the 40 VAR lines | to others |
|---|---|---|---|---|
| comb as sketched (first drawing) | 15.34 | 9.60 | 5.69 | 0.05 |
| units turned, one strip (first cut) | 10.14 | 5.33 | 4.73 | 0.08 |
| final (node wire 0.14 um, gate bar low, straps every 8, contacts 0.46 um from the gate) | 8.06 | 4.76 | 3.25 | 0.05 |
| its input IN (the previous node's part in this tile: jog, gate bar, input contact) | 1.79 | 1.62 | 0.01 | 0.16 |

Schematic estimate (spice/dline_gen.py): C_NODE_EST = 7.7 fF a loaded node, plus C_TAPPIN_EST = 0.9 fF on taps.
A node's wiring in the line is its tile's OUT plus the next tile's IN: about 9.8 fF. The VAR line's share of a
tile is 0.86 to 1.03 fF (19 tiles, then the bank), against C_VAR_EST = 22 fF for the whole line.

What the extraction showed, per node (Magic's own extraction of variants of the tile, in a scratch folder): the
strip's outline, 61 um of poly edge at 55 aF/um in Magic's table (3.4 fF), and its area give most of the 4.8 fF
to the substrate; the 40 VAR lines' crossings of the node cost 27 aF each (1.1 fF, the tile extracted with the
lines left out); the units' contacts and via stacks carry the rest of the coupling to the VAR lines (moving the
contacts from 0.06 to 0.46 um off the gate and the via stacks away from the node wire took about 1 fF off).

## 3. The whole line, extracted (signoff run signoff/dline.toml --only drc,lvs,pex,faults)

| nets | wiring fF each | to VSS/VDD | to VAR lines | to others |
|---|---|---|---|---|
| PHIL, PHI0, n1, PHI1 .. n8, PHI8 (18 loaded nodes) | 9.77 (all 18 within 0.01) | 6.11 to 6.17 | 3.29 | 0.32 to 0.37 |
| PHI8_dn (the dummy's node: no next inverter) | 8.08 | 4.68 | 3.26 | 0.14 |
| CKL (inside the block: jog and the lead-in's gate) | 1.79 | 1.60 | 0.01 | 0.19 |
| VAR k_i, k = 0..39 | 17.2 to 22.8 | 4.1 to 9.5 | 7.3 to 15.5 (the neighbouring VAR lines) | 1.8 to 2.6 (1.5 to 2.2 of it the 19 nodes) |

"To others" on a node is 0.09 fF to each neighbouring node, 0.15 fF from the next inverter's input to its output
(a Miller coupling) and 0.05 fF to its own inverter's output. Against the estimate: +2.1 fF on every inner node and +1.2 fF on every tap (the taps' pin stub
is on every node, so all are alike). At DR-11's 40 to 52 ps of D(0) at ss_cold for 1 fF on each of the 16 nodes
between PHI0 and PHI8, that is about 65 to 85 ps more D(0) at ss_cold than the schematic with its estimates gives,
before DR-13's +-14 % of the kit's cap corners. The re-centring must take the extracted figure, not 7.7 fF.

## 4. Checks run

- `signoff run signoff/dline.toml --only drc,lvs,pex,faults` on the committed script: drc pass (KLayout's deck:
  0; Magic's full rules: 0), lvs pass (977 devices and 53 ports match: 160 bank devices and 19 x 43 after the
  parallel fingers merge and the 38 shorted dummies drop), pex pass (dline.wiring_fF = 870 fF in all),
  faults pass (dline_var_slip caught by lvs).
- The fault `tests/faults/dline_var_slip.patch`: unit 13's drain is strapped to the next column's via in every
  tile, so it lands on VAR14_i. In a copy of the project it stays DRC-clean and LVS fails (unmatched nets); the
  [[fault]] entry (build `make build/gds/dline.gds`, fails lvs) passes, and no crash stands for a catch.
- Re-centring: the script was run on copies with R_LEN 4.0 and 1.5, L 0.50..1.00 and 0.45..0.70, U_W 0.50,
  W_N/W_P 4/8; each drew DRC- and LVS-clean with no edit (two faults found so, fixed: below).
- One `line` run at tt on the extracted line (`signoff sim signoff/dline.toml line --corner tt`, in a copy of commit
  36dee46, 40 minutes of one core): D(0) 3.292 ns, D(40) 6.041 ns, largest step 87.5 ps, lock code 13, lock step
  63.9 ps. An earlier cut (node wiring 10.5 fF, commit 778a11b's tile) gave D(0) 3.334 ns, lock code 12: 0.7 fF on
  every node was 42 ps of D(0) at tt. The same sweep at tt on the schematic (`--schematic`: devices only, no
  wiring): D(0) 2.582 ns, D(40) 5.269 ns, largest step 86.4 ps, lock code 24, lock step 73.3 ps. The drawn line's
  wiring (9.8 fF on each node, 2.1 fF on each inverter's output) adds 0.71 ns to D(0) and 0.77 ns to D(40) at tt
  (27 % and 15 %) and moves the lock code from 24 to 13. Scaled by the ratio of D(0) at ss_cold to tt in
  docs/notes/dr1-line-stage.md (3.79 / 2.63 = 1.44; an estimate, not a run), D(0) at ss_cold on the drawn line
  would be about 4.7 ns, above 3.85 ns and above T, so the line was re-centred on this extraction
  (docs/notes/dr11-recentre.md).
- The `line` bench at four corners on the re-centred, drawn line: `signoff run signoff/dline.toml` in CI, SIGNOFF
  PASS from CI-2 to CI-5, every line row met (the README's table). DR-13's runs with the extracted capacitors
  scaled by 1.14 and 0.86: run OCI-1 (docs/notes/outside-ci-runs.md).
- Not run: antenna rules (signoff runs none). No LEF is written.

## 5. Failures met (symptom, cause, fix)

1. Comb tile extracted at 15.3 fF against 7.7: the poly spine and 40 fingers with end caps (132 um of poly edge)
   and 40 li straps over the fingers' ends (1.35 fF to the VAR lines). Fix: the units turned across one strip.
2. KLayout psdm.1 (p-select spacing 0.38) between the rail's and the pfet's p-select, 0.245 apart. Fix: the pfet's
   p-select runs down into the rail's.
3. Magic licon.9 + psdm.5a (poly contact 0.235 from p diffusion): the dummies' gate contacts 0.215 from the rail's
   p-tap. Fix: the rails' taps 0.33 um wide.
4. Magic rpm.3 + rpm.7 (0.4 from the resistor's implant to unrelated poly): the inverter's gate bar 0.085 from
   the rpm. Fix: fingers of at most 1.2 um; later the bar moved under the fingers.
5. Metal-1 not enclosing an mcon, and LVS "pfet 2 in the layout, 1 in the schematic": with 5 fingers the last
   region is a drain, but the drain bar stopped at the second-last region. Fix: drains are the odd regions.
6. Magic licon.9 in the bank (140 errors): the drivers' gate contacts 0.215 from their p diffusions. Fix: p
   diffusions 0.02 um higher.
7. Metal-1 notch (m1.2) where the node wire steps down from the resistor's head. Fix: one box from the wire to the
   head's end.
8. LVS: port OUT on a net with no devices after the row moved 0.3 um down: the label stayed on the old axis. Fix:
   labels on the row's axis.
9. On the re-centring copies: Magic licon.7 (tap 0.12 past its contact) on the rails once the block's width
   changed, because the contacts were spread to 0.06 from the tap's ends; and a metal-1 notch between the input
   jog's pad and the wire's step with R_LEN 1.5. Fix: the rail's end contacts 0.12 in; the jog lands on the head
   only where it clears the step, else on the node wire past the resistor.
10. (Scratch, outside the project) a res_high_po drawn by Magic's generator in a fresh Magic process extracted nothing
   until written to GDS and read back; the reference geometry was taken from that GDS.

## 6. Open

- The nodes' wiring, 9.8 fF, is 2.1 fF over the schematic's estimate on every node (1.2 fF on taps). The line
  was re-centred on it (DR-11), and its margins with mismatch and the wiring's spread are still short (pending
  recentre_margin). The strip's outline (about 3.4 fF) and the VAR crossings (1.1 fF) are most of the wiring, and
  neither has an easy way down in this floorplan.
- The line rows at four corners on the drawn line cost about 42 CPU-minutes in CI (LINE-1, docs/notes/ci-time.md), part
  of the CI time that stays over its aim (pending ci_time).
- The inputs VAR k are pins on metal 3 at the block's top edge, over the bank; CKL is a metal-2 pin below tile 0
  and VDD and VSS are pins on their metal-2 spines at the left edge.
