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

The line is drawn (`layout/dline.py`) and every whole-circuit bench runs its extracted netlist (capacitance only);
the other blocks are schematic, with the taps' outside wires as estimates (DR-12). Every figure in the table is
from CI-5:

- **CI-5**: `.ci/run` in a clean clone of commit 73587d9, as CI runs it (`env -i PATH PDK_ROOT PDK CI=true`, an empty
  HOME), on this machine's stock ngspice 45, 8 cores, nothing else running: exit 0, `signoff run` SIGNOFF OPEN on
  bittap.toml (every failure on `signoff/pending`) and SIGNOFF PASS on dline.toml; pytest 283 passed. Printed run
  time 2191 s. The commits after 73587d9 change the README, notes, the design review record and pending's reasons
  only.
- **CI-4** (commit f9966bc) and **CI-3** (commit 40fac7b), the same runs on earlier commits with the same benches and
  circuits: every figure the same as CI-5's, printed times 2279 s and 2624 s.
- The figures of earlier runs (CI-1, CI-2, FIX-1) are in the git history of this file. CI-5 gives the same figures
  as CI-2 and FIX-1 wherever the decks are the same; the one change is `step_slip` at ff_cold (below).

| row | limit | tt | ss_hot | ss_cold | ff_cold | kind |
|---|---|---|---|---|---|---|
| lock_time (lock.lock_cycles) | <= 200 cycles | 90 | 53 | 77 | 145 | extracted line |
| no_harmonic_lock (lock.delay_periods) | 0.5 to 1.5 | 0.992 | 1.005 | 1.000 | 0.997 | extracted line |
| locked_delay (lock.delay_error_ps) | <= 150 ps | 141.4 | 145.5 | 119.7 | 132.2 | extracted line |
| settled limit cycle (lock.settled_error_ps, last 32 cycles; DR-7) | - | 69.7 | 55.6 | 36.2 | 50.1 | extracted line |
| lock_codes (lock.codes_settled; DR-4) | <= 2 | 2 | 2 | 2 | 2 | extracted line |
| function_tt, function (lock.conv_error_lsb, the first 16 edges after lock) | <= 1 LSB | 0.251 | 0.625 | 0.689 | 0.254 | extracted line |
| dnl (dnl.dnl_lsb, worst of 20 seeds) | <= 0.2 LSB | 0.157 | 0.177 | 0.151 | 0.174 | extracted line |
| dnl_stretch | <= 0.1 LSB (stretch) | missed | missed | missed | missed | extracted line |
| thermometric (codes.bubbles) | <= 1 | 1 | 1 | 1 | 0 | extracted line (each bubble the falling edge of docs/notes/dr19-codes-bubble.md) |
| ck_skew (codes.skew_max_ps) | <= 300 ps | 30 | 62 | 60 | 83 | extracted line |
| step_slip (step.slips) | 0 | 0 | 0 | 0 | 0 | extracted line |
| step_recovery (step.recovery_cycles) | <= 60 cycles | 4 | 11 | 23 | 3 | extracted line |
| power (power.power_mw, analog blocks) | <= 2.0 mW (stretch 1.0) | **2.066** (over) | - | - | - | extracted line (pending) |
| bbpd_wrong (bbpd.wrong_decisions) | 0 | 0 | 0 | 0 | 0 | schematic |
| bbpd offset (bbpd.offset_ps, no mismatch) | - | 0.31 | 0.31 | 0.31 | -0.31 | schematic |
| bbpd_small_wrong, bbpd_small_start (20 seeds at ss_cold) | 0, 0 | - | - | 2 in sample 14; 1 start-dependent point (sample 2) | - | schematic (pending: the offset) |
| ctrl_smoke (ctrl_smoke.failures) | 0 | 0 | 0 | 0 | 0 | d_cosim, no transistors |
| line_d0 (line.d0_ns) | <= 3.85 ns at ss | 2.532 | 3.338 | 3.766 | 1.953 | drawn line, extracted (signoff/dline.toml) |
| line_d40 (line.d40_ns) | >= 4.15 ns at ff_cold | 5.313 | 6.926 | 7.105 | 4.167 | drawn line, extracted |
| line_max_step (line.max_step_ps) | <= 120 ps | 92.8 | 117.6 | 113.5 | 73.7 | drawn line, extracted |
| line_lock_step (line.lock_step_ps; lock code) | <= 75 ps | 72.8 (24) | 72.0 (9) | 66.7 (4) | 73.7 (38) | drawn line, extracted |
| drawn line: DRC (KLayout, Magic), LVS, extraction, layout fault | 0, 0, match, done, caught | | | | | SIGNOFF PASS of signoff/dline.toml |
| planted circuit fault (bbpd_swap) | caught by bbpd_wrong | | | | | signoff/bittap.toml faults: PASS |

