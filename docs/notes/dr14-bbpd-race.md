# DR-14, DR-18, DR-23, DR-24: the phase detector's hold latch, its reset and its offset

## 1. Design

The phase detector (spice/bbpd.sp) passes the first of the two tap edges through an arbiter, a cross-coupled
NAND2 pair with a grant filter, into the hold latch (h, hb). A self-timed closer (cl, op) shuts the hold latch
once both inputs are high, so that the grant which passes to the loser when the winner falls at T/2 is ignored
(DR-3). The closer reopens when both inputs are low.

The closer must not shut the latch before it has regenerated. In DR-14's case (dnl sample 7 at ss_cold, FB
132 ps ahead) the closer closed on the grant alone and ended the set pulse before h had settled, and h fell back
to its start. The closer then waited for h to cross an nMOS threshold, which narrowed the race without removing
it (DR-23). Its pull-down now reads the latch's second node through an inverter:

    scb = not(fbi and refi and ((ga and hbi) or (gb and hi))),   hbi = not hb,   hi = not h

The set pulse therefore lasts until hb has fallen through the inverter's trip point, and four gates more. The two
inverters (xm109 to xm112, nMOS 0.84 um against pMOS 1 um) have a low trip point, so hbi rises only once hb is
well below vdd/2, and they load h and hb less than the 2 um closer gates did. The pull-up stays the complement,
fbi | refi | ((ga | hbi) - (gb | hi)). The ports and the tap's load are unchanged. The grant filters' pull-downs
stay at 1 um, so that the grants fall before the latch reopens at re-arm.

The hold latch is reset to h = 0 between pairs (section 4). The reset is rr = nor(rcb, ckd): rcb is low while
both inputs are low, and ckd is CK four inverters on (the UP flop's local clock and two minimum inverters). rr
pulls rhb low through one added nMOS (xm121), so hb = 1 and h = 0. rhb's pull-up gains a series pMOS (xm122,
1.68 um), so rhb = not((gb and op) or rr). rr rises at the earliest five gates after CK falls, and h falls three
gates after that. The UP flop's master is off two gates after CK falls, so the hold margin is six gates. The
reset ends one gate after the first input of the next pair raises rcb. A grant to FB that comes while rr is still
high wins, because shb low holds h = 1 whatever hb is. hb follows once rr falls, and the closer waits for it. The
grants' loads are unchanged. In lock, both inputs fall at about CK's fall, so the reset mostly starts on rcb.

## 2. The small-skew bench

`benches/bbpd_small.sp` reads the first decision after the operating point at pin skews of +-10, 20, 50, 100, 130
and 200 ps, with the hold latch started at 0 and at 1, for 20 fixed mismatch seeds (rows `bbpd_small_wrong` and
`bbpd_small_start`, at all four corners in CI). CK is high from the operating point to 0.3 ns, so the UP flop takes
the start, as it would take a previous decision; the deck checks that it did. CK is then low with both inputs low,
which is the condition of every re-arm, and the reset must clear the start before the pair arrives 0.9 ns later. A
start-dependent point now shows a reset that fails, or a state that leaks past it. FB and REF each pass through two
of the line's own half-stages (`benches/dline_half.inc`, written by `spice/dline_gen.py --half`: inverter 3/6 um,
res_high_po 0.35 x 0.6 um, the 40 graded units with units k < code on, the drawn node's 9.77 fF). Each tap carries
the next half-stage, one sampler, this block's input and the 6 fF outside wire of spice/bittap.sp. The deck takes
the drawn line's lock code (run CI-5) from the supply and temperature.

A first form of the bench set the start by a real decision one period before the pair (a pair at +200 or -200 ps).
It gave 2 start-dependent points at ss_cold, both at -10 ps, and -1.9 ps of hysteresis on the `bbpd` bench at tt,
-0.6 ps once the thresholds were read at the pins (run BBPD-10). That was not the latch. The two starts then differ
in more than the latch: in the previous pair's waveform on the tap and in the HALF flop's state, and each moves the
next threshold by a fraction of a picosecond. At -1800 ps the bench also had no re-arm between the two pairs. The
.ic start with CK high differs only in the latch and the UP flop, which is what the rows judge, so the bench uses
it.

The bench's edges are compared below with the drawn line's own taps at the same code, both without mismatch.

| corner | lock code | bench REF 10-90 % (ps) | line PHI0 / PHI8 10-90 % (ps) | bench with mismatch, REF (ps) |
|---|---|---|---|---|
| ss_cold | 4 | 445.2 | 478.4 / 474.0 | 428.3 to 465.9 |
| ss_hot | 9 | 497.3 | 528.3 / 526.7 | 474.9 to 521.4 |
| tt | 24 | 571.3 | 598.2 / 596.3 | 542.4 to 601.6 |
| ff_cold | 38 | 649.8 | 680.2 / 678.7 | 614.5 to 686.0 |

