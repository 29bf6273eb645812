# DR-10, DR-15: CI's time on the stock ngspice

## 1. The simulator

`ngspice` on this machine is `/usr/local/bin/ngspice`, the stock ngspice-45 binary (compiled with KLU), called
directly: no wrapper, no other build. CI runs the same binary, and every figure below is the stock build's.

## 2. Budget ("bittap architecture", section "CI budget")

At most 240 CPU-minutes for the whole CI and 30 minutes on 8 cores here; no single run over 20 minutes. The
plan's whole-circuit share: lock 40, codes 28, step 40, power 5, dnl 56 CPU-minutes (all corners). At the last
review these took lock 87 (the longest run, ff_cold, 28 min), codes 56, step 62, power 8, dnl 86.

## 3. How the levers were measured

These runs, and those of sections 4 and 5, were made on the first cut (the line as a schematic, before it was
drawn), so their CPU figures compare the levers with each other; the decks have changed since, and sections 6 to 8
give the drawn line's figures.

A 60 ns window of the whole circuit (`bittap` with the controller in d_cosim), the register held at one code
(`load` high: code 20 at tt, 36 at ff_cold), IN pulsing from 20 ns, every tap saved; one ngspice process a run,
one thread, `rusage` at the end. Each lever changes one thing against the current settings (KLU, `.tran 40p`,
which is a 40 ps step limit). Accuracy: the rising edges of PHI0 to PHI8 after 12 ns (14 to 15 cycles)
against a reference run with a 10 ps step limit, and the line delay D = PHI8 - PHI0 edge k. The machine was
shared (load 6.5 to 8.5 on 8 cores): CPU seconds of the same work varied by about +-10 % from one run to the
next (the trtol=14 run is point for point the current one and took 7 % longer), so iteration counts
(deterministic) are given beside them, and savings under 15 % are not claimed. D is compared on the steady
cycles at the held code (8 cycles); the one cycle where the preset switches 36 VAR lines under an edge (ff_cold)
is left out of the D columns and named below.

| lever | corner | iterations | accepted / rejected points | transient CPU s | D against the 10 ps reference (mean, worst cycle) | taps, worst |
|---|---|---|---|---|---|---|
| current: KLU, 40 ps limit, trtol forced to 1 | tt | 18152 | 3123 / 1079 | 197 | +4.4, 4.8 ps | 4.8 ps |
| reference: 10 ps limit | tt | 23911 | 6359 / 145 | 285 | 0 | 0 |
| no step limit (100 ps) | tt | 18433 | 3110 / 1149 | 191 | +4.3, 4.8 ps | 4.7 ps |
| `.options trtol=14` | tt | 18152 | 3123 / 1079 | 210 | identical to current | 0 |
| `method=gear` | tt | 25593 | 4590 / 1881 | 291 | +8.4, 9.7 ps | 9.3 ps |
| `bypass=1` | tt | 18071 | 3134 / 1054 | 164 | +3.8, 4.5 ps | 4.1 ps |
| `set xtrtol=3` | tt | 12080 | 2083 / 344 | 134 | +7.8, 11.3 ps | 12.7 ps |
| `set xtrtol=7` | tt | 10116 | 1834 / 110 | 138 | +8.5, 11.2 ps | 12.9 ps |
| `set xtrtol=7`, 20 ps limit | tt | 14375 | 3230 / 0 | 161 | +1.8, 3.1 ps | 4.2 ps |
| current | ff_cold | 21544 | 3556 / 1257 | 222 | +3.4, 4.5 ps | 5.2 ps |
| reference: 10 ps limit | ff_cold | 25723 | 6424 / 267 | 265 | 0 | 0 |
| `bypass=1` | ff_cold | 21331 | 3538 / 1219 | 257 | +3.3, 5.1 ps | 5.6 ps |
| `set xtrtol=7` | ff_cold | 14309 | 1941 / 155 | 144 | +6.9, 17.2 ps | 18.6 ps |
| `set xtrtol=7`, 20 ps limit | ff_cold | 16013 | 3247 / 9 | 163 | +1.6, 1.7 ps | 2.2 ps |

What they show:

- **trtol is not what the decks run with.** Any deck with an XSPICE device (the controller's d_cosim and its
  bridges) has its trtol forced to 1 by ngspice ("Reducing trtol to 1 for xspice 'A' devices" in every log), so
  `.options trtol` does nothing (the trtol=14 run is identical, point for point). The control variable
  `xtrtol` overrides it. The dnl deck has no XSPICE device and runs at trtol 7 already.
