# DR-11: re-centring the line on its drawn wiring

## 1. Symptom
The first cut's line (res_high_po 0.35 x 2.22 um, units 0.45 to 0.80 um, inner node 1.5 fF and tap 6 fF of
estimated wire) met every line row with thin margins (D(0) 3.781 ns at ss_cold, D(40) 4.261 ns at ff_cold, CI-1).
With the drawn line's wiring in the schematic it no longer starts below one period where it is slowest:

| netlist (same sizes as the first cut) | D(0) ss_cold | D(40) ff_cold | run |
|---|---|---|---|
| first cut, first wiring estimate (7.7 fF a node, 0.9 fF more on taps, taps' outside wires 6 fF) | 4.371 ns | 4.585 ns | scratch `line` runs, estimate schematic |
| the extracted line's wiring as estimate (9.77 fF a node) | 4.508 ns | 4.658 ns | scratch run, codes 0 and 40 |

## 2. Cause
Every loaded node carries 9.77 fF of drawn wiring (docs/notes/dline-layout.md), where the first cut held 1.5 fF on
inner nodes. Measured here, one fF more on every node moves D(0) at ss_cold by about 66 ps and D(40) at ff_cold by
about 35 ps (the two estimate runs above, 2.07 fF apart). Fixed capacitance lowers the ratio of the line's range to
its start, D(40, ff_cold) / D(0, ss_cold), which the two line rows need at 1.078 or more with no margin, and at
about 1.18 with the plan's margins. Those margins, measured here:
- mismatch: sigma of D(0) at ss_cold 28.7 ps over 8 seeds (scratch run, codes 0 and 40, a linearly graded
  0.675 to 1.2 um line on the estimate), so 3 sigma is 86 ps;
- the wiring's +-14 % (DR-13) on the line's 9.77 fF a node and the taps' outside 6 fF: about 118 ps of D(0) at
  ss_cold and 63 ps of D(40) at ff_cold.
So D(0) at ss_cold must sit at or below 3.646 ns and D(40) at ff_cold at or above 4.318 ns.

Three things bind together:
- the unit's off-state capacitance (overlap and depletion, about 0.66 fF per um of unit length on a node, from
  two runs 5 um of total length apart): every unit that adds range adds start delay too;
- the step's corner ratio: a unit's step at ss_hot is 1.33 (res_high_po 1 um) to 1.45 (0.5 um) times its step
  at ff_cold, and each corner's step next to its own lock code must stay within 75 ps;
- the start's corner spread, D(0) ss_cold / ff_cold = 1.86 to 1.94 over every sizing tried: the resistor's own
  corner goes with the slow corner (res high at ss), and the inverter and its slow input edge carry the rest.

## 3. Attempts
1. Linear grades on the estimate schematic (scratch configuration, codes 0 and 40, then the `line` bench at four
   corners). Resistor 0.5 to 2.22 um, units scaled 1.2 to 2.2 times, inverter 2/4, 3/6, 3/4.5 and 4/8 um, the
   samplers' and the phase detector's input inverters halved. Best ratio 1.28 (units 0.99 to 1.76 um, resistor
   0.4 um), but with a linear grade the steps next to lock then reach 79 to 89 ps (ss_hot 89 ps, max step 127 ps,
   resistor 0.5 um, units 0.81 to 1.44 um). A linear grade can't hold the lock steps and the range together.
2. A graded profile from a fitted model (each corner's step a + b L from two `line` runs, start delay shifting
   with total unit length), optimised for the largest margins with every lock step under 74 ps: the best margins
   the model allowed were about 30 ps each, at resistor 1.2 um. Drawn and extracted (`signoff run
   signoff/dline.toml`, run dl1): D(0) at ss_cold 4.042 ns, over the row: the extracted line ran 6 % slower than
   the estimate schematic (D(0) at tt 2.745 against 2.590 ns, same sizes), from the drawn inverters' finger
   junctions and the couplings the estimate leaves out.