The bench columns come from run BBPD-4 and the line's from run BBPD-3. The bench's edges are 4 to 7 % faster
than the taps'. About half of the gap is the drawn inverter's fingers (3 x 1 um nMOS, 5 x 1.2 um pMOS): a
half-stage drawn that way gives 462.1 ps at ss_cold (run BBPD-3). The rest is the extracted node's coupling,
10.53 fF in all on PHI0 against the 9.77 fF in the bench. The offset in ps scales with the edge time, so the bench
understates it by up to 7 %. The fixed stage that the bench used before gave 401 to 439 ps (run BBPD-2), about
1.6 times too fast at ff_cold. The line's delays at these codes are 4031 ps (ss_cold), 3979 ps (ss_hot),
4000 ps (tt) and 4022 ps (ff_cold), the nearest to T at each corner (run BBPD-3).

## 3. Results

The closer that waits for the latch was run on both benches, the new bench at all four corners.

| run | bench, corner | samples with a wrong decision (reads of 480) | start-dependent points (of 240) |
|---|---|---|---|
| BBPD-2 | fixed stage, ss_cold | 2: 14 (+10 and +20 ps), 15 (+10) (5) | 1: sample 14 at +20.1 ps |
| BBPD-4 | line stages, ss_cold | 4: 1, 3, 14 (-10 ps), 6 (+10) (7) | 1: sample 1 at -9.9 ps |
| BBPD-4 | line stages, ss_hot | 3: 3, 14 (-10), 6 (+10) (6) | 0 |
| BBPD-4 | line stages, tt | 1: 3 (-10) (2) | 0 |
| BBPD-4 | line stages, ff_cold | 0 | 0 |

