# DR-14: the phase detector's hold latch raced the closer

## Symptom
At the first review, in dnl sample 7 at ss_cold, FB led REF by 132 ps. FB's grant rose at 5.83 ns, and the
closer closed at 6.03 ns, which ended the hold latch's set pulse. The hold latch reached 1 at 6.05 ns and fell
back to 0 at 6.13 ns. This happened every cycle. UP read 0 (line long) although the line was short, and the trim
search took codes 1 and 2, which gave a DNL of 0.36 LSB.

## Cause
The closer (a NAND SR latch, cl/op) used to close on `fbi and refi and (ga or gb)`. When REF was already high as
FB's grant rose, the closer closed three gates after the grant. Those three gates were scb, cl and op, and op
then drove the set NAND (shb) high again. At ss_cold the hold latch (0.84 um NAND gates, driving the UP flop too)
needs about 200 ps from the grant to h. So the set pulse ended before hb had fallen, and h fell back.

- The race does not depend on the size of the lead: the close follows the grant, not the second input.
- A latch that already held the right value was not affected. The failure was start-dependent: h started at 0
  with FB first (and, in principle, h at 1 with REF first).

Reproduced with the new bench `bbpd_small` (below) on the circuit before the fix, 20 seeds at ss_cold (run
`build/signoff/old20b`, the same deck as the runs after the fix, on a scratch copy of commit e90c029 with the old
spice/bbpd.sp):

- 5 of 20 samples (2, 3, 6, 11, 12) read UP = 0 with FB ahead by 10 to 130 ps when started from h = 0. From
  h = 1 they read right. That is 19 start-dependent decisions.
- An earlier version of the deck, which read a second decision too, showed the same wrong decision again at the
  second pair: the failure repeats every cycle, as at the review.

## Fix (spice/bbpd.sp, commit e90c029)
- **Self-timed closer.** The pull-down is now `fbi - refi - ((ga - h) | (gb - hb))`: the closer closes only once
  the hold latch holds the grant that is out.
  - From h crossing its threshold to the end of the set pulse there are four gates (scb, cl, op, shb). hb needs
    one gate to follow h.
  - A late, metastable grant is still never shut out.
  - All stack devices are 2 um (xm23 to xm26, xm105, xm106), so the four-high stack still latches within the
    short both-high overlap near skews of +-T/2. There the grant and the latch settle long before the second
    input rises.
  - The pull-up is the complement `fbi | refi | ((ga | h) - (gb | hb))`, at 0.84 um (xm21, xm22, xm27, xm28,
    xm107, xm108).
- **Grant filter pull-downs widened from 0.42 um to 1 um** (xm18, xm20). Each grant now also drives a 2 um closer
  nMOS and a 0.84 um pMOS, about 7 fF. It must fall before the latch reopens at re-arm: the last input's NAND and
  the filter take two gates, against rc1, rcb and op, three gates.
  - Measured at ss_cold without mismatch (probe, not committed): the grant is below 0.3 V 113 to 278 ps before
    op reopens, over skews of +-10 to 200 ps.
  - Also measured there: h rises about 200 ps after the grant when started at 0, and the close comes about 210 ps
    after h.
- The hold latch itself is unchanged (0.84 um). The ports are unchanged.

## Benches
- **`benches/bbpd_small.sp`** (new, rows `bbpd_small_wrong` and `bbpd_small_start`: 20 seeds, ss_cold, in CI).
  - A first 2.5 ns run fires both sources together. It aligns CK with REF, and measures the two input stages' own
    skew (their mismatch, up to 12.6 ps in these samples), which is then taken off every source skew.
  - Pin skews are +-10, 20, 50, 100, 130 and 200 ps. Each runs from h = 0 and from h = 1 by .ic: 24 runs of
    3.8 ns a sample.
  - The decision read is the first pair after the operating point.
  - `wrong_decisions` counts every UP of the wrong sign, the 10 ps points included. A failed measurement counts
    as wrong.
  - `start_dependent` counts the points whose decision differs between the two starts (DR-18).
