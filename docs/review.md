# bittap review table

Each finding of the design review, and each case of the second review of the plan, with the test or run that
covers it and its result now. Results name the run that made them; CI-5, CI-4 and CI-3 are named in the README, CI-2 and FIX-1 in its
history (the line drawn and extracted, the other blocks schematic; CI-3 to CI-5 repeat their figures but
step_slip at ff_cold); POW-1 and STEP-1 in docs/notes/power.md and docs/notes/step-slips.md; CI-1, step-2, power-3 and design-1 were the
first cut's (schematic), named in the README's history. The first-round rows below keep the first cut's figures
where no later run replaced them, and say so.

## Design review (DR-1 to DR-10)

| finding | test or run | result now |
|---|---|---|
| DR-1 line range and step can't both close with equal units | `line` bench at the four corners; project rows `line_max_step`, `line_lock_step`, `line_d0`, `line_d40`; note docs/notes/dr1-line-stage.md | met on the drawn line, extracted, in CI (signoff/dline.toml, CI-2): D(0) 3.766 ns at ss_cold, D(40) 4.167 ns at ff_cold, largest step 117.6 ps (ss_hot), steps next to lock 66.7 to 73.7 ps; the first cut's schematic figures (CI-1) are in the history |
| DR-2 from reset the loop can't climb at the fast corner | HALF flag in the phase detector and the controller's climb; `lock` from reset at every corner (rows lock_time, no_harmonic_lock); `bbpd` sweeps D over (0, 1.5 T) for HALF (row `bbpd_wrong`) | met: lock from reset in 53 to 141 cycles, 0.994 to 1.004 periods, at every corner, ff_cold (D(0) = 2.03 ns, nearest T/2) included (CI-1); HALF correct over the D sweep, 0 wrong decisions at every corner |
| DR-3 the NAND arbiter re-decides on the falling edges | first-grant hold latch read on the falling CK edge; `bbpd` skew sweep at every corner, row `bbpd_wrong` | met: 0 wrong decisions at every corner over +-1.8 ns of skew (CI-1); offset -1 ps without mismatch. With mismatch it was about 7 ps sigma at tt and 9.5 ps at ss_hot in a scratch Monte Carlo on slower edges than the taps'; the 15 ps budget is not yet shown on the line's taps |
| DR-4 loop latency against the 4-cycle step | decision to step in 2 cycles (rtl/dll_ctrl.sv, checked by `ctrl_smoke`); `lock` prints codes_after_lock, row `lock_codes` (2 expected) | met: two codes over the last 32 cycles at every corner, settled error 51 to 53 ps (CI-1) |
| DR-5 bit 0 retimed on the edge that re-clocks its sampler | retime plan in spice/bittap.sp; `codes` at every corner (row thermometric) with the PHI0-to-CK skew (row `ck_skew`) | met: 0 bubbles in 64 edges at every corner; PHI0-to-CK skew at most 92 ps (ff_cold). It had been 270 ps at tt before CK moved to the lead-in stage's inner node (docs/notes/dr5-ck-skew.md) |
| DR-6 PHI0 not shaped like the other taps | lead-in stage in spice/dline.sp, dummy loads on PHI8; `dnl` at every corner with 20 seeds; `bbpd` offset | built: PHI0 from a lead-in stage, equal loads on PHI0 and PHI8; the dnl figures below include it |
| DR-7 locked error is a full step plus the offset | `dnl` trim search finds both codes of the limit cycle and reports the worse (rows dnl, dnl_stretch) | met on the drawn, re-centred line: worst of 20 seeds 0.157 (tt), 0.177 (ss_hot), 0.151 (ss_cold), 0.174 (ff_cold) LSB (CI-2); sample 7 at ss_cold, 0.36 LSB in the first cut, now 0.060 (DR-14's fix) |
| DR-8 short pulses decode several LSB wrong with the zero-count rule | decode of the first 0-to-1 transition (bittap/decode.py), pytest cases in tests/cases/decode_cases.json | met: 32 decode cases (tests/cases/decode_cases.json), pulses of T/4 to 3T/4 on taps and in the wrap bin, bubbles and garbled words, all in pytest |
| DR-9 controller power under-budgeted | clock-gate enable in rtl/dll_ctrl.sv; `power` with the controller as cell transistors | open: the enable that the flow maps to the kit's clock gate is in the RTL; the controller is not yet cell transistors, so `power` (1.63 mW at tt, power-3) leaves it out (pending power_controller) |
| DR-10 CI past its 30-minute aim | trim searches on short runs, `codes` one edge every two cycles; CI prints its run time | open: see DR-15 below (pending ci_time) |

## Second review of the plan (cases found by reading; none simulated by the reviewer)

| case | held for the plan? | fix and test | status |
|---|---|---|---|
| 1. Start-up hands over to UP near D = T/2 where UP reads 0 (45 % duty), so the loop runs back to code 0 | yes: with a duty under 50 %, D between duty x T and T - duty x T puts PHI8's pulse wholly between two PHI0 pulses; the hold latch never closes, the last grant at the falling CK edge is REF's, UP = 0 | the controller takes twelve more up-steps after HALF first reads 0, whatever HALF and UP say, before handing over (rtl/dll_ctrl.sv; `ctrl_smoke` checks the boost); benches `lock_d45` and `lock_d55` lock from reset with 45 % and 55 % duty at ff_cold, where D(0) is nearest T/2 (rows lock_d45_*, lock_d55_*) | fixed: lock from reset at ff_cold with 45 % and with 55 % duty, 141 cycles each, 1.004 periods (design-1, outside CI: `make design`); `ctrl_smoke` checks the boost (0 failures) |
| 2. Loading a stored code whose delay is just above T makes the start-up climb run away from lock | yes: load did not end the climb, and HALF = 1 for D just above T drives the register up to 2T | `load` now presets the register and goes straight to tracking UP (rtl/dll_ctrl.sv, checked by `ctrl_smoke`); the integration rule (a stored code within 0.6 T to 1.4 T, otherwise reset without load) is in the controller's header; `step` loads the limit cycle's upper code (D > T) and `codes` and `power` the lower one, each at reset release | fixed: `ctrl_smoke` checks that load ends the climb; `step` loaded hi (D > T) at reset release and recovered at every corner (0 slips), `codes` loaded lo (0 bubbles) |

## Second round (DR-11 to DR-19)

| finding | test or run | result now |
|---|---|---|
| DR-11 the drawn tile carries 10 to 16 fF more on every node | one tile drawn and extracted against the estimate, then the whole line (`signoff extract`, docs/notes/dline-layout.md); the line re-centred (docs/notes/dr11-recentre.md); `line` at every corner on the drawn line (signoff/dline.toml) and `power` at tt | tile: the sketch's comb extracted at 15.3 fF, the units turned across one poly strip 8.1 fF (+1.8 fF of the next tile); whole line 9.77 fF on each of 18 nodes. Re-centred (resistor 0.6 um, three-level grade, input inverters halved): every line row met on the drawn line (CI-2): D(0) 3.766 ns at ss_cold, D(40) 4.167 ns at ff_cold, largest step 117.6 ps, steps next to lock 66.7 to 73.7 ps. The re-centring targets with 3 sigma and +-14 % are not met (pending `recentre_margin`, three attempts). Power at tt 2.066 mW for the analog blocks (FIX-1, CI-3): over the 2.0 mW row, and over the 1.8 mW the issue allows them before the controller's 0.2 mW; the line takes 1.605 mW of it (POW-1, docs/notes/power.md); three attempts at the stage (POW-2) show the line's power times its start delay fixed by each node's fixed capacitance: pending `bittap:spec:power`, out of reach for this tile |
| DR-12 extraction drops the wires between the line and its loads; the PHI8 dummy's ideal 30 fF fails LVS | the taps' outside wires as estimated capacitors in spice/bittap.sp and benches/line.sp (6 fF each, equal on PHI0 to PHI8, PHIL 3 fF); the dummy as a real half-stage with 40 units; LVS | built; LVS matches (977 devices, 53 ports; CI-2); `line` on the extracted line with those loads met at four corners (CI-2); `dnl` on it: worst of 20 seeds 0.157 (tt), 0.177 (ss_hot), 0.151 (ss_cold), 0.174 (ff_cold) LSB, met at every corner (CI-2) |
| DR-13 one extracted netlist serves every corner | `make dr13` (signoff/extra/dr13.toml, layout/scale_caps.py): `line` at ss_cold with the extracted capacitors x 1.14 and at ff_cold x 0.86 | run once (OCI-1, docs/notes/outside-ci-runs.md): x 1.14 at ss_cold gives D(0) 3.865 ns, 15 ps over; x 0.86 at ff_cold gives D(40) 4.116 ns, 34 ps under. Both miss; the margin it asks for is the re-centring's, which is short (pending `recentre_margin`) |
| DR-14 the hold latch loses a race with the closer | self-timed closer in spice/bbpd.sp; `bbpd_small` (both starts, 20 seeds at ss_cold, rows bbpd_small_wrong and bbpd_small_start); `make bbpd-corners`; `dnl` at every corner | the race is gone: 0 start-dependent decisions in 80 samples at four corners on the first edges (docs/notes/dr14-bbpd-race.md), and dnl sample 7 at ss_cold now reads 0.060 LSB (CI-2). On the line's own tap edges and the halved inputs: wrong decisions at the +10 ps point in 3 of 20 samples, and one tie at a sample's own threshold that depends on the start (pending, both rows: the offset, not the race; three attempts at it in run BBPD-1 show it set by the input inverters' mismatch against the tap load). `lock` on seed 7 at ss_cold: 77 cycles, two codes, 124.0 ps (OCI-1, docs/notes/outside-ci-runs.md) |
| DR-15 the CI budget can't hold without new levers | the plan's levers and others, measured (docs/notes/ci-time.md); CI's printed time | open, under 50 minutes: CI-5 (the clean-clone run of commit 73587d9) printed 2191 s (36.5 minutes) on 8 cores, CI-4 and CI-3 (the same benches) 2279 s and 2624 s, over the 30-minute aim; about 320 CPU-minutes, and `lock` at ff_cold alone 26 CPU-minutes, over the 20-minute limit for one run. Four attempts recorded (the last: the line saves three vectors, the trim search guesses by temperature); the benches are at their rows' minimum lengths, so the next lever is the controller's climb (pending `ci_time`) |
| DR-16 CI fails on a new machine | `.ci/run` makes its own venv (numpy, pytest, matplotlib pinned) and runs in a clean clone with only PATH, PDK_ROOT, PDK, CI and an empty HOME | met: CI-2 to CI-5 ran so (CI-5's pytest: 283 passed) |
| DR-17 the line rows run outside CI | the line rows on the drawn line in signoff/dline.toml, in CI | met: `signoff run signoff/dline.toml` in CI-2 to CI-5, SIGNOFF PASS (DRC 0 in KLayout and Magic, LVS match, line rows at four corners, the layout fault caught by LVS) |
| DR-18 every bench forces the phase detector's start | `bbpd` reads decisions from the start opposite to the right one and again after a re-arm; `bbpd_small` runs both starts; the trim search reads the third decision, which the start can't reach (benches/dnl.sp) | met in `bbpd` at four corners; `bbpd_small`: one tie at a sample's threshold (above); `lock` from reset with the latch started at 1 (`make latch1`, OCI-1): ss_cold 77 cycles, 119.3 ps; ff_cold 145 cycles, 132.2 ps; the same as from 0 |
| DR-19 the README's figures are an older commit's; a falling-edge bubble at ss_cold | the README's table from CI-2 and FIX-1; `codes` prints each bubble's edge and words (bittap/measure.py) | the bubble is the next rising edge's correct word (00000001) inside the falling edge's window, at tt and ss_cold in CI-2: no sampler or retime margin (docs/notes/dr19-codes-bubble.md); thermometric on the fixed deck (FIX-1): 1 at tt, ss_hot and ss_cold, 0 at ff_cold, met; CI-2's deck had not held the preset (docs/notes/benches.md) |