- **The 40 ps step limit does not bind**: removing it changes neither the points nor the accuracy. The steps
  are set by the truncation error at trtol 1, and a quarter of the points are rejected.
- **xtrtol = 7 with a 20 ps step limit** takes steps that are never rejected: 21 % fewer iterations than the
  current settings at tt and D closer to the reference (1.6 ps against 4.5). On the window only: the whole lock
  run from reset at ff_cold with it was no cheaper (below), so the lock deck does not take it. Alone, xtrtol = 7 saves more (44 %
  fewer iterations) but puts D 7 to 9 ps long, up to 17 ps on one cycle at ff_cold: not acceptable for the
  locked delay or the DNL, acceptable for figures that read logic and cycle counts.
- The preset cycle at ff_cold (code 0 to 36 while an edge is in the line) is the exception: there D differs from
  the reference by 4 ps at the current settings, 17 ps with xtrtol = 7 and 22 ps with xtrtol = 7 and the 20 ps
  limit. In the locked loop one VAR line switches at a time; the full ff_cold lock runs below compare the
  figures themselves.
- **gear** is dearer and less accurate here. **bypass** moves nothing beyond 1 ps; its CPU saving (17 % at tt)
  did not show at ff_cold (+16 %, not run side by side): within this machine's noise, not claimed.

## 4. What the benches do after the levers

| bench | before | after the levers | why it keeps the figure |
|---|---|---|---|
| lock | 940 ns from reset; 16 pulses from cycle 170; trtol 1, 40 ps limit | trtol 1, 40 ps limit, bypass; IN pulses from reset, one every 3 T + 5 T/16 (2.1 T high, 1.2 T low); the deck stops itself once the last 60 cycles all had \|D - T\| <= 150 ps (checked every 8 cycles from 410 ns); never past `lock_cycles_max` (171) cycles of lock plus that window | bittap.measure converts the first 16 rising edges after lock, which fall at the 16 phases (k + 1/2) T/16; 60 cycles hold them (53) with the words' latency and decode window; delay_error_ps, codes_settled and settled_error_ps read the same cycles as before (after lock, at least 32; the last 32) |
| codes | trim search, then 590 ns: load released at 40 ns, edges from 60 ns | trim search, then 552 ns: load released at 14 ns, edges from 22 ns; xtrtol = 7 | the same 64 edges 62.5 ps apart, the register preset to lo; bubbles are logic, the skew row has 300 ps |
| step | trim search, then 592 ns: step at 80 ns | trim search, then 556 ns: step at 44 ns, 64 cycles after each edge; xtrtol = 7 | the register holds hi from reset release; slips and recovery cycles are logic and cycle counts |
| power | trim search, then 310 ns, two input periods | trim search, then 146 ns, one input period (45 to 145 ns) | whole input periods, locked from reset release |
| dnl | trim search from code 20: 3 to 5 runs of 3.5 cycles | first guess from the supply (CI-1's lock codes: 7 at 1.62 V, 23 at 1.8 V, 36 at 1.98 V): 2 runs when the guess is lo or hi (tt, measured), 3 when a code off | runs stay 3.5 cycles; the decision read is the third FB-REF pair's, which the hold latch's start can't reach (DR-18, reason in the deck) |

Later changes to these decks: `codes`, `step` and `power` hold `load` high to 26 ns, through the controller's reset
synchroniser, and `codes`' edges start at 34 ns (docs/notes/benches.md). The `dnl` trim search's first guess
also tells ss_hot from ss_cold by the temperature (DNL-2, section 8).

## 5. Measured after the changes (first cut)

All with `signoff sim signoff/bittap.toml BENCH --corner C` on the stock ngspice, on this shared machine, whose
per-nanosecond cost was about twice the review's during these runs (2.1 s of CPU a simulated ns at tt on the
held-code window, against 1.1 to 1.3 at the review): wall times here are not CI's, the counts are.

- `dnl` at tt, no mismatch (`--samples 0`): the guess 23 was lo; 2 trim runs (lo 23, hi 24; from code 20 the old
  search needed 3); dnl_lsb 0.137. 80 s wall for the process, set-up included.
