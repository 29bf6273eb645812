# step_slip: what the step bench counts

## Slips
The row `step_slip` counts cycle slips through a 100 mV supply step and its return: a phase-detector decision
taken on the wrong pair of edges, or a line delay outside 0.5 to 1.5 periods. `measure_step` counts both, from
the start of the first supply edge to the end of the run, and a cycle that shows both counts once. It prints
each part as a figure of its own.

The detector compares pair n, FB = PHI8 edge n against REF = PHI0 edge n+1 (spice/bbpd.sp). Its hold latch
keeps the first grant, and the UP flop takes the latch on the first falling CK edge after REF. UP then holds
until the next falling edge, and the measure reads it half a period after the first, at the rising CK edge
where the controller's synchroniser takes it (rtl/dll_ctrl.sv). UP = 1 (FB first, the line short) is right when
REF - FB is positive. A decision is judged where |REF - FB| exceeds the detector's offset budget of 15 ps by a
margin of 15 ps more, so above 30 ps. The margin covers the deck's time step (xtrtol 7 with a 40 ps limit reads
D up to 17 ps off a 10 ps-step reference) and the trip points of the detector's input inverters, which differ
from the vdd/2 at which the measure reads the edges.

Each decision is judged against its own pair's spacing, REF - FB, and not against T - D. While the supply moves,
the lead-in stage changes PHI0's period, so REF - FB differs from T - D by that change. The detector is given
REF - FB, so a UP that disagrees with it is the detector's fault. The bench prints the change as
`phi0_period_change_max_ps`.

The bench saves UP (the top-level node `up`) and the register code (counted from the VAR lines as
benches/lock.inc counts it) into `step.txt`. A missing `up` or `code` column fails the measure, and so does a
UP that is not at a logic level where it is read, or a run with no decision beyond 30 ps to judge.

## Figures
STEP-2 and STEP-3 (defined under Runs) give no slip of either kind. The table lists each figure with the run
that made it.

| figure | STEP-2 (tt) | STEP-3 (ff_cold) |
|---|---|---|
| trim lo, hi (loaded code) | 23, 24 (24) | 37, 38 (38) |
| slips | 0 | 0 |
| wrong_decisions | 0 | 0 |
| out_of_range | 0 | 0 |
| decisions_judged (of the 126 pairs from the step on) | 69 | 63 |
| out_before_step | 0 | 5 |
| recovery_cycles (one phase of the limit cycle) | 4 | 3 |
| step_error_max_ps | 220.9 | 186.7 |
| phi0_period_change_max_ps | 8.7 | 8.3 |
| code_min, code_max | 20, 24 | 34, 38 |

The judged pairs lie 43 to 219 ps (tt) and 45 to 187 ps (ff_cold) from a tie. The pairs within 30 ps that
were not judged (57 at tt, 63 at ff_cold) also all agree with their sign in these runs, which have no
mismatch. They do not test the offset, which the phase detector's own small-skew bench does.

The pairing was checked on the same files, read with `bittap.measure`'s own functions. UP changes 167 to
213 ps (tt) and 117 to 147 ps (ff_cold) after a falling CK edge, so the reading, 2 ns after that edge, is clear
of every UP edge. The falling CK edge that takes
a pair's decision comes at least 1.76 ns after the later of its two edges. Read as the next pair's decisions,
the same readings disagree with the sign 13 times (tt) and 7 times (ff_cold). Read as the decisions of the pair
before, they disagree once (tt) and 7 times (ff_cold). The count at tt is low because the register steps once
every four cycles, so the sign seldom changes between neighbours. That reading is taken after the hold latch
has decided the next pair, so it can't hold this one's decision. With 30 ps of margin T - D and REF - FB never
ask for opposite signs here, because PHI0's period moves by 9 ps at most.

At ff_cold the five cycles before the step that lie outside 0.5 to 1.5 periods also read UP = 0 with FB 2.04 ns
ahead of REF. At code 0 there D is under T/2, where the detector's pairing does not hold (spice/bbpd.sp,
"Range"). These cycles come before the step and are judged by no row.

## The five cycles before the step at ff_cold
The `step` bench used to read 5 slips at ff_cold (FIX-1, commit 220b76c) and 0 at the other three corners, with
the line error through the step and its return at most 187 ps and recovery in 3 cycles. A cycle outside 0.5 T
to 1.5 T is at least 2 ns off, which an error of 187 ps at most can't give.

STEP-1's `step.txt`, read with `bittap.measure`'s own functions, gives the cycles outside 0.5 T to 1.5 T in the
table below.

| cycle | PHI0 edge (ns) | D (ns) |
|---|---|---|
| 0 | 1.36 | 1.963 |
| 1 | 5.36 | 1.963 |
| 2 | 9.36 | 1.967 |
| 3 | 13.36 | 1.962 |
| 4 | 17.36 | 1.964 |

Cycle 5 (21.36 ns, D 3.417 ns) is the preset's cycle, and from cycle 6 (25.57 ns) D is 4.03 ns. The supply step
starts at 44 ns. The five cycles are the bench's start. The register sits at code 0 through reset until `load`
presets code 38 on the first clock edge out of reset (near 21.5 ns, the header of benches/step.sp), and at
ff_cold the line's code-0 delay is 1.96 ns, just under T/2 (the `line` bench gives D(0) 1.953 ns there on the
drawn line). At the other corners D(0) is above T/2, so the same cycles were never counted.

This was a measurement fault. `measure_step` counted cycles outside 0.5 T to 1.5 T over the whole run, where the
row reads the supply step and its return. Slips are now counted from the start of the first supply edge to the
end of the run, the same span that `step_error_max_ps` and the recovery read. The cycles before the step that
are outside the range are printed as `out_before_step`. STEP-1's `step.txt`, measured again then, gave slips 0,
out_before_step 5, recovery 3 and step_error_max 186.7 ps. The circuit is unchanged.

## Runs
- **STEP-1**: `signoff sim signoff/bittap.toml step --corner ff_cold` on commit 43da1b5, the deck before UP and
  the code were saved (trim lo 37, hi 38, 38 loaded). Its `step.txt` has no `up` column, so the present
  measure can't read it.
- **STEP-2**: `signoff sim signoff/bittap.toml step --corner tt --out build/signoff/h2.step_head_tt -j 1`, in
  an export of commit 5a0f671 (`git archive`, then `make build`) with this `benches/step.sp`, which saves UP and
  the VAR lines, and this `bittap/measure.py`. Extracted line, no mismatch (the run's header sets
  MC_MM_SWITCH 0).
- **STEP-3**: the same at `--corner ff_cold` (`build/signoff/h2.step_head_ff_cold`).