The tt, ss_hot and ss_cold line rows that the table gives beyond their rows' corners (D(0) at tt and ff_cold,
D(40) at tt and ss) are the same runs' figures as their post script printed them; `signoff` judges d0 at ss and
d40 at ff_cold only.

Notes on the figures:

- **Step slip at ff_cold** now reads 0. The 5 that FIX-1 counted were the bench's first five cycles, at code 0
  before `load` presets the register (D(0) = 1.96 ns, just under T/2 at ff_cold), 27 to 43 ns before the supply
  step; the measure now counts slips from the step's start, as the row reads, and prints the cycles before it as
  `out_before_step` (5 at ff_cold, 0 elsewhere; docs/notes/step-slips.md).
- **Conversion.** The 16 edges are the first 16 after lock, while the loop is still settling, so the error is
  larger than the first cut's 0.25 LSB (which was read 100 cycles after lock) at the ss corners.
- **Power** at tt is 2.066 mW for the analog blocks alone, over the 2.0 mW row before the controller's share. The
  line takes 1.605 mW of it (78 %) and the other blocks 0.46 mW together (run POW-1, docs/notes/power.md), and
  three attempts at the line's stage (run POW-2) show why: at lock its power times its start delay D(0) is set by
  each node's fixed capacitance, so with D(0) at its bound the analog blocks would still take about 1.90 mW, over
  the 1.8 mW the plan gives them. Pending `bittap:spec:power`: out of reach for the committed tile only, and the
  levers of the plan's section "The line at lower power" ("bittap architecture") are the power work still to come.
- **Phase detector offset** (bbpd_small_wrong): 3 of 20 seeds at ss_cold decide wrongly at +10 ps, none at 20 ps
  or more; the race of DR-14 is gone. Three attempts (run BBPD-1, docs/notes/dr14-bbpd-race.md) show the offset set
  by the input inverters' trip-point mismatch, which only more gate area on every tap would cut. Pending.
- **Locked delay** reads 145.5 ps at ss_hot, but as CI-5 measured it the figure can't exceed 150 ps: lock was read
  from the first cycle after which |D - T| stays within 150 ps, and at ss_hot the loop leaves that band at cycles
  52 to 55 (+198 ps). Lock is now defined by the register's first reversal once it tracks UP (DR-20,
  doc/design_review.rst).
- **Margins of the line**: D(0) at ss_cold 84 ps under its bound, D(40) at ff_cold 17 ps over it, against the
  re-centring's targets of 3 sigma of mismatch and the wiring's +-14 % (about 200 ps and 150 ps): not met, pending
  `recentre_margin` (docs/notes/dr11-recentre.md).
- **Runs outside CI on this line** (run OCI-1, docs/notes/outside-ci-runs.md): the duty starts, `lock` on seed 7 and
  with the hold latch started at 1 meet every row; the crossings meet every row but the line's step next to lock at
  the two fast crossings (76.5 and 78.9 ps, pending `crossing_lock_step`); DR-13's wiring +-14 % misses the range by
  15 ps (D(0)) and 34 ps (D(40)) (pending under recentre_margin).

![the drawn line](docs/dline_layout.png)

`docs/dline_layout.png`: the drawn delay line (40.3 x 115 um: 19 tiles and, on top, the 40 bank drivers), generated
by `make docs/dline_layout.png` (`layout/plot_layout.py`, KLayout's LayoutView) from the GDS that `layout/dline.py`
draws.

**CI time.** CI-5 printed 2191 s (36.5 minutes) on 8 cores; CI-4 and CI-3 took 2279 s and 2624 s for the same
benches, over the 30-minute aim (pending `ci_time`).
CI-5's `spec` checks took 2119 s (bittap.toml) and 1070 s (dline.toml, side by side). The longest single run is
`lock` at ff_cold, 26 CPU-minutes when measured alone (over the 20-minute limit for one run); the whole is about
320 CPU-minutes, over the 240 of the plan (docs/notes/ci-time.md). A landing machine twice as slow would take 73 to
88 minutes, within CI's 120.

## 2. Use

    make         # build from source: the controller's d_cosim library, the line's netlist and its layout (GDS)
    make sim     # the whole circuit at tt: lock from reset and conversion figures
    make test    # build, pytest, and `signoff run` on each configuration in signoff/ (bittap.toml, dline.toml)
    make design  # the 45 % and 55 % clock-duty starts (signoff/extra/design.toml), outside CI
                       # (last run on an earlier detector: signoff/pending, bbpd_corners)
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