- `lock` at ss_hot, with the first form of the early stop (16.25 ns pulses, 72 settled cycles, trtol 1 with the
  40 ps limit and bypass): the deck stopped itself at its first check, 458 ns (of 940 before), and signoff took
  the paused run's files as a normal end. lock_cycles 37 (CI-1: 53; the line has changed since), delay_periods
  1.0003, delay_error_ps 125, codes_settled 2, settled_error_ps 38, conv_error_lsb 0.562, 16 edges. 19.7 min of
  CPU on this machine (2.6 s a ns, set-up included).
  The conversion error is higher than CI-1's 0.250 because the 16 edges are now the first 16 after lock, while
  the loop is still closing in (D - T from -125 ps to +109 ps over the first 16 cycles, then the -33/+37 ps limit
  cycle), where CI-1 read them more than 100 cycles after lock. The row's words ("converted after lock") are
  kept; the figure is now the harder case of them.
- `lock` at ff_cold, the dearest corner, in full, the deck as committed (13.25 ns pulses, 60 settled cycles, trtol
  1, 40 ps, bypass): stopped itself at 826 ns, as the estimate below has it; lock_cycles 141, delay_periods
  0.9956, delay_error_ps 131, codes_after_lock 3, codes_settled 2, settled_error_ps 53, conv_error_lsb 0.251, 16
  edges. 45.2 min of CPU here, 3.28 s a ns against the review's 1.79 for the same settings: this machine ran
  1.83 times slower than at the review, as the tt window did (2.1 against 1.1 to 1.25), and bypass made no
  difference that shows. At the review's speed that is 24.6 min: **over the 20-minute limit**.
- The same lock run at ff_cold with xtrtol = 7 and a 20 ps limit, side by side with it: 3.6 s a ns over its
  first 602 ns (2157 s of CPU), against 3.28 for the run above over 826 ns; over matching 32 ns stretches,
  about 125 s against 90. The window's 26 % fewer iterations did not carry into the climb, where a VAR line
  switches every 4 cycles. Run to its end (826 ns, about 52.5 min of CPU, 16 % more than the run above), its
  figures against the committed settings': lock_cycles 141 (141), delay_periods 0.9952 (0.9956), delay_error_ps
  132.6 (131.4), settled_error_ps 54.7 (52.8), conv_error_lsb 0.2504 (0.2507): within 2 ps. Not taken, for cost.
- `power` at tt: trim search 2 runs (lo 23, hi 24), power_mw 1.310. 1.7 min for the trim process and 8.7 min for
  the 146 ns power process here, about 5.7 CPU-minutes at the review's speed: just over its budget of 5. The
  1.310 mW is the first cut's line; the drawn, re-centred line takes 2.066 mW (CI-5, docs/notes/power.md).


## 6. Estimate per bench (CPU minutes, all corners)

Model: CPU = set-up + simulated ns x cost a ns x lever factor, per ngspice process. From the review's own runs:
set-up 20 s a process; 1.25 s of CPU a ns at tt, ss_hot and ss_cold, 1.8 at ff_cold (its lock runs: 59 min for
three 940 ns runs, 28 min for ff_cold's); a trim run (3.5 cycles after `reset`) 11 s (86 min for 80 dnl samples
of 3 to 5 runs). Lever factors from the iteration counts and CPU above: codes' and step's xtrtol = 7 (0.70 tt and ss, 0.66 ff_cold); none for lock (measured in full at ff_cold: 1.0). Lock run lengths: the stop at
the first check (410 ns, then every 32 ns) after lock + 65 cycles, with CI-1's lock cycles at tt (89), ss_cold
(73) and ff_cold (141) and the measured 37 at ss_hot. Trim runs: 2 where the guess is the lock code (tt,
ff_cold: 2.5 allowing for mismatch), 3 at ss. Everything in this table is estimated, except where marked. The codes and step factors come from windows at a held code; the
lock runs showed that a window's saving can vanish over a whole run, so they want one full run each to stand.