3. Resistor and profile scanned on the drawn, extracted line itself (each variant drawn by layout/dline.py and
   extracted; codes 0 and 40 at ss_cold and ff_cold):

| resistor um | units at knots 0, 8, 16, 24, 32, 39 (um) | D(0) ss_cold | D(40) ff_cold | ratio |
|---|---|---|---|---|
| 1.2 | 0.585 0.585 0.645 0.83 0.885 1.075 | 4.042 | 4.279 | 1.059 |
| 0.9 | same | 3.765 | 3.948 | 1.049 |
| 0.9 | 0.70 0.70 0.75 0.85 0.885 1.075 | 3.876 | 4.174 | 1.077 |
| 0.8 | 0.72 0.72 0.77 0.90 0.96 1.19 | 3.862 | 4.220 | 1.093 |
| 0.7 | 0.75 0.75 0.80 0.94 1.00 1.24 | 3.828 | 4.222 | 1.103 |
| 0.6 | 0.78 0.78 0.83 0.97 1.04 1.29 | 3.788 | 4.211 | 1.112 |
| 0.5 | 0.81 0.81 0.86 1.01 1.08 1.33 | 3.747 | 4.197 | 1.120 |

The chosen line: resistor 0.6 um with a three-level grade (units 0.725 to 0.735 um at codes 0 to 13, where
ss_cold and ss_hot lock; 0.93 to 0.945 um at 16 to 28, where tt locks; 1.12 to 1.20 um at 31 to 39, where ff_cold
locks; short ramps between), set from the resistor-0.6 um profile's measured step per unit length at each code
and corner (its `line` runs on the extracted line: the ss_hot and ff_cold steps next to lock read 77 ps there).
The samplers' and the phase detector's input inverters were halved with it (4 fF less on every tap).

On the drawn, extracted line (CI-5: `signoff run signoff/dline.toml` in the clean-clone CI run of commit 73587d9,
SIGNOFF PASS; CI-2, on commit 70eed07, gave the same figures):

| corner | D(0) ns | D(40) ns | largest step ps | lock code | step next to lock ps |
|---|---|---|---|---|---|
| tt | 2.532 | 5.313 | 92.8 | 24 | 72.8 |
| ss_hot | 3.338 | 6.926 | 117.6 | 9 | 72.0 |
| ss_cold | 3.766 | 7.105 | 113.5 | 4 | 66.7 |
| ff_cold | 1.953 | 4.167 | 73.7 | 38 | 73.7 |

Every line row is met: D(0) at ss_cold 84 ps under 3.85 ns, D(40) at ff_cold 17 ps over 4.15 ns, every step
within 120 ps (2.4 ps of margin at ss_hot), the steps next to lock within 75 ps (1.3 ps at ff_cold).

## 4. What stays open
The re-centring targets are not met: with 3 sigma of mismatch (86 ps) and +14 % on the wiring (about 118 ps),
D(0) at ss_cold reaches about 3.97 ns, over 3.85 though still under one period, so the loop still starts below T;
with 3 sigma and -14 %, D(40) at ff_cold falls to about 4.0 ns, under 4.15 ns, where the fast corner may not
reach one period. Power at tt with the re-centred line is 2.066 mW for the analog blocks (CI-5,
docs/notes/power.md). Listed as `recentre_margin` in signoff/pending, with these three attempts. DR-13's scaled
runs (`make dr13`, OCI-1, docs/notes/outside-ci-runs.md) measure the wiring's part: x 1.14 at ss_cold gives D(0)
3.865 ns, 15 ps over, and x 0.86 at ff_cold gives D(40) 4.116 ns, 34 ps under. What would move it: a unit whose off state holds less capacitance for its on-state
step (the depletion under a long gate is most of the start delay the units add), or less fixed wiring on each
node than this floorplan's 9.8 fF (its poly strip's outline and the VAR crossings are most of it).