- **`benches/bbpd.sp`** (row `bbpd_wrong`, every corner, meaning kept).
  - The first rising edges of the two sources are now a real FB-REF pair. Before, a lone REF pulse came first and
    set h = 0 at every point, so the deck's .ic had no effect.
  - The latch starts opposite to the right decision. Decision 1 is read from that start. Decision 2 comes after a
    re-arm and the grant passing to the loser at T/2 (DR-3), from the state decision 1 left, so each point shows
    both starts.
  - Skews are +-20, 30, 40, 50, 70, 100, 200, 400, 700, 1000, 1500 and 1800 ps. The old 2 ps grid inside +-40 ps
    served the offset; a bisection now finds the offset (below). The points at |skew| >= 20 ps, which the row
    counts, are kept at 10 ps spacing up to 40 ps.
  - `offset_ps` is the mean, and `hysteresis_ps` the difference, of the two thresholds from the two starts. Each
    threshold comes from a 6-step bisection of decision 1 over (-20, 20) ps at the pins.
  - The HALF part is unchanged: D = k T/16, read after the third falling REF edge (runs of 12 ns, not 16).
  - A 20 ps step limit (tran 20p) replaced 10 ps in both decks. The pin skews moved by 0.12 ps at most
    (checked at ss_cold).
- **`signoff/extra/bbpd.toml`** (`make bbpd-corners`): the small-skew sweep with 20 seeds at tt, ss_hot and
  ff_cold, outside CI.
- **Planted fault `bbpd_swap`** (`tests/faults/bbpd_swap.patch`, fault_circuit_1): FB and REF swapped at the
  arbiter's request inputs. It is set on `spec:bbpd_wrong`.

## Runs

All runs are on commit e90c029, with this session's ngspice, one thread a run, and at most 2 runs at once. The
seeds are signoff's fixed samples 1 to 20. CPU time is the `user` time of `time`.

| run | command | corners, seeds | result | CPU-min |
|---|---|---|---|---|
| bbpd | `signoff sim signoff/bittap.toml bbpd --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/scratch/bbpd4` | 4 corners, no mismatch | wrong_decisions 0 at every corner (24 skew points x 2 reads, 21 HALF points); offset_ps 0.31 (bisection resolution 0.6 ps), hysteresis_ps 0 at every corner | 4.0 |
| bbpd_small, CI row | `signoff sim signoff/bittap.toml bbpd_small --corner ss_cold --samples 20 -j 1 --out build/scratch/new20` | ss_cold, 20 seeds | start_dependent 0 in all 20 samples; wrong_decisions 0 in 15 samples, 2 in samples 2, 10, 12, 15 (the +-10 ps point), 4 in sample 14 (+10 and +20 ps), each wrong from both starts | 5.0 |
| bbpd_small before the fix | the same, on a scratch copy with the old spice/bbpd.sp (`build/signoff/old20b`) | ss_cold, 20 seeds | 19 start-dependent decisions in samples 2, 3, 6, 11, 12 (FB ahead by 10 to 130 ps, started at h = 0, UP = 0); the offset-type wrongs of samples 10, 12, 14, 15 the same as after the fix | 4.5 |
| bbpd_small, other corners | `make bbpd-corners` (`signoff run signoff/extra/bbpd.toml -j 2`) | tt, ss_hot, ff_cold, 20 seeds each | start_dependent 0 in all 60 samples; wrong decisions only at +-10 ps (tt: samples 2, 10, 12, 14; ss_hot: 2, 10, 12, 15, and 14 at +10 and +20 ps; ff_cold: 14), each from both starts. Verdict SIGNOFF FAIL on bbpd_small_wrong_corners (offset), bbpd_small_start_corners met | 15.7 |
| fault bbpd_swap | `patch -p1 < tests/faults/bbpd_swap.patch` in a scratch copy (/tmp/wt-fault), then `signoff sim signoff/bittap.toml bbpd --corner tt,ss_hot,ss_cold,ff_cold -j 1` | 4 corners | caught: wrong_decisions 48 at every corner (every UP read inverted; HALF still right); row bbpd_wrong missed at all four | 4.3 |
| ctrl_smoke | `signoff sim signoff/bittap.toml ctrl_smoke --corner ss_cold` | ss_cold | unchanged deck | 0.13 |

