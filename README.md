# bittap

bittap is a fine-time interpolator IP for the input-capture timer of a SKY130 microcontroller. A 250 MHz timer
clock (T = 4 ns) runs down an eight-stage varactor-loaded delay line. A bang-bang loop, with a 40-position
thermometric shift register, locks the line to one period. Eight samplers clocked by the taps then turn a capture
edge into one of eight 500 ps bins: the fine part of the timestamp, beside the host timer's coarse count. It
carries the coarse-fine, delay-locked-line architecture published for time-of-flight PET readout ("A
Multichannel and Compact Time to Digital Converter for Time of Flight Positron Emission Tomography", sections
III-B and III-C) to SKY130, locked to the microcontroller's fixed clock across 1.62 to 1.98 V and -40 to 125 C.

```
           +--------+ CK, CKN (retime), CKC (controller), from PHIL          Q[7:0]
CLK ------>| clkbuf |<------------- PHIL (lead-in's inner node) ------+      ^
           +--------+ CKL                                             |      |
                |      +------------------------------------------+  +----------+
                +----->| dline: lead-in stage -> PHI0, then 8 x    |->| 8 x      |
                       | (inv, R_poly, node + 40 graded varactor   |  | sampler  |
                       |  units) ; taps PHI0..PHI7, PHI8 out       |  | TSPC on  |
                       +------------------------------------------+  | PHI i,   |
                          ^ VAR[39:0]         | PHI8, PHI0           | retimed  |
                          |                   v                      | to CK    |
                    +-----------+ UP, HALF +-------+                 +----------+
                    | dll_ctrl  |<---------| bbpd  |                      ^ D
                    | (SV, 40-  |          +-------+    +--------+      |
                    |  position |             IN ------>| edgerx |------+
                    |  register)|                       +--------+
                    +-----------+
```

## 1. Results

The line is drawn (`layout/dline.py`) and every whole-circuit bench runs its extracted netlist (capacitance only).
The other blocks are schematic, with the taps' outside wires as estimates (DR-12). Every figure in the table is
from CI-8:

- **CI-8**: `.ci/run` in a clean clone of commit 324b4fe, as CI runs it (`env -i PATH PDK_ROOT PDK CI=true`, an empty
  HOME), on this machine's stock ngspice 45, 8 cores, nothing else running. Commit 324b4fe gives the phase
  detector's hold latch its reset (DR-23). `signoff run` gave SIGNOFF PASS on dline.toml and pytest 350 passed, and
  every figure below was measured. bittap.toml gave SIGNOFF FAIL for one reason only: `bbpd_small_start` is now met
  at every corner, so its pending row had to go. The run exited 2 after a printed run time of 3081 s. The next
  commit removes the row and changes text only.
- **CI-9**: the same run on commit 56ef400, which removes that row and changes text and comments only: exit 0,
  SIGNOFF OPEN on bittap.toml (every failure on `signoff/pending`), SIGNOFF PASS on dline.toml, pytest 350 passed,
  every figure the same as CI-8's, printed run time 2883 s. The commits after 56ef400 change the README, notes, the
  design review record and pending's reasons only.
- The figures of earlier runs (CI-1 to CI-7, FIX-1) are in the git history of this file.

The table lists each row at the four corners.