| bench | tt | ss_hot | ss_cold | ff_cold | all | plan's budget | review |
|---|---|---|---|---|---|---|---|
| lock | 13.5 (634 ns) | 8.9 (410 ns) | 12.2 (570 ns) | 24.6 (826 ns; run measured, scaled to the review's speed) | 59 | 40 | 87 |
| codes | 9.1 | 9.3 | 9.3 | 12.1 | 40 | 28 | 56 |
| step | 9.1 | 9.3 | 9.3 | 12.1 | 40 | 40 | 62 |
| power | 5.7 (measured, scaled) | - | - | - | 6 | 5 | 8 |
| dnl (20 samples a corner) | 15.0 | 18.7 | 18.7 | 16.8 | 65 | 56 | 86 |
| whole circuit | | | | | 210 | 169 | 299 |

The longest single run is the lock at ff_cold: 826 ns, 24.6 minutes at the review's speed, over the 20-minute
limit. Over their budgets still: lock by about 19, codes by about 12, dnl by about 9 CPU-minutes; step is
within, power about 1 over. The whole-circuit share falls from 299 to about 210 CPU-minutes, which with the other rows'
budgets (bbpd and ctrl_smoke 13, drc/lvs/pex/faults 18, line on the drawn line 20, model/ctrl/flow 20) is about
281 against 240. Next levers, not taken yet: for lock at ff_cold, xtrtol = 7 (35 % less CPU on the window; D 3 ps longer on
steady cycles, which the locked delay's 131 of 150 ps may take, to be judged on a full run pair); xtrtol = 7
without the 40 ps limit in codes and step (not measured);
a first guess for the trim search that tells ss_hot from ss_cold (the temperature reaches the control block
only after a run, through a B source on `temper`). The lock run's length is now the climb (4 cycles a code,
the controller's) and the 16 pulses (53 cycles), which the bench can't shorten further.

## 7. CI-2: the first clean-clone run with the drawn line (commit 70eed07)

- Run: `env -i PATH PDK_ROOT PDK HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone, the stock ngspice 45,
  8 cores; `signoff run` on signoff/bittap.toml and signoff/dline.toml side by side (the Makefile's `signoff`).
- The first hour: 12 processes (the four `lock`, the four `codes` and the drawn line's four `line` runs) on 8
  cores. The drawn line's `line` bench took about 30 CPU-minutes a corner (348 ns), the schematic's with the
  same wiring as estimates about 17 under similar load: the extracted netlist (2,039 capacitors, the inverters
  as their drawn fingers) costs 1.5 to 2 times the schematic's time.
- From its 64th minute `step`, `codes`, `power` and `lock` ran beside it to check a deck fix
  (docs/notes/benches.md): 17 ngspice processes of 1.4 GB on 24 GB, and the kernel killed two of them for memory,
  CI-2's `lock` at ff_cold among them. Its printed time is therefore not CI's: over 100 minutes.
- Estimate for an uncontended run, from the CPU the runs took (set-up included): lock 4 x 30 to 45, codes and
  step 4 x 25 to 30 each, dnl 80 x 2 to 2.5, line 4 x 30, power, bbpd, bbpd_small, ctrl_smoke and the faults
  about 30: 650 to 760 CPU-minutes, 80 to 95 minutes on 8 cores, over the aim. Section 8 measures the benches
  alone and replaces this estimate.
- Attempts recorded: the first cut's cuts (KLU, shorter runs; this note's first part), the levers measured on
  60 ns windows and the benches' new forms (above), and the drawn line's CI-2. What would move it next: the
  `line` bench on fewer codes per run in parallel runs, a `lock` that stops once its 16 edges are read, and the
  whole-circuit benches' trim searches shared through one command bench.

## 8. The benches one at a time on a quiet machine, and two cuts (LINE-1, DNL-2)

Runs on commit 43da1b5 (copies of it for the variants), `signoff sim` on the stock ngspice 45, 2 to 9 processes
on this machine's 8 cores; CPU seconds by `/usr/bin/time` around `signoff sim` (its extraction and post script
included). The same benches took about half the CPU that CI-2 gave them under 12 to 17 processes (the
estimate above): that estimate was inflated by contention, and the per-bench figures here replace it.

| bench, corner | CPU s | simulated | note |
|---|---|---|---|
| lock, ff_cold | 1560 | 858 ns (stopped itself) | 1.82 s a ns; over the 20-minute limit for one run; lock_cycles 145, delay_error 132.2 ps |
| codes, ff_cold | 1097 | trim search (2 runs) and 552 ns | bubbles 0, skew_max 83.2 ps |
| step, ff_cold | 815 | trim search (2 runs) and 556 ns | run STEP-1 (docs/notes/step-slips.md) |
| line, ff_cold / tt | 699 / 560 | 348 ns | drawn line, extracted |
| dnl, ss_cold | 55 a sample | 2 or 3 runs of 14 ns | |
| bbpd / bbpd_small / ctrl_smoke, ss_cold | 31 / 8 a sample / 4 | | |

Set-up is not where the time goes: one ngspice process of the whole circuit parses in 3.1 s with the
`.spiceinit` that the sign-off tool writes (ng_nomodcheck, hsa compatibility), against 56 s without it; every
bench gets it, the command benches' logs included ("Compatibility modes selected: hs a").

Run LINE-1, the `line` bench's settings (ff_cold unless named; D(0), D(40), largest step, step next to lock):

| variant | CPU s | RSS | D(0) ns | D(40) ns | max step ps | lock step ps |
|---|---|---|---|---|---|---|
| committed: every node saved, 20 ps limit | 699 | 2.02 GB | 1.9534 | 4.1673 | 73.7 | 73.7 |
| three vectors saved, 20 ps | 695 | 1.26 GB | 1.9534 | 4.1673 | 73.7 | 73.7 |
| three vectors, 10 ps (reference) | 1044 | 1.26 GB | 1.9502 | 4.1660 | 73.9 | 73.9 |
| three vectors, 40 ps | 683 | 1.26 GB | 1.9640 | 4.1725 | 74.0 | 74.0 |
| three vectors, 100 ps | 1176 | 1.26 GB | 1.9982 | 4.1834 | 81.1 | 78.8 (lock code 37) |
| three vectors, 100 ps, tt | 299 (560 at 20 ps) | | 2.5833 (2.5321) | 5.3451 (5.313) | 96.3 (92.8) | 78.9 (72.8) |

- Taken: the line saves only the three vectors its control block reads. The figures are the same to the last
  digit, and a run's memory falls from 2.0 to 1.26 GB (CI-2 lost a run to the kernel's memory killer).
- Kept: the 20 ps limit. The 10 ps reference moves no figure by more than 3.2 ps. The 40 ps limit saves 2 % and
  moves D(0) by 11 ps. The 100 ps limit halves the time at tt, but it moves D(0) by 45 to 51 ps and the step
  next to lock by 5 to 6 ps, over its row; at ff_cold it is slower than 20 ps. Rejected.

Run DNL-2, the trim search's first guess: at the low supply the deck now reads the temperature (the `temp`
option, set by the header's .temp) and guesses 3 at -40 C and 8 at 125 C, where it guessed 5 for both. Two
mismatch samples at ss_cold: 2 runs each against 3 before, 111 CPU s against 133 for the pair, the same codes
(lo 2 and 3) and the same dnl_lsb (0.0830 and 0.0906). At ss_hot: 2 and 3 runs (lo 8 and 9).

Estimate for the whole CI on this machine, uncontended, from the table: lock about 77 (ff_cold 26, the others
about 17 each), codes 64, step 50, dnl 70, line 42, power 8, the short benches, layout checks and faults about
10: about 320 CPU-minutes, so at least 40 minutes on 8 cores, over the 30-minute aim and over the 240
CPU-minutes, with one run (lock at ff_cold) over 20 minutes. CI-3 to CI-5 (section 9) give the measured
figure.

Attempts at the 30-minute aim recorded so far: (1) the first cut's cuts (KLU, shorter runs); (2) the levers
measured on 60 ns windows and the benches' new forms; (3) the drawn line's CI-2 and its per-bench figures;
(4) the line's and the trim search's cuts (LINE-1, DNL-2). What would move it next, none of it a bench setting: the lock run is
the climb at four cycles a code (DR-4's loop latency; 145 cycles at ff_cold) plus the 53 cycles that hold its 16
conversions, so a shorter lock run needs a controller that climbs faster while far from lock; codes and step
are at their rows' minimum lengths (64 edges at one every two cycles; 60 cycles of recovery after each edge).

## 9. CI-3 to CI-5: the clean-clone runs of commits 40fac7b, f9966bc and 73587d9

`env -i PATH PDK_ROOT PDK HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone, the stock ngspice 45, 8
cores, nothing else running: exit 0, printed time **2624 s (43.7 minutes)**. The `spec` check took 2551 s on
bittap.toml and 1417 s on dline.toml, the two side by side (the Makefile's `signoff`). For its first 23 minutes 12
ngspice processes shared the 8 cores (four `lock`, four `codes`, the drawn line's four `line`), 16 GB in use; a
`line` run at ff_cold had taken 15.7 CPU-minutes after 23 minutes there, against 11.6 for the whole run alone
(LINE-1), so sharing costs CPU as well as time. `lock` at ff_cold was the last long run (it ended between 33 and 41
minutes of wall time), then the `dnl` samples and `power`. Per-bench CPU is not printed by the sign-off tool; the table of
section 8 gives it bench by bench.

Against the budget: over the 30-minute aim, over the 240 CPU-minutes (about 320), and one run over 20 minutes.
`ci_time` stays pending with these figures.

CI-4, the same run on commit f9966bc (the same benches; comments, notes and pending's reasons changed): exit 0,
every figure the same as CI-3's, printed time **2279 s (38.0 minutes)**; `spec` 2204 s on bittap.toml and 1172 s on
dline.toml. Both ran with nothing else on the machine; the 345 s between them, for the same simulations, is read as the
spread of this machine's speed from one run to the next (not measured otherwise).

CI-5, the same run on commit 73587d9 (the step measure's mask shared, pending's reasons): exit 0, every figure the
same as CI-4's, printed time **2191 s (36.5 minutes)**; `spec` 2119 s on bittap.toml and 1070 s on dline.toml.

## 10. CI-6: the clean-clone run of commit 5c0eb48

The same run, nothing else on the machine: exit 0, printed time **2739 s (45.6 minutes)**; `spec` 2661 s on
bittap.toml. Two changes lengthen it. `bbpd_small` runs its 20 seeds at four corners instead of ss_cold alone, on
six of the line's 40-unit half-stages a run (DR-24), and `lock` runs to 64 cycles after its event (DR-20), 229
cycles at ff_cold against 205. The run folders' times, read from their files' first and last writes, add up to 426
minutes on a machine loaded 8 to 12 deep. They are wall times under that load, not CPU-minutes.

The table lists each bench's sum over its runs.

| bench | minutes, all runs |
|---|---|
| lock | 103.3 (ff_cold 36.2) |
| codes | 75.4 |
| line (dline.toml) | 74.1 |
| dnl | 73.2 |
| step | 47.3 |
| bbpd_small | 44.6 |
| power, bbpd, ctrl_smoke | 8.4 |

CI-7, the same run on commit 54cce6f (text and a test helper changed): exit 0, every figure the same as CI-6's,
printed time **3096 s (51.6 minutes)**. The 357 s between the two, for the same simulations, is again read as the
machine's spread from one run to the next.

`ci_time` stays pending with these figures. A landing machine twice as slow would take 92 to 104 minutes, within
CI's 120 with little margin.

## 11. CI-8: the clean-clone run of commit 324b4fe

The same run, nothing else on the machine. Commit 324b4fe gives the phase detector's hold latch its reset and
lengthens `bbpd_small`'s runs from 3.8 to 4.4 ns. Printed time **3081 s (51.4 minutes)**; `spec` took 2993 s on
bittap.toml. The run exited 2, because the pending row of `bbpd_small_start` no longer had a failure under it;
every figure was measured. The run folders' times, read as in section 10, add up to 490 minutes.

The table lists each bench's sum over its runs.

| bench | minutes, all runs |
|---|---|
| lock | 120.5 (ff_cold 41.7) |
| line (dline.toml) | 93.5 |
| codes | 87.1 |
| dnl | 76.2 |
| step | 53.6 |
| bbpd_small | 50.1 |
| power, bbpd, ctrl_smoke | 8.6 |

`bbpd_small` took 5.5 minutes more than in CI-6, about what its longer runs predict (16 %). The other benches ran
the same simulations as in CI-6, apart from the detector's added devices, and took 10 to 26 % longer. Their wall
times under this load spread that much from one run to the next (section 10, CI-6 against CI-7).

CI-9, the same run on commit 56ef400 (the stale pending row removed, text and comments changed): exit 0, every
figure the same as CI-8's, printed time **2883 s (48.1 minutes)**; its run folders add up to 462 minutes, `lock` at
ff_cold 40.3 of them. `ci_time` stays pending with these figures. A landing machine twice as slow would take
about 96 to 103 minutes, within CI's 120 with little margin.

## 12. CI-10: the clean-clone run of commit 4c65bbd

The same run, nothing else on the machine, with the rest of the specification built: the `model` bench at four
corners, the controller's bench and reset test (`ctrl`, no corners), the flow (`flow`, no corners, and the same flow
in `make build` for the power bench's cell netlist), `ctrl_cells` at tt, `power` with the controller as cells, and
two more faults (dline_r_short reruns `model` at four corners, ctrl_boost_short reruns `ctrl`). Printed time
**2803 s (46.7 minutes)**: `make build` with the flow about 2 minutes, pytest 32 s, `spec` 2394 s and the faults
261 s on bittap.toml. The run folders' times, read as in section 10, add up to 363 minutes.

The table lists each bench's sum over its runs.

| bench | minutes, all runs |
|---|---|
| lock | 82.5 (ff_cold 29.4) |
| codes | 61.8 |
| line (dline.toml) | 60.9 |
| dnl | 57.6 |
| bbpd_small | 40.4 |
| step | 37.8 |
| model | 7.8 (1.8 to 2.1 a corner) |
| power | 7.3 |
| ctrl_cells, bbpd, flow, ctrl_smoke, ctrl | 6.6 |

The model, ctrl and flow benches take about 9.5 minutes together, inside the plan's 20. The whole-circuit benches
took 20 to 35 % less than in CI-8, with the same simulations: the machine's load, not the decks, moves these
wall times (section 10). `ci_time` stays pending. A landing machine twice as slow would take about 94 minutes,
within CI's 120 with little margin.

## 13. Shared set-ups in `bbpd_small` and cheaper tap loads in `line` (CIT-1 to CIT-4)

Runs on commit 5830c2c with working copies of the two decks, `signoff sim` on the stock ngspice 45, at most three
of these processes at once on the 8 cores, which two other streams of work shared (load 2 to 7). CPU seconds are
user plus system from `/usr/bin/time -v` around `signoff sim`. The same simulation took up to 20 % more or less CPU
from one run to the next here (runs C and F of CIT-3 are one simulation), so every variant is compared with the
committed deck figure by figure, and savings under 15 % are not claimed.

Run CIT-1 profiled one `bbpd_small` sample at ss_cold without mismatch with ngspice's `rusage`. The circuit has
2843 equations, because each of the six half-stages adds 40 VAR sources with a branch each. Each of the 25
transients took about 1.0 s, which is about 1150 iterations over 270 time points, and 175 of those iterations are
the operating point, solved by dynamic gmin stepping every time. Each of the 25 resets (one before every point,
for `alterparam`) re-read the deck in about 0.4 s. The sample took 37.0 CPU s as committed and 26.8 s once the
points shared their parses.

Run CIT-2 gave `bbpd_small` shared set-ups, and the form is taken. The twelve points of one start run on one
parse: the h = 0 points use the calibration's parse, and a single reset sets h = 1. Between points only the two
sources' pulses change, by `alter` on the vectors `@vck[pulse]` and `@vfs[pulse]`, and every point still starts
from its own operating point with the hold latch at its `.ic` start. The following table compares the two forms
on the same 20 seeds.

| corner | CPU s, committed | CPU s, shared | wrong_decisions, sum of 20 | start_dependent | per-point lines (480 reads) |
|---|---|---|---|---|---|
| ss_cold | 744 | 499 (533 in a second run) | 8 and 8 | 0 and 0 | every line equal, pin skews to the printed fs |
| ss_hot | 769 | 502 | 6 and 6 | 0 and 0 | every line equal, pin skews to the printed fs |
| ff_cold | 755 | 593 | 0 and 0 | 0 and 0 | every line equal, pin skews to the printed fs |

The shared form saves 21 to 35 % of the bench's CPU, and more where the transients are shorter (ss).

A first shared form passed each edge time to `alter` as a 6-digit string of the whole time (1.2 ns plus the
skew), where `alterparam` had rounded only the skew to 6 digits. Its decisions were the same at every point at
ss_cold and ss_hot (595 and 525 CPU s), but its pin skews moved by up to 0.144 ps, because the source edges and
so the time steps moved by up to 0.5 fs. The form taken adds the rounded skew to the source's own delay, read
from `@vfs[pulse]`, and its log lines equal the committed deck's.

Run CIT-3 cut the `line` bench's load devices, and the form is taken. The sampler and the phase detector put the
same pair of inverters on a tap, and nothing else of either block touches it. Each load became that pair (the
blocks' own devices, held equal by tests/test_line_bench.py) with the gates it drives as a capacitor (5 fF in the
sampler, 7 fF in the detector, the blocks' own figures), and the samplers' and the detector's retime clock pins
became 20 fF on CK and 2 fF on CKN. The bench loses 411 of its 1581 MOS devices. The following table gives the
figures at tt and ff_cold (largest change is the largest change of D over the 41 codes).

| variant | corner | CPU s | RSS | d0_ns | d40_ns | max_step_ps | lock_step_ps | largest change |
|---|---|---|---|---|---|---|---|---|
| committed deck | tt | 692 | 1.27 GB | 2.5321 | 5.3131 | 93.0 | 72.8 | |
| samplers' pairs, detector whole | tt | 514 | 1.03 GB | 2.5321 | 5.3131 | 92.9 | 72.8 | 0.1 ps |
| every load as its pair (C) | tt | 425 | 0.94 GB | 2.5321 | 5.3131 | 92.9 | 72.8 | 0.1 ps |
| the deck as changed (F) | tt | 399 | 0.94 GB | 2.5321 | 5.3131 | 92.9 | 72.8 | 0.1 ps |
| committed deck | ff_cold | 749 | 1.27 GB | 1.9534 | 4.1673 | 73.7 | 73.7 | |
| every load as its pair (C) | ff_cold | 512 | 0.94 GB | 1.9533 | 4.1673 | 73.8 | 73.8 | 0.3 ps |
| the deck as changed (F) | ff_cold | 418 | 0.94 GB | 1.9533 | 4.1673 | 73.8 | 73.8 | 0.3 ps |

F differs from C only by the unused D source and its resistor, and its D values equal C's at every code. The
saving is 39 to 42 % at tt and 32 to 44 % at ff_cold, and no figure moves by more than 0.1 ps.

Run CIT-4 read code 0 at the third clock edge instead of the fifth (8 ns less set-up, 340 ns), on top of C at
tt, and the form is not taken. It took 467 CPU s against C's 425, with every D within 0.1 ps of the committed
deck's, so the 2.3 % it could save is lost in this machine's spread. Codes one clock cycle apart where D is short
were not run. One cycle a code needs PHI8 to cross before the next VAR edge, 4 ns later, and PHI0 leaves at
least 1.3 ns after the VAR edge at 1.8 and 1.98 V, so D must stay under about 2.5 ns. That holds at no code at ss,
at code 0 at tt and at about codes 0 to 10 at ff_cold, at most 44 ns of 348 at ff_cold and about 4 % over the four
corners.

Scaled by these ratios, CI-10's run folders would take about 35 minutes for `line` (60.9) and about 28 for
`bbpd_small` (40.4), about 325 minutes in all against 363. That is under CI-10's total and still over the
240-minute aim. The next clean-clone run measures it.

## 14. CI-11: the clean-clone run of commit f82f711

The same run as CI-10, nothing else on the machine, with the grouped controller and its checks, the cheaper
`bbpd_small` and `line` decks of section 13, and one more fault (ctrl_reset_drop, which routes the controller again
in its copy). Exit 0, printed time **2888 s (48.1 minutes)**: pytest 620 passed, `spec` 2368 s and the faults 300 s
on bittap.toml, `spec` 621 s on dline.toml. The run folders' times, read as in section 10, add up to 329 minutes.

The table lists each bench's sum over its runs.

| bench | minutes, all runs | CI-10 |
|---|---|---|
| lock | 75.7 (ff_cold 28.4) | 82.5 (29.4) |
| dnl | 62.2 | 57.6 |
| codes | 54.7 | 61.8 |
| line (dline.toml) | 39.7 | 60.9 |
| step | 36.0 | 37.8 |
| bbpd_small | 34.0 | 40.4 |
| model | 9.5 | 7.8 |
| power | 9.4 | 7.3 |
| ctrl_cells, bbpd, ctrl_smoke, flow, ctrl | 7.2 | 6.6 |

`line` fell by 21 minutes and `bbpd_small` by 6, as CIT-2 and CIT-3 predict. The benches whose decks did not change
moved by -10 to +29 %, the spread between runs that section 10 records. The flow bench no longer routes (0.1
minutes), and the routed netlist's new tests in `ctrl` take seconds. The total is under CI-10's 363 minutes and
still over the 240 of the plan, and `lock` at ff_cold is still over the 20-minute limit for one run and sets the
wall time, so `ci_time` stays pending.

`codes` keeps one edge every two cycles. Its row is locked with pulses of at least two periods, so the 64 edges
can't come one a cycle with both edges of every pulse used: a pulse whose fall comes one cycle after its rise is
one period long. That lever is not taken, and the row's words are not changed.

CI-12, the same run on commit 8569357 (whitespace in rtl/dll_ctrl.sv, the fault patches regenerated, text): exit 0,
every figure the same as CI-11's, printed time **3258 s (54.3 minutes)**. The 370 s between the two, for the same
simulations, is again read as the machine's spread from one run to the next. A landing machine twice as slow would
take 96 to 109 minutes, within CI's 120 with little margin.