**CI cost of bbpd, bbpd_small and ctrl_smoke: about 9.5 CPU-minutes** (bbpd 4.0 at four corners, bbpd_small 5.0
for 20 seeds at ss_cold, ctrl_smoke about 0.5 at four corners, from the ss_cold run). The budget is 13.

- Before, the old bbpd deck took 2.8 CPU-minutes at ss_cold alone. At four corners, with the new circuit, it
  took 14.8.
- The bench's per-point runs went from 16 ns to 9.4 ns (part 1) and 12 ns (HALF). The step limit went from 10 ps
  to 20 ps, and the 2 ps offset grid became a bisection.
- bbpd_small's 20 seeds cost 14 to 16 s each.
- The faults check reruns bbpd at four corners: about 4.3 CPU-minutes more, under the faults budget.
- These figures come from this session's ngspice on a shared machine. CI's stock build was not timed here.

### What the runs say
- **The race is gone.** No decision depends on the hold latch's start at any corner: 0 start-dependent points in
  80 samples x 12 skews. Before the fix, 5 of 20 samples at ss_cold had them.
- **DR-3 and HALF still work** at every corner without mismatch (row bbpd_wrong, 0).
  - DR-3: decision 2 of each point follows a re-arm and the grant passing to the loser at T/2, over +-1.8 ns.
  - HALF: over D in (0, 1.5 T).
- **The re-arm works.** In bbpd_small and in bbpd every decision that needs the latch to flip from the forced
  start is right, apart from the offset cases. In bbpd every second decision after a re-arm is right.
- **The row bbpd_small_wrong fails on the detector's offset, not on the race.** At ss_cold, 6 of 480 decisions
  are wrong, all at +-10 ps except one sample at +20 ps, and all from both starts. The same samples fail at every
  corner with the same sign (2, 10, 12, 14, 15), and the same decisions were wrong before the fix.
  - So the offset is the input stage's and the arbiter's mismatch. |offset| is above 10 ps in 4 to 5 samples of
    20 at tt, ss_hot and ss_cold, and above 20 ps in sample 14 at ss_cold and ss_hot. The budget is 15 ps
    (mismatch included): it is not met.
  - The row stays as the brief sets it (10 ps points counted) and stands in `signoff/pending` with this reason.
  - Mending it needs larger or longer input devices (xm1 to xm4), or an offset-trimmed arbiter. Both load the
    taps, against DR-11's D(0) margin. That is not done here.