| row | limit | tt | ss_hot | ss_cold | ff_cold | kind |
|---|---|---|---|---|---|---|
| lock_time (lock.lock_cycles) | <= 200 cycles | 90 | 53 | 77 | 145 | extracted line |
| lock event (lock.lock_event_cycles; DR-20) | - | 101 | 65 | 89 | 157 | extracted line |
| no_harmonic_lock (lock.delay_periods) | 0.5 to 1.5 | 0.992 | 1.005 | 1.000 | 0.997 | extracted line |
| locked_delay (lock.delay_error_ps, 64 cycles after the event) | <= 150 ps | 70.3 | 56.0 | 36.2 | 50.3 | extracted line |
| settled limit cycle (lock.settled_error_ps, the window's last 32 cycles; DR-7) | - | 70.2 | 56.0 | 36.1 | 50.2 | extracted line |
| lock_codes (lock.codes_settled; DR-4) | <= 2 | 2 | 2 | 2 | 2 | extracted line |
| function_tt, function (lock.conv_error_lsb, the first 16 edges after the event) | <= 1 LSB | 0.253 | 0.687 | 0.688 | 0.255 | extracted line |
| dnl (dnl.dnl_lsb, worst of 20 seeds) | <= 0.2 LSB | 0.158 | 0.177 | 0.152 | 0.174 | extracted line |
| dnl_stretch | <= 0.1 LSB (stretch) | missed | missed | missed | missed | extracted line |
| thermometric (codes.bubbles) | <= 1 | 0 | 0 | 0 | 0 | extracted line |
| ck_skew (codes.skew_max_ps) | <= 300 ps | 30 | 62 | 60 | 83 | extracted line |
| step_slip (step.slips: wrong decisions, D out of range) | 0 | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | extracted line |
| decisions judged beyond 30 ps (step.decisions_judged) | - | 69 | 66 | 94 | 63 | extracted line |
| step_recovery (step.recovery_cycles) | <= 60 cycles | 4 | 11 | 23 | 3 | extracted line |
| power (power.power_mw, analog blocks) | <= 2.0 mW (stretch 1.0) | **2.110** (over) | - | - | - | extracted line (pending) |
| bbpd_wrong (bbpd.wrong_decisions) | 0 | 0 | 0 | 0 | 0 | schematic |
| bbpd offset (bbpd.offset_ps, no mismatch; hysteresis 0 at every corner) | - | 0.31 | 0.31 | 0.31 | 0.31 | schematic |
| bbpd_small_wrong (20 seeds; reads, samples) | 0 | **2** (1) | **6** (3) | **8** (4) | 0 | schematic, on the line's half-stages (pending) |
| bbpd_small_start (20 seeds) | 0 | 0 | 0 | 0 | 0 | schematic, on the line's half-stages |
| ctrl_smoke (ctrl_smoke.failures) | 0 | 0 | 0 | 0 | 0 | d_cosim, no transistors |
| line_d0 (line.d0_ns) | <= 3.85 ns at ss | 2.532 | 3.338 | 3.766 | 1.953 | drawn line, extracted (signoff/dline.toml) |
| line_d40 (line.d40_ns) | >= 4.15 ns at ff_cold | 5.313 | 6.926 | 7.105 | 4.167 | drawn line, extracted |
| line_max_step (line.max_step_ps) | <= 120 ps | 93.0 | 117.5 | 113.5 | 73.7 | drawn line, extracted |
| line_lock_step (line.lock_step_ps; lock code) | <= 75 ps | 72.8 (24) | 72.0 (9) | 66.7 (4) | 73.7 (38) | drawn line, extracted |
| drawn line: DRC (KLayout, Magic), LVS, extraction, layout fault | 0, 0, match, done, caught | | | | | SIGNOFF PASS of signoff/dline.toml |
| planted circuit fault (bbpd_swap) | caught by bbpd_wrong | | | | | signoff/bittap.toml faults: PASS |

The line rows beyond their rows' corners (D(0) at tt and ff_cold, D(40) at tt and ss) are the same runs' figures as
their post script printed them; `signoff` judges d0 at ss and d40 at ff_cold only.

Notes on the figures:

- **Lock** is the register's first reversal of direction among its tracking steps, after the climb and the twelve
  boost steps (DR-20, docs/notes/dr20-lock-window.md). The deck ends 64 cycles after it, and every lock row reads
  those cycles. The locked delay now reads 36 to 70 ps, where CI-5 read 120 to 146 ps from the first cycle inside
  the band: the approach before the event, such as the boost's overshoot at ss_hot, is no longer in the window.
- **Slips** count a decision whose sign disagrees with its own pair's spacing (REF - FB) beyond 30 ps, the
  detector's 15 ps offset budget and 15 ps of margin, as well as a D outside 0.5 to 1.5 T (DR-21,
  docs/notes/step-slips.md). No step run has mismatch, so the detector's offset is not exercised there.
- **Codes.** Each word is judged only against the edge whose transition it holds (DR-22). The one bubble that CI-5
  counted at tt, ss_hot and ss_cold was the next edge's correct word (docs/notes/dr19-codes-bubble.md).
- **Phase detector.** The closer closes on the hold latch's regenerated state (DR-23), and the latch is reset to
  h = 0 at every re-arm once CK has fallen, so no decision can keep an earlier state. An arbiter that does not
  resolve by T/2 now reads UP = 0 (docs/notes/dr14-bbpd-race.md, section 4). `bbpd_small` runs on the line's own
  half-stages at each corner's lock code, 20 seeds at four corners (DR-24). Its start is set by .ic with CK high,
  so the UP flop takes it, and the reset must then clear it before the pair. No point depends on the start at any
  corner. Every wrong decision is at the +-10 ps points, none at 20 ps or more. The threshold's sigma is 7.2 ps at
  ss_cold, 5.0 of it from the input inverters, and three attempts at equal tap load gave no gain. ss_cold sample 1
  at -9.9 ps, which read by the start in CI-6, now reads wrong from both starts, so that corner has 8 wrong reads
  against 7. `bbpd_small_wrong` stays pending. With the arbiter slowed (L 0.3, a scratch copy), no point depends on
  the start (BBPD-11, against 11 points before the reset). Without the reset the same copy gives 12 (BBPD-12).
- **Power** at tt is 2.110 mW for the analog blocks alone, over the 2.0 mW row before the controller's share. CI-6
  read 2.077 mW. The hold latch's reset adds the 0.033 mW between the two runs, the only change to the circuit: the
  latch and the reset chain now switch every cycle. The line took 1.605 mW of POW-1's 2.066 (docs/notes/power.md).
  Pending `bittap:spec:power`: out of reach for the committed tile only, and the levers of "bittap architecture",
  section "The line at lower power", are not built yet.
