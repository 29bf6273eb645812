# DR-1: the line stage

This note records the first cut's stage. The line has since been re-centred on its drawn wiring
(docs/notes/dr11-recentre.md), and CI-5's figures are in the README.

Finding DR-1 of the design review: equal MOS-driven units can't give both the range (D(40) >= 4.15 ns at ff_cold)
and a step of 120 ps or less; the plan asked for a corner-flat stage built on a kit poly resistor first, and for
geometrically graded units only if that can't close.

## 1. Choice

A poly-resistor stage with linearly graded units, a mix of the two plans:

- each inverter (nfet 3/0.15 um, pfet 6/0.15 um) drives a `sky130_fd_pr__res_high_po` (w 0.35 um, l 2.3 um,
  about 3 kOhm with its head) into its node, so R_poly x C sets most of the delay;
- the node carries 40 `nfet_01v8` units (w 0.42 um), whose lengths grow linearly from 0.45 um (unit 0) to
  0.80 um (unit 39).

Why both: the poly resistor alone did not make the stage corner-flat enough. The kit pairs `res = high` with the
ss corners and `res = low` with ff (about +-14 % on res_high_po), and the inverter's drive and the MOS
capacitances still move with the corner, so D(0) at ss_cold is 1.87 times D(0) at ff_cold. With that spread,
equal units need about 58 ps a code at ff to reach 4.15 ns, hence about 80 ps at ss, above the 75 ps that the
lock-step row allows. The corners lock at different codes, though: ss_cold near code 5, ss_hot near 11, tt near
24, ff_cold near 37. Steps that grow with the code keep the step small where the slow corners lock and large where
the fast corner needs range.

## 2. Runs

Stage-only sweeps ran first: a chain of four stages in a scratch deck (not in the project), at codes 0, 1, 39 and
40, at the four corners, sweeping the inverter size, the resistor length and the unit size. They gave these
findings:

- D(0) spread (ss_cold / ff_cold) is 1.70 to 1.98 over every sizing tried. It is 1.87 with inverters of
  1/2 um, and 1.70 with 6/12 um, which burn about 3 times the power.
- Low-Vt devices barely help. An nfet_01v8_lvt inverter nMOS gave 1.86, and lvt units 1.80. The pfet_01v8_lvt
  has no model under L = 0.35 um.
- The step grows about in proportion to the unit's gate area.

Then the line itself: `benches/line.sp` (clock buffer and line, every code, four cycles a code) at the four
corners, with stand-in loads (one small inverter per tap for the sampler and phase-detector pins, before those
blocks existed). Schematic; no mismatch.

| attempt | R l (um) | unit l (um) | corner | D(0) ns | D(40) ns | lock code | lock step ps | largest step ps |
|---|---|---|---|---|---|---|---|---|
| 1 | 2.4 | 0.45..0.85 | tt | 2.64 | 5.53 | 22 | 77 | 93 |
| 1 | | | ss_cold | 3.81 | 7.15 | 3 | 61 | 106 |
| 1 | | | ss_hot | 3.38 | 6.89 | 10 | 74 | 115 |
| 1 | | | ff_cold | 2.04 | 4.45 | 34 | 76 | 80 |
| 2 | 2.3 | 0.45..0.80 | tt | 2.55 | 5.27 | 24 | 74 | 86 |
| 2 | | | ss_cold | 3.69 | 6.84 | 5 | 63 | 100 |
| 2 | | | ss_hot | 3.27 | 6.60 | 11 | 74 | 109 |
| 2 | | | ff_cold | 1.97 | 4.24 | 37 | 72 | 72 |

| 3 | 2.22 | 0.45..0.80 | tt | 2.63 | 5.32 | 23 | 72 | 86 |
| 3 | | | ss_cold | 3.79 | 6.88 | 4 | 61 | 96 |
| 3 | | | ss_hot | 3.39 | 6.68 | 10 | 72 | 107 |
| 3 | | | ff_cold | 2.04 | 4.27 | 36 | 71 | 71 |

Attempts 1 and 2 ran with stand-in loads; attempt 3 with the real blocks (samplers, phase detector). It was a
`signoff sim signoff/bittap.toml line` run at the four corners, on the resistor of attempt 2 shortened to
2.22 um, before the clock buffer moved to PHIL (see dr5-ck-skew.md).

Attempt 1 missed the lock step at tt and ff_cold (77 and 76 ps against 75) and left only 40 ps of D(0) margin at
ss_cold. Attempt 2 met every line row with the stand-in loads. The real loads were heavier: the sampler's clock
pin is about 8 fF against the stand-in's 2 fF, and it put D(0) at ss_cold to 3.845 ns, 5 ps under its bound.
Attempt 3 shortened the resistor by 2.5 % and meets every row: 61 ps of margin on D(0) at ss_cold, 117 ps on
D(40) at ff_cold, and 2.6 ps on the lock step. CI-1, the first cut's CI run (in the README's history), ran the
first cut's final netlist: D(0) 3.781 ns at ss_cold, D(40) 4.261 ns at ff_cold, lock steps 61.3 to 72.4 ps,
largest step 108.7 ps (ss_hot).

## 3. What is left open

- The margins are thin. Mismatch (3 sigma of D, about 85 ps for a stage sigma of 10 ps) eats most of the D(40)
  and D(0) margins. On the re-centred, drawn line the margins with mismatch and wiring spread are still short
  (pending recentre_margin, docs/notes/dr11-recentre.md).
- The lock-step row holds only where each corner's lock code falls. The linear grade puts the step at about 74 ps
  at every lock code from tt to ff; a supply or temperature between the corners moves the lock code, and with it
  the step. The crossings show it on the drawn line: 76.5 and 78.9 ps at the two fast crossings (OCI-1, pending
  crossing_lock_step).