## What was not run
- `dnl` at every corner with the new detector (DR-14's test list). It is the run that would move the DNL row's
  pending entry (dnl sample 7, 0.36 LSB).
- `lock` from reset on dnl sample 7's seed at ss_cold (two codes, <= 150 ps), and `lock` from reset with the
  hold latch started at 1 (DR-18). The whole-circuit decks (lock.inc, dnl, codes, step, power) still force
  h = 0 by .ic.
- A per-seed offset figure. bbpd_small gives only brackets (10 and 20 ps). The bbpd deck's bisection runs
  without mismatch, since a seeded bbpd at every corner would not fit CI.
- `signoff run signoff/bittap.toml` (whole, or `--only faults`). The fault was checked by hand as above. The
  full CI run would also judge the new rows against signoff/pending.
- CI's stock ngspice timing of these benches.
- pytest: `python3 -m pytest -q tests` passed (275) on the new netlist.

## Later: the small-skew bench on the line's own tap edges, and the halved input inverters

- **Symptom.** The small-skew bench's input stages (inverter 1/2 um into res_high_po 0.35 x 12 um) rose in 1.1 to
  1.5 ns (10-90 %). The drawn, re-centred line's taps rise in about 470 ps at ss_cold near its lock code (3) and
  670 ps at ff_cold near its lock code (37): scratch runs of the line on its extracted netlist (the three-level
  grade with resistor 0.6 um), PHI4 and PHI8 at codes 3 and 37. An input buffer's trip-point mismatch in mV
  turns into skew in proportion to the edge's time, so the first stage read two to three times the offset that
  the line's taps give.
- **Fix.** `benches/bbpd_small.sp`'s stages are now the line's inverter (3/6 um) into res_high_po 0.35 x 3 um and
  the same two gate loads; the deck prints `ref_rise_ps` (401 to 439 ps over the 20 seeds at ss_cold). The
  skew sweep of `benches/bbpd.sp` keeps its slower edges (its rows hold there).
- **Also changed.** With the line's re-centring (docs/notes/dr11-recentre.md) the phase detector's first
  inverters (xm1 to xm4) were halved with the samplers' (0.75/0.35 and 1/0.15 um), so that PHI0 and PHI8 carry
  the same 4 fF as every other tap's sampler.
- **Run** `signoff sim signoff/bittap.toml bbpd_small --corner ss_cold -j 3` on the working tree that became commit
  70eed07, with these two changes (build/scratch/bs1): wrong decisions in 3 samples of 20 (2, 14, 15), 5 reads of 480, every
  one at the +10 ps point (pin skew +9.3 to +9.4 ps), none at 20 ps or more; `start_dependent` 1 point of 240
  (sample 2 at +9.4 ps, where its offset lies: from h = 1 it read UP = 1, from h = 0 UP = 0), a tie at the
  threshold rather than the DR-14 race, which gave 19 such points at 10 to 130 ps. Both rows stay in
  `signoff/pending` with these figures; the offset's cause (input buffers and arbiter mismatch) is unchanged.

## Stop 10: where the offset comes from, and three attempts at the +10 ps point (run BBPD-1)

The wrong decisions that stay (3 samples of 20 at +10 ps, CI-3) are the detector's offset, not the race. Each
variant below is a copy of commit 3c02719 with one change, run as `signoff sim signoff/bittap.toml bbpd_small
--corner ss_cold --samples 20` (the row's 20 fixed seeds); the committed circuit is the first line. None was
adopted.

| variant | samples with a wrong decision | start-dependent points | REF 10-90 % (ps) |
|---|---|---|---|
| committed (xm1-xm4 0.75/0.35 and 1/0.15 um) | 3 (2, 14, 15) | 1 (sample 2) | 401 to 439 |
| attempt 1: input inverters xm1-xm4 twice as wide | 2 (14 among them) | 0 | 434 to 475 |
| attempt 2a: second inverters xm5-xm8 twice as wide | 2 (14 among them) | 0 | 403 to 441 |
| attempt 2b: arbiter NANDs xm9-xm16 twice as wide | 2 (14 among them) | 0 | 401 to 439 |
| attempt 2c: grant filters xm17-xm20 twice as wide | 3 | 0 | 401 to 439 |
| attempt 3: input inverters four times as wide (diagnostic) | 1 (15) | 0 | 498 to 546 |
| diagnostic: L 0.3 from xm5 to xm20 (slower arbiter) | 14 | 14 | 402 to 440 |
| diagnostic: the bench's shaping resistors 1.4 x 12 um (less mismatch in the bench) | 4 | 0 | 356 to 363 |

Sample 14, the worst (2 wrong reads), decides wrongly at +9.3 ps and rightly at +20.1 ps at the pins in the
committed circuit. It keeps its wrong reads through every change behind the input inverters (2a to 2c) and loses
them only when the input inverters grow; the bench's own stages are not the cause (less mismatch there made no
sample better). So the offset is the input inverters' trip-point mismatch over the tap's slope (about 3 mV/ps at
ss_cold), as the block's header says, with the rest of the detector adding little.

Why none is taken: the input inverter is the tap's only load and is the samplers' first inverter too, so that
PHI0 and PHI8 carry the same load as every other tap (DR-6). Lower offset needs more gate area (Pelgrom), and four
times the area, which still leaves one sample wrong, adds about 12 fF to PHI8 and PHI0. At about 4 ps of D(0) at
ss_cold a fF on a tap, the whole set of taps grown alike would take most of the line's 84 ps of D(0) margin,
which DR-13's wiring spread already exceeds (recentre_margin); grown on PHI0 and PHI8 alone it would unbalance the
bins. The row's +10 ps point is under the architecture's 15 ps offset budget; the rows stay pending with these
figures, as out of reach for this tap load and line. Also seen: the start-dependent point is gone in attempts 1
to 3, each of which moves sample 2's threshold off its +9.4 ps point, which fits a tie at the threshold, as above;
the slower arbiter (L 0.3) made 14 points start-dependent, so the detector's speed matters there.