On the line's edges no decision at 20 ps or more is wrong, and every wrong decision is the offset of section 5.
The seeds draw differently on the two benches, because the bench's stages come before the detector in the
netlist. The `bbpd` bench (row `bbpd_wrong`, no mismatch) reads 0 wrong decisions at all four corners with the
new closer, an offset of +-0.31 ps (its bisection's resolution) and no hysteresis. The planted fault
`bbpd_swap` still applies to the new netlist and is caught: 48 wrong decisions at tt (run BBPD-9).

## 4. Start-dependent points, and the reset

Symptom. The slowed arbiter of DR-23 (L 0.3 on xm5 to xm20, a scratch copy) still showed start-dependent points
after the closer was changed: 11 points in 11 samples, every one at +-10 ps or, in samples 14 and 15, at +20 ps
(run BBPD-2). The closer on h had given 14 (run BBPD-1). The committed circuit showed 1 such point, sample 1 of
BBPD-4 at -9.9 ps. That sample's thresholds are -9.78 ps from start 0 and -9.13 ps from start 1 (run BBPD-5).

Cause. The points came from the arbiter, not from the closer. In sample 10 at -9.8 ps, the two NAND outputs parted
by less than 0.4 V from 1.3 ns to 2.7 ns, no grant rose before CK fell at 2.8 ns, and UP kept the start. The pair
regenerates slowly at ss_cold because its metastable point, about 0.75 V, is barely above the nMOS threshold.
With the cross-coupled pMOS (xm10, xm14) at 2 or 3 um, the grant still came at 3.14 to 3.28 ns (run BBPD-2). A
faster arbiter would narrow the band but not close it. A skew close enough to a sample's offset is unresolved at
T/2 in any arbiter, and a latch with memory then keeps whatever it held.

Fix. The latch is reset to h = 0 at every re-arm once CK has fallen (section 1). A pair that the arbiter does not
resolve before the inputs fall at T/2 then decides UP = 0, never the previous state. Resetting on the re-arm alone
had been set aside, because the re-arm falls at about the CK edge that the UP flop samples on. Gating the reset
with CK four inverters late removes that race.

Results.
- `bbpd_small` at ss_cold, 20 seeds (run BBPD-10): no start-dependent point (was 1). The same 4 samples are wrong
  as in BBPD-4, with 8 reads against 7: 1, 3 and 14 at -10 ps, and 6 at +10 ps. Sample 1's point at -9.9 ps is
  now wrong from both starts, where before one start gave the right reading. It lies beyond that sample's
  threshold, so the reading is the offset's.
- `bbpd_small` at the four corners in CI (run CI-8, a clean clone of 324b4fe): no start-dependent point in 960.
  Wrong reads number 2, 6, 8 and 0 (tt, ss_hot, ss_cold, ff_cold), in the same samples as in CI-6.
- `bbpd` at all four corners (run BBPD-10): 0 wrong decisions, an offset of +0.31 ps (the bisection's resolution)
  and 0 hysteresis.
- The slowed copy with the reset, 20 seeds at ss_cold (run BBPD-11): no start-dependent point in 240 (was 11).
  Its wrong decisions are 24 reads in 10 samples, at -10 ps in 9 samples (also at -20 ps in sample 1) and at +10
  and +20 ps in sample 6.
- A probe of the slowed copy printed each point's grant times (BBPD-11). It shows where the wrong readings come
  from:
  - In sample 10 at -10 ps, ga rises at 3.48 ns and CK falls at 3.64 ns with h at 0.13 V, so UP reads 0 from
    either start.
  - In sample 1 at -20 ps, no grant rises at all.
  - In sample 1 at -10 ps and in sample 6, the winning grant is the other input's: those are the slowed copy's
    offset.

So a slow arbiter now shows as wrong decisions at the FB-first points, which `bbpd_small_wrong` counts, and no
longer as start-dependent ones.

Can the row still fail? Two scratch copies with the reset's two gates tied off (xm121 and xm122 on VSS) were run
on the committed bench at ss_cold with 20 seeds (run BBPD-12).
- The slowed copy without the reset gives 12 start-dependent points in 12 samples, against 0 with it. The row
  therefore catches a missing reset wherever the arbiter is slow.
- The committed circuit without the reset gives 0. Its only start-dependent point of CI-6 (sample 1 at -9.9 ps)
  lay within about 0.1 ps of that sample's threshold, and the bench's CK-high start moves the threshold by more
  than that. For the committed arbiter, then, the row sees a missing reset only at points that lie that close to
  their sample's threshold.

## 5. Offset

The spread is about twice what the input inverters' mismatch predicts as the block's comments stated it (a
trip-point sigma of about 8 mV, 3.9 ps over two inverters at ss_cold's 2.9 mV/ps). The thresholds of the 20
seeds at ss_cold, found by a 7-step bisection over +-40 ps from each start (resolution 0.6 ps), have a mean of
-1.9 ps and a sigma of 7.2 ps, and three lie beyond 10 ps (-13.0, -10.2 and +15.9 ps; run BBPD-5).

The kit's model card gives every device a Vt mismatch, switched per device by its `mult` parameter, which enters
only the mismatch term (AGAUSS / sqrt(l w mult)) and not the device itself. A scratch deck set mult = 1e8 on every
device but one group and bisected the same seed's threshold. The table below gives each group's share over the
20 seeds at ss_cold, relative to the threshold without mismatch (+0.29 ps).

| devices with mismatch | sigma (ps) | largest (ps) |
|---|---|---|
| all | 7.2 | +15.9 |
| input inverters xm1 to xm4 | 5.0 | -13.7 |
| second inverters xm5 to xm8 | 2.4 | +6.5 |
| the bench's line stages, samplers and next stages | 3.1 | +-6.2 |

In samples 3 and 6 the input pMOS alone moves the threshold by 0.0 ps and the input nMOS alone by -13.7 and
+4.1 ps. In sample 14 the line stages' share (-6.2 ps) is all in the two driving half-stages. In sample 6 the
arbiter (xm9 to xm16) gives -1.2 ps and the grant filters 0.0 (run BBPD-5). Three causes follow.

- The input nMOS (0.75/0.35 um) has a Vt sigma of 12.0 mV, not about 8. The card's nfet mismatch is
  3.356 mV um / sqrt(W L) times size factors, (0.008 x 8/L + 0.992) (0.035 x 7/W + 0.965) (0.001 x 56/(W L) + 0.999),
  which come to 1.84 at this size and stay near 1.8 at any shape of the same area. Over two inverters that is
  5.8 ps at ss_cold, near the 5.0 ps measured.
- The input pMOS has no share on the rising edges that the detector compares. At ss_cold the nMOS turns on at
  about 0.72 V while the pMOS is nearly off.
- The second inverters (pMOS 2/0.15 um, Vt sigma 10.7 mV) and the line's own stages add shares in quadrature.
  The stages' mismatch changes the tap's slope between the detector's trip level and vdd/2, where the skew is
  judged. The samplers' first inverter is the detector's input inverter, so the bins see much of the same slope
  error.

The attempts below keep the tap's load (DR-28). Each is a scratch copy with one change, run at ss_cold with the
20 seeds and bisected as in BBPD-5. None was adopted.

| attempt | change | symptom and figures | run |
|---|---|---|---|
| 1 | input pMOS xm2, xm4 from 1/0.15 to 0.5/0.3 um (the same gate area) | no gain: samples 3, 6, 14 wrong (6 reads), none start-dependent; sigma 7.1 ps, every seed within 0.7 ps of its committed threshold | BBPD-6 |
| 2 | attempt 1 and second-inverter pMOS xm6, xm8 from 2/0.15 to 2/0.3 um | worse: 6 samples wrong (1, 2, 3, 6, 14, 18; 13 reads), sample 6 also at +20 ps, 1 start-dependent point | BBPD-7 |
| 3 | input inverters rebalanced at the same gate area: nMOS 0.75/0.465, pMOS 0.42/0.15 um | small gain: samples 3, 6, 14 wrong (5 reads), 1 start-dependent point (sample 3 at -10 ps); sigma 6.9 ps, sample 3 from -13.0 to -10.7 ps, sample 6 +16.4 ps | BBPD-8 |

Earlier attempts on the fixed-stage bench with the closer on h (run BBPD-1) point the same way: input inverters
twice as wide left 2 samples of 20 wrong, four times as wide 1 (about 12 fF more on PHI0 and PHI8), and wider
second inverters, arbiter or grant filters left 2, 2 and 3.

The row is out of reach at this tap load. At a sigma of 7.2 ps about one seed in six lies beyond 10 ps (three
of 20 in BBPD-5), and 20 seeds clear with confidence only when 10 ps is about 2.8 sigma, a sigma near 3.6 ps. The input inverters' share alone needs four times their
gate area, about 12 fF more on each of PHI0 and PHI8, against DR-28 and the line's D(0) margin
(recentre_margin), and the line stages' share is the line's own. The offset stays within the architecture's
15 ps budget in 19 of the 20 seeds at ss_cold (run BBPD-5).

## 6. Runs

Every run uses signoff's fixed seeds 1 to 20 and one ngspice thread a run. CPU time is the `user` time.

| run | what | how |
|---|---|---|
| CI-5 | clean-clone CI run of commit 73587d9, which gives the drawn line's lock codes | `.ci/run` |
| CI-8 | clean-clone CI run of commit 324b4fe, the first with the hold latch's reset | `.ci/run` |
| BBPD-1 | attempts on commit 3c02719 (fixed-stage bench, closer on h) | `signoff sim signoff/bittap.toml bbpd_small --corner ss_cold --samples 20` on scratch copies |
| BBPD-2 | the closer on hbi and hi with the fixed-stage bench at ss_cold, and the slowed-arbiter copy (L 0.3 on xm5 to xm20) once; probe decks from their folders | the same command on the working tree of 5a0f671 and on the copy, 2.5 CPU-minutes each |
| BBPD-3 | the drawn line's taps at lock code -1, 0 and +1, no mismatch: clock buffer, extracted line, samplers, detector, 6 fF wires; and the bench at ss_cold with the drawn inverter's fingers in its include | a scratch deck under `signoff sim` at each corner; a scratch include |
| BBPD-4 | the new bench at four corners, 20 seeds, and with `--samples 0` | `signoff sim signoff/bittap.toml bbpd_small --corner C --samples 20 -j 2`, 37.3 CPU-minutes for the four corners |
| BBPD-5 | thresholds by bisection, and their split by device group | scratch decks from BBPD-4's ss_cold folders, run with their `.spiceinit` |
| BBPD-6 to BBPD-8 | attempts 1 to 3 | as BBPD-4 at ss_cold on scratch copies, then as BBPD-5 |
| BBPD-9 | the `bbpd` bench with the new closer, and with `tests/faults/bbpd_swap.patch` applied in a scratch copy | `signoff sim signoff/bittap.toml bbpd --corner tt,ss_cold` and `ss_hot,ff_cold`; the fault at tt |
| BBPD-10 | the latch's reset: `bbpd_small` at ss_cold with 20 seeds, and `bbpd` at the four corners; before them, the bench's first form (the start set by a decision one period before) at the same settings | `signoff sim signoff/bittap.toml bbpd_small --corner ss_cold` and `signoff sim signoff/bittap.toml bbpd --corner C` on the working tree of 4b7959c with the change |
| BBPD-11 | the slowed-arbiter copy (L 0.3 on xm5 to xm20) with the reset, 20 seeds at ss_cold, once; then the same copy with its bench printing the grants' times and h at the falling CK edge | `signoff sim signoff/bittap.toml bbpd_small --corner ss_cold` on the copy; the probe's own figures fail (its `meas` of a grant that never rises), and only its printed lines are used |
| BBPD-12 | the reset's two gates tied to VSS, in the committed circuit and in the slowed copy, 20 seeds at ss_cold | as BBPD-11, on scratch copies of the circuit and bench of 324b4fe |

## 7. Open items

- bbpd_small now costs about 37 CPU-minutes in CI, against about 2.5 for one corner with the fixed stage
  (BBPD-4, BBPD-2): four corners, and six half-stages of 40 units each. Its runs are 4.4 ns, up from 3.8 ns, so
  that the reset has time to clear the start. The first half-stage of each input could give way to a shaped
  source, and the runs could be shorter, once their effect on the edges is measured.
- `lock` from reset with the latch at 1 (DR-18) has not been rerun since the closer changed and the reset was
  added.