- **Margins of the line**: D(0) at ss_cold 84 ps under its bound, D(40) at ff_cold 17 ps over it, against the
  re-centring's targets of 3 sigma of mismatch and the wiring's +-14 % (about 200 ps and 150 ps): not met, pending
  `recentre_margin` (docs/notes/dr11-recentre.md).
- **Runs outside CI** (run OCI-1, docs/notes/outside-ci-runs.md) were made on the detector and the lock measure
  before DR-20, DR-23 and the hold latch's reset, and have not been run since. Then the duty starts, `lock` on seed 7 and with the hold
  latch started at 1 met every row, and the crossings met every row but the line's step next to lock at the two
  fast crossings (76.5 and 78.9 ps, pending `crossing_lock_step`). DR-13's wiring +-14 % missed the range by 15 ps
  (D(0)) and 34 ps (D(40)), pending under recentre_margin.

![the drawn line](docs/dline_layout.png)

`docs/dline_layout.png`: the drawn delay line (40.3 x 115 um: 19 tiles and, on top, the 40 bank drivers), generated
by `make docs/dline_layout.png` (`layout/plot_layout.py`, KLayout's LayoutView) from the GDS that `layout/dline.py`
draws.

**CI time.** CI-9 printed 2883 s (48.1 minutes) on 8 cores and CI-8 3081 s for the same simulations, CI-6 2739 s
and CI-7 3096 s (the same simulations as CI-6), over the 30-minute aim (pending `ci_time`); CI-5 took 2191 s before `bbpd_small` ran at four corners. The
times of CI-8's run folders add up to 490 minutes on a machine loaded 8 to 12 deep: `lock` 121, `line` 94, `codes`
87, `dnl` 76, `step` 54, `bbpd_small` 50, the rest 9. The longest single run is `lock` at ff_cold, 42 minutes
there, over the 20-minute limit for one run (docs/notes/ci-time.md). A landing machine twice as slow would take
about 96 to 103 minutes, within CI's 120 with little margin.

## 2. Use

    make         # build from source: the controller's d_cosim library, the line's netlist and its layout (GDS)
    make sim     # the whole circuit at tt: lock from reset and conversion figures
    make test    # build, pytest, and `signoff run` on each configuration in signoff/ (bittap.toml, dline.toml)
    make design  # the 45 % and 55 % clock-duty starts (signoff/extra/design.toml), outside CI
    make crossings     # line, bbpd and lock at the crossings (signoff/extra/crossings.toml), outside CI
    make latch1        # lock from reset with the hold latch started at 1 (signoff/extra/latch1.toml), outside CI
    make dr13          # the drawn line with its extracted capacitors x 1.14 / x 0.86 (DR-13), outside CI
    make docs/dline_layout.png  # the layout picture, drawn by KLayout from the GDS

`.ci/run` checks that `$PYTHON_EXE` (by default `/opt/eda/bin/python3`) imports klayout and makes a Python
environment of its own with the packages the project imports (numpy, pytest, matplotlib). It then calls `make test`
and prints `signoff/pending` and its own run time.

Tools it needs, all on the `chip` machine image: `signoff` (the project's sign-off command; only its last line
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that what failed is listed in `signoff/pending`), ngspice 45
with its d_cosim and `vlnggen`, Verilator, KLayout's Python module (`$PYTHON_EXE`) and `klayout`, Magic and
netgen (through `signoff`), the sky130A kit under `PDK_ROOT`, GNU make, gcc, and Python 3.11 (`.ci/run` installs
numpy, pytest and matplotlib into its own environment).

## 3. Repository

- `spice/`: one block a file. The blocks are `clkbuf.sp`, `dline.sp`, `edgerx.sp`, `bbpd.sp`, `sampler.sp` and
  `retime.sp`; `bittap.sp` wires them. `dline.sp` is generated by `dline_gen.py`.
- `layout/`: `dline.py` draws the whole line with klayout.db (sizes from `spice/dline_gen.py`) into
  `build/gds/dline.gds`; `plot_layout.py` draws `docs/dline_layout.png`; `wiring.py` sums an extracted netlist's
  wiring; `scale_caps.py` scales its capacitors (DR-13).
- `rtl/`: the controller, `dll_ctrl.sv`, and its d_cosim wrapper. `rtl/rtl.mk` builds it with Verilator.
- `benches/`: the plain ngspice decks. They are `line`, `bbpd`, `lock` (and `lock_d45`, `lock_d55`), `dnl`,
  `codes`, `step`, `power` and `ctrl_smoke`.
- `bittap/`: the Python measurement code (numpy). `bench.py` holds the command benches that run a trim search
  first.
- `tests/`: pytest tests, with their own cases in `tests/cases/`.
- `signoff/`: `bittap.toml` (kind models, every locked row, the whole circuit on the extracted line),
  `dline.toml` (kind analog: the drawn line's DRC, LVS, extraction, line rows and layout fault), the locked limits
  copy, `pending`, and `extra/` for the runs outside CI.
- `doc/design_review.rst`: the design review record (each failing case, its severity, fix, test and result).
- `docs/`: design notes (`notes/`) and plots.
