# step_slip at ff_cold: five cycles counted before the supply step

## Symptom
The `step` bench read 5 slips at ff_cold (FIX-1, commit 220b76c) and 0 at the other three corners, with the
line error through the step and its return at most 187 ps and recovery in 3 cycles. A slip of one whole cycle
with an error of 187 ps at most can't be: a cycle outside 0.5 T to 1.5 T is at least 2 ns off.

## What it is
Run STEP-1: `signoff sim signoff/bittap.toml step --corner ff_cold` on commit 43da1b5 (trim search lo 37,
hi 38, 38 loaded; slips 5, recovery 3 cycles, step_error_max 186.7 ps, as FIX-1). Its `step.txt` read with
`bittap.measure`'s own functions, every cycle outside 0.5 T to 1.5 T listed:

| cycle | PHI0 edge (ns) | D (ns) |
|---|---|---|
| 0 | 1.36 | 1.963 |
| 1 | 5.36 | 1.963 |
| 2 | 9.36 | 1.967 |
| 3 | 13.36 | 1.962 |
| 4 | 17.36 | 1.964 |

Cycle 5 (21.36 ns, D 3.417 ns) is the preset's cycle, and from cycle 6 (25.57 ns) D is 4.03 ns. The supply step
starts at 44 ns. The five cycles are the bench's start: the register sits at code 0 through reset until `load`
presets code 38 on the first clock edge out of reset (near 21.5 ns, the header of benches/step.sp), and at ff_cold the
line's code-0 delay is 1.96 ns, just under T/2 (the `line` bench gives D(0) 1.953 ns there on the drawn line).
At the other corners D(0) is above T/2, so the same cycles were never counted.

## Cause and fix
A measurement fault: `measure_step` counted cycles outside 0.5 T to 1.5 T over the whole run, where the row is
"cycle slips through a 100 mV supply step and its return". The slips are now counted from the start of the
first supply edge to the end of the run, the same span that `step_error_max_ps` and the recovery already read.
The cycles before the step that are outside the range are printed as `out_before_step` (5 at ff_cold, judged
by no row), so nothing is hidden. Re-measured from STEP-1's `step.txt`: slips 0, out_before_step 5, recovery 3,
step_error_max 186.7 ps. The circuit is unchanged; the test `test_step_counts_slips_from_the_step_on` keeps
an out-of-range cycle before the step in its data and checks that it is printed and not counted.
