# Runs outside CI on the drawn line (run OCI-1, commit 18f6b69 with benches/lock_h1.sp and signoff/extra/latch1.toml added)

## 1. Runs

All runs below were made once on this machine, on the drawn, extracted line (`build/gds/dline.gds`, capacitance
only) with every other block from its schematic, the stock ngspice 45, one thread a run, fixed seeds. They ran side
by side (about 11 ngspice processes on 8 cores), so no CPU time is claimed for them.

These runs predate the closer on the hold latch's regenerated state (DR-23), CKC's 15 fF estimate (DR-27) and the
lock window after the lock event (DR-20). The line's own figures still hold for the committed line, which has not
changed. The lock and bbpd figures are the former circuit's and measure's, and have not been run again.

| run | command | corner | figures | verdict |
|---|---|---|---|---|
| crossings, line | `signoff run signoff/extra/crossings.toml -j 4` (`make crossings`) | ff_hot_low (ff, 1.62 V, 125 C) | max step 96.7 ps, step next to lock 76.5 ps, D(40) 5.525 ns, D(0) 2.591 ns | step next to lock **missed** (75) |
| | | ss_passlow (ss, res and cap low) | max step 107.8 ps, step next to lock 59.8 ps, D(0) 3.388 ns | met |
| | | ff_passhigh (ff, res and cap high) | max step 86.3 ps, step next to lock 78.9 ps, D(40) 4.811 ns, D(0) 2.232 ns | step next to lock **missed** (75) |
| crossings, bbpd | same | all three | wrong_decisions 0, offset 0.31 ps | met |
| crossings, lock | same | ff_hot_low / ss_passlow / ff_passhigh | lock_cycles 85 / 34 / 114; delay_error 106.6 / 137.1 / 141.3 ps; codes_settled 2 / 2 / 2; conv_error 0.689 / 0.689 / 0.252 LSB | met (SIGNOFF FAIL of the run only for the line's lock step) |
| duty starts | `signoff run signoff/extra/design.toml -j 2` (`make design`) | ff_cold, 45 % and 55 % | lock_cycles 145 and 145; delay_periods 0.995 and 0.997; delay_error 135.7 and 133.8 ps; conv_error 0.254 and 0.254 LSB | SIGNOFF PASS |
| hold latch started at 1 (DR-18) | `signoff run signoff/extra/latch1.toml -j 2` (`make latch1`) | ss_cold / ff_cold | lock_cycles 77 / 145; delay_error 119.3 / 132.2 ps; codes_settled 2 / 2; conv_error 0.689 / 0.253 LSB | SIGNOFF PASS; the same lock cycles and, within 0.4 ps, the same error as the CI lock runs (latch at 0: 77 cycles, 119.7 ps at ss_cold; 145 cycles, 132.2 ps at ff_cold; CI-5) |
| lock, seed 7 (DR-14's dnl sample) | the lock run folder that `signoff sim signoff/bittap.toml lock --corner ss_cold` wrote, with `MC_MM_SWITCH=1` and `.option seed=7` (the dnl sample's own header lines), then `ngspice -b run.sp` and `python3 -m bittap.measure lock` on that folder, outside the sign-off tool | ss_cold, mismatch seed 7 | lock_cycles 77, delay_periods 1.0016, delay_error 124.0 ps, codes_settled 2, settled_error 41.0 ps, conv_error 0.562 LSB | as expected: two codes, under 150 ps |
| DR-13, wiring +14 % | `make dr13` (its two `signoff sim` lines run side by side) | ss_cold, every extracted capacitor x 1.14 | D(0) 3.865 ns, D(40) 7.201 ns, max step 110.1 ps, step next to lock 66.8 ps | D(0) **missed** by 15 ps (3.85) |
| DR-13, wiring -14 % | same | ff_cold, every extracted capacitor x 0.86 | D(0) 1.902 ns, D(40) 4.116 ns, max step 74 ps, step next to lock 74 ps | D(40) **missed** by 34 ps (4.15) |

## 2. What they show

- The hold latch's start moves no lock figure (DR-18), and seed 7 locks in two codes under 150 ps (DR-14).
- The duty starts still lock at ff_cold on the re-centred, drawn line.
- The phase detector and the whole loop work at all three crossings. The line's step next to lock is over its 75 ps
  at the two fast crossings (76.5 and 78.9 ps): at ff_cold it is 73.7 ps, and a fast device with high passives or at
  125 C lands the lock near code 38 to 40, where the grade's top units are the largest (1.12 to 1.20 um). That is the
  same shortage as recentre_margin; it is listed in signoff/pending (crossing_lock_step), not mended.
- DR-13: with the wiring 14 % off its extracted value the range misses at both ends, by 15 ps (D(0), ss_cold) and
  34 ps (D(40), ff_cold). The nominal margins (84 and 17 ps) do not cover a 14 % wiring error; this is the
  recentre_margin row's figure measured, and it stays pending there.
