# bittap review table

Each finding of the design review, and each case of the second review of the plan, with the test or run that
covers it and its result now. Results name the run that made them (CI's `signoff run signoff/bittap.toml`, or
a `signoff sim ... --corner C` while designing); figures are schematic (no block is drawn yet). The runs CI-1, step-2, power-3 and design-1 are named in the README.

## Design review (DR-1 to DR-10)

| finding | test or run | result now |
|---|---|---|
| DR-1 line range and step can't both close with equal units | `line` bench at the four corners; project rows `line_max_step`, `line_lock_step`, `line_d0`, `line_d40`; note docs/notes/dr1-line-stage.md | met at the four corners (CI-1, schematic): D(0) 3.781 ns at ss_cold, D(40) 4.261 ns at ff_cold, largest step 108.7 ps (ss_hot), lock step 61 to 72 ps; run by `make design` outside CI (signoff/extra/design.toml), as the stock ngspice can't hold it in CI's time |
| DR-2 from reset the loop can't climb at the fast corner | HALF flag in the phase detector and the controller's climb; `lock` from reset at every corner (rows lock_time, no_harmonic_lock); `bbpd` sweeps D over (0, 1.5 T) for HALF (row `bbpd_wrong`) | met: lock from reset in 53 to 141 cycles, 0.994 to 1.004 periods, at every corner, ff_cold (D(0) = 2.03 ns, nearest T/2) included (CI-1); HALF correct over the D sweep, 0 wrong decisions at every corner |
| DR-3 the NAND arbiter re-decides on the falling edges | first-grant hold latch read on the falling CK edge; `bbpd` skew sweep at every corner, row `bbpd_wrong` | met: 0 wrong decisions at every corner over +-1.8 ns of skew (CI-1); offset -1 ps without mismatch. With mismatch it was about 7 ps sigma at tt and 9.5 ps at ss_hot in a scratch Monte Carlo on slower edges than the taps'; the 15 ps budget is not yet shown on the line's taps |
| DR-4 loop latency against the 4-cycle step | decision to step in 2 cycles (rtl/dll_ctrl.sv, checked by `ctrl_smoke`); `lock` prints codes_after_lock, row `lock_codes` (2 expected) | met: two codes over the last 32 cycles at every corner, settled error 51 to 53 ps (CI-1) |
| DR-5 bit 0 retimed on the edge that re-clocks its sampler | retime plan in spice/bittap.sp; `codes` at every corner (row thermometric) with the PHI0-to-CK skew (row `ck_skew`) | met: 0 bubbles in 64 edges at every corner; PHI0-to-CK skew at most 92 ps (ff_cold). It had been 270 ps at tt before CK moved to the lead-in stage's inner node (docs/notes/dr5-ck-skew.md) |
| DR-6 PHI0 not shaped like the other taps | lead-in stage in spice/dline.sp, dummy loads on PHI8; `dnl` at every corner with 20 seeds; `bbpd` offset | built: PHI0 from a lead-in stage, equal loads on PHI0 and PHI8; the dnl figures below include it |
| DR-7 locked error is a full step plus the offset | `dnl` trim search finds both codes of the limit cycle and reports the worse (rows dnl, dnl_stretch) | open: worst of 20 seeds 0.158 (tt), 0.150 (ss_hot), 0.152 (ff_cold) LSB, met; ss_cold 0.360 LSB in sample 7, where the trim took a decision of UP = 0 at T - 132 ps (the other 19 seeds <= 0.124). Listed in signoff/pending |
| DR-8 short pulses decode several LSB wrong with the zero-count rule | decode of the first 0-to-1 transition (bittap/decode.py), pytest cases in tests/cases/decode_cases.json | met: 32 decode cases (tests/cases/decode_cases.json), pulses of T/4 to 3T/4 on taps and in the wrap bin, bubbles and garbled words, all in pytest |
| DR-9 controller power under-budgeted | clock-gate enable in rtl/dll_ctrl.sv; `power` with the controller as cell transistors | open: the enable that the flow maps to the kit's clock gate is in the RTL; the controller is not yet cell transistors, so `power` (1.63 mW at tt, power-3) leaves it out (pending power_controller) |
| DR-10 CI past its 30-minute aim | trim searches on short runs, `codes` one edge every two cycles; CI prints its run time | open: CI runs the stock ngspice build, about 3 s of CPU a nanosecond of the whole circuit with KLU; the estimate is about 100 minutes on 8 cores, far above the 30-minute aim and close to CI's 120-minute limit (pending ci_time, docs/notes/ci-time.md) |

## Second review of the plan (cases found by reading; none simulated by the reviewer)

| case | held for the plan? | fix and test | status |
|---|---|---|---|
| 1. Start-up hands over to UP near D = T/2 where UP reads 0 (45 % duty), so the loop runs back to code 0 | yes: with a duty under 50 %, D between duty x T and T - duty x T puts PHI8's pulse wholly between two PHI0 pulses; the hold latch never closes, the last grant at the falling CK edge is REF's, UP = 0 | the controller takes twelve more up-steps after HALF first reads 0, whatever HALF and UP say, before handing over (rtl/dll_ctrl.sv; `ctrl_smoke` checks the boost); benches `lock_d45` and `lock_d55` lock from reset with 45 % and 55 % duty at ff_cold, where D(0) is nearest T/2 (rows lock_d45_*, lock_d55_*) | fixed: lock from reset at ff_cold with 45 % and with 55 % duty, 141 cycles each, 1.004 periods (design-1, outside CI: `make design`); `ctrl_smoke` checks the boost (0 failures) |
| 2. Loading a stored code whose delay is just above T makes the start-up climb run away from lock | yes: load did not end the climb, and HALF = 1 for D just above T drives the register up to 2T | `load` now presets the register and goes straight to tracking UP (rtl/dll_ctrl.sv, checked by `ctrl_smoke`); the integration rule (a stored code within 0.6 T to 1.4 T, otherwise reset without load) is in the controller's header; `step` loads the limit cycle's upper code (D > T) and `codes` and `power` the lower one, each at reset release | fixed: `ctrl_smoke` checks that load ends the climb; `step` loaded hi (D > T) at reset release and recovered at every corner (0 slips), `codes` loaded lo (0 bubbles) |
