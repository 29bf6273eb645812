# bittap review table

Each finding of the design review, and each case of the second review of the plan, with the test or run that
covers it and its result now. Results name the run that made them (CI's `signoff run signoff/bittap.toml`, or
a `signoff sim ... --corner C` while designing); figures are schematic (no block is drawn yet).

## Design review (DR-1 to DR-10)

| finding | test or run | result now |
|---|---|---|
| DR-1 line range and step can't both close with equal units | `line` bench at the four corners; project rows `line_max_step`, `line_lock_step`, `line_d0`, `line_d40`; note docs/notes/dr1-line-stage.md | RESULT_DR1 |
| DR-2 from reset the loop can't climb at the fast corner | HALF flag in the phase detector and the controller's climb; `lock` from reset at every corner (rows lock_time, no_harmonic_lock); `bbpd` sweeps D over (0, 1.5 T) for HALF (row `bbpd_wrong`) | RESULT_DR2 |
| DR-3 the NAND arbiter re-decides on the falling edges | first-grant hold latch read on the falling CK edge; `bbpd` skew sweep at every corner, row `bbpd_wrong` | RESULT_DR3 |
| DR-4 loop latency against the 4-cycle step | decision to step in 2 cycles (rtl/dll_ctrl.sv, checked by `ctrl_smoke`); `lock` prints codes_after_lock, row `lock_codes` (2 expected) | RESULT_DR4 |
| DR-5 bit 0 retimed on the edge that re-clocks its sampler | retime plan in spice/bittap.sp; `codes` at every corner (row thermometric) with the PHI0-to-CK skew (row `ck_skew`) | RESULT_DR5 |
| DR-6 PHI0 not shaped like the other taps | lead-in stage in spice/dline.sp, dummy loads on PHI8; `dnl` at every corner with 20 seeds; `bbpd` offset | RESULT_DR6 |
| DR-7 locked error is a full step plus the offset | `dnl` trim search finds both codes of the limit cycle and reports the worse (rows dnl, dnl_stretch) | RESULT_DR7 |
| DR-8 short pulses decode several LSB wrong with the zero-count rule | decode of the first 0-to-1 transition (bittap/decode.py), pytest cases in tests/cases/decode_cases.json | RESULT_DR8 |
| DR-9 controller power under-budgeted | clock-gate enable in rtl/dll_ctrl.sv; `power` with the controller as cell transistors | RESULT_DR9 |
| DR-10 CI past its 30-minute aim | trim searches on short runs, `codes` one edge every two cycles; CI prints its run time | RESULT_DR10 |

## Second review of the plan (cases found by reading; none simulated by the reviewer)

| case | held for the plan? | fix and test | status |
|---|---|---|---|
| 1. Start-up hands over to UP near D = T/2 where UP reads 0 (45 % duty), so the loop runs back to code 0 | yes: with a duty under 50 %, D between duty x T and T - duty x T puts PHI8's pulse wholly between two PHI0 pulses; the hold latch never closes, the last grant at the falling CK edge is REF's, UP = 0 | the controller takes twelve more up-steps after HALF first reads 0, whatever HALF and UP say, before handing over (rtl/dll_ctrl.sv; `ctrl_smoke` checks the boost); benches `lock_d45` and `lock_d55` lock from reset with 45 % and 55 % duty at ff_cold, where D(0) is nearest T/2 (rows lock_d45_*, lock_d55_*) | RESULT_C1 |
| 2. Loading a stored code whose delay is just above T makes the start-up climb run away from lock | yes: load did not end the climb, and HALF = 1 for D just above T drives the register up to 2T | `load` now presets the register and goes straight to tracking UP (rtl/dll_ctrl.sv, checked by `ctrl_smoke`); the integration rule (a stored code within 0.6 T to 1.4 T, otherwise reset without load) is in the controller's header; `step` loads the limit cycle's upper code (D > T) and `codes` and `power` the lower one, each at reset release | RESULT_C2 |
