# bittap

bittap is a fine-time interpolator IP for the input-capture timer of a SKY130 microcontroller. A 250 MHz timer
clock (T = 4 ns) runs down an eight-stage varactor-loaded delay line. A bang-bang loop, with a 40-position
thermometric shift register, locks the line to one period. Eight samplers clocked by the taps then turn a capture
edge into one of eight 500 ps bins: the fine part of the timestamp, beside the host timer's coarse count. It
carries the coarse-fine, delay-locked-line architecture published for time-of-flight PET readout ("A
Multichannel and Compact Time to Digital Converter for Time of Flight Positron Emission Tomography", sections
III-B and III-C) to SKY130, locked to the microcontroller's fixed clock across 1.62 to 1.98 V and -40 to 125 C.
The datasheet, [docs/datasheet.md](docs/datasheet.md), gives the pins and their timing, the operating conditions,
every row at every corner, the integration notes and what changed from the reference design.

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
The other blocks are schematic, with the taps' outside wires as estimates (DR-12). The controller runs in d_cosim
in the whole-circuit decks and as the kit's cells of its routed block in `power`. Every figure in the table is from
CI-11:

- **CI-11**: `.ci/run` in a clean clone of commit f82f711, as CI runs it (`env -i PATH PDK_ROOT PDK CI=true`, an
  empty HOME), on this machine's stock ngspice 45, 8 cores, nothing else running: exit 0, SIGNOFF OPEN on
  bittap.toml (only `power` and `bbpd_small_wrong` fail, both on `signoff/pending`), SIGNOFF PASS on dline.toml,
  pytest 620 passed, the four planted faults of bittap.toml and the layout fault of dline.toml caught, printed run
  time 2888 s. Commit f82f711 adds the controller's `locked` and `code` outputs, its register in four gated
  groups, the reset and register tests on the routed cells, the flow bench's checks and the cheaper `bbpd_small` and
  `line` decks. The commits after it change text, whitespace in rtl/dll_ctrl.sv and the fault patches (run in
  CI-12), and, after CI-12, one helper in bittap/measure.py that reads the same instants (pytest 620 passed).
- CI-12, the same run on commit 8569357 (dll_ctrl.sv's register assignments aligned, the fault patches regenerated,
  text): exit 0, every figure the same as CI-11's, SIGNOFF OPEN and PASS as there, printed time 3258 s. The 370 s
  between the two, for the same simulations, is read as the machine's spread from one run to the next.
- CI-10 (commit 4c65bbd, 2803 s) gave the same figures within 0.5 ps for every row the two share, but power (2.370
  mW, the controller 0.264) and the flow's slacks.
- The figures of earlier runs (CI-1 to CI-10, FIX-1) are in the git history of this file.

The table lists each row at the four corners.

| row | limit | tt | ss_hot | ss_cold | ff_cold | kind |
|---|---|---|---|---|---|---|
| lock_time (lock.lock_cycles) | <= 200 cycles | 90 | 53 | 77 | 145 | extracted line |
| lock event (lock.lock_event_cycles; DR-20) | - | 101 | 65 | 89 | 157 | extracted line |
| no_harmonic_lock (lock.delay_periods) | 0.5 to 1.5 | 0.992 | 1.005 | 1.000 | 0.997 | extracted line |
| locked_delay (lock.delay_error_ps, 64 cycles after the event) | <= 150 ps | 70.5 | 55.7 | 35.8 | 50.2 | extracted line |
| settled limit cycle (lock.settled_error_ps, the window's last 32 cycles; DR-7) | - | 70.5 | 55.3 | 35.6 | 50.2 | extracted line |
| lock_codes (lock.codes_settled; DR-4) | <= 2 | 2 | 2 | 2 | 2 | extracted line |
| lock_flag (lock.locked_error_cycles: locked against the event; DR-37) | 0 cycles | 0 | 0 | 0 | 0 | extracted line, controller in d_cosim |
| function_tt, function (lock.conv_error_lsb, the first 16 edges after the event) | <= 1 LSB | 0.252 | 0.686 | 0.688 | 0.252 | extracted line |
| dnl (dnl.dnl_lsb, worst of 20 seeds) | <= 0.2 LSB | 0.158 | 0.177 | 0.152 | 0.174 | extracted line |
| dnl_stretch | <= 0.1 LSB (stretch) | missed | missed | missed | missed | extracted line |
| thermometric (codes.bubbles) | <= 1 | 0 | 0 | 0 | 0 | extracted line |
| ck_skew (codes.skew_max_ps) | <= 300 ps | 30 | 62 | 60 | 83 | extracted line |
| step_slip (step.slips: wrong decisions, D out of range) | 0 | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | 0 (0, 0) | extracted line |
| decisions judged beyond 30 ps (step.decisions_judged) | - | 69 | 66 | 94 | 63 | extracted line |
| step_recovery, one phase of the limit cycle (step.recovery_cycles) | <= 60 cycles | 4 | 11 | 23 | 3 | extracted line |
| power (power.power_mw, whole IP, controller as cells) | <= 2.0 mW (stretch 1.0) | **2.358** (over) | - | - | - | extracted line, routed cells (pending) |
| controller's share (power.controller_mw) | budget 0.2 mW | **0.247** (over) | - | - | - | routed cells (pending ctrl_power) |
| dshot_rms (model.dshot_rms_ps, 2000 edges) | <= 230 ps | 200.6 | 207.1 | 204.7 | 204.1 | model |
| model_taps (model.tap_error_ps) | <= 15 ps | 4.99 | 4.62 | 4.34 | 4.44 | model against extracted line |
| ctrl_bench, ctrl_reset (ctrl.failures, ctrl.reset_unknowns) | 0, 0 | 0, 0 | | | | model (four corners' parameters); RTL and routed cells in Icarus |
| ctrl_register (ctrl.register_mismatches: against a plain register, 20000 cycles) | 0 | 0 | | | | RTL and routed cells in Icarus |
| ctrl_cells (ctrl_cells.failures) | 0 | 0 | | | | routed cells |
| flow setup slack slow / fast (ns) | >= 0 | 0.126 / 0.877 | | | | routed, sky130hd |
| flow hold slack slow / fast (ns) | >= 0 | 0.399 / 0.098 | | | | routed, sky130hd |
| flow_violations (router and DRC markers) | 0 | 0 | | | | routed, sky130hd |
| bbpd_wrong (bbpd.wrong_decisions) | 0 | 0 | 0 | 0 | 0 | schematic |
| bbpd offset (bbpd.offset_ps, no mismatch; hysteresis 0 at every corner) | - | 0.31 | 0.31 | 0.31 | 0.31 | schematic |
| bbpd_small_wrong (20 seeds; reads, samples) | 0 | **2** (1) | **6** (3) | **8** (4) | 0 | schematic, on the line's half-stages (pending) |
| bbpd_small_start (20 seeds) | 0 | 0 | 0 | 0 | 0 | schematic, on the line's half-stages |
| ctrl_smoke (ctrl_smoke.failures) | 0 | 0 | 0 | 0 | 0 | d_cosim, no transistors |
| line_d0 (line.d0_ns) | <= 3.85 ns at ss | 2.532 | 3.338 | 3.766 | 1.953 | drawn line, extracted (signoff/dline.toml) |
| line_d40 (line.d40_ns) | >= 4.15 ns at ff_cold | 5.313 | 6.926 | 7.105 | 4.167 | drawn line, extracted |
| line_max_step (line.max_step_ps) | <= 120 ps | 92.9 | 117.5 | 113.5 | 73.8 | drawn line, extracted |
| line_lock_step (line.lock_step_ps; lock code) | <= 75 ps | 72.8 (24) | 72.0 (9) | 66.7 (4) | 73.8 (38) | drawn line, extracted |
| drawn line: DRC (KLayout, Magic), LVS, extraction, layout fault | 0, 0, match, done, caught | | | | | SIGNOFF PASS of signoff/dline.toml |
| planted circuit faults: bbpd_swap, dline_r_short | caught by bbpd_wrong, by model_taps (39 to 50 ps at the four corners) | | | | | signoff/bittap.toml faults: PASS |
| planted logic faults: ctrl_boost_short, ctrl_reset_drop | caught by ctrl_bench, by ctrl_reset (the routed cells) | | | | | signoff/bittap.toml faults: PASS |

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
- **Model.** The real-number model (`model/`) takes its parameters from the same corner's runs on the extracted
  line: the stage delay at the limit cycle's two codes and the codes either side, the detector's threshold, a
  sampler's sampling instant and a `.noise` estimate of each stage's jitter (docs/notes/model.md). Its stages are
  alike, so `model_taps` holds the drawn line's taps to even stages. The double-shot figures lie within the
  statistical spread of 1000 pairs (about 5 ps) of the quantisation's 204 ps.
- **Controller.** The register's 40 flops are clocked in four groups of ten, each through its own kit clock gate,
  and only the group holding the flop that steps is enabled (DR-35, DR-41). `locked` rises at the register's first
  reversal among its tracking steps, the cycle of the lock event at every corner (lock_flag), and `code[5:0]` gives
  the position in Gray code (DR-37, DR-42). The flow bench times the block that `make build` routed and fails on any
  check_setup finding or violator; every row is met with at least 0.098 ns of slack (docs/notes/controller-flow.md).
  The bench around the model, the reset test and the register test against a plain register, on the RTL and on the
  routed cells, find nothing (docs/notes/ctrl-bench.md, section 8).
- **Power** at tt is 2.358 mW for the whole IP, over the 2.0 mW row: the analog blocks 2.111 mW, of which the line
  took 1.605 mW in POW-1 (docs/notes/power.md), and the controller 0.247 mW against its 0.2 mW budget (0.264 in
  CI-10). About 160 uW of the controller is clock and flops before any logic, and a turn of UP and HALF costs about
  50 uW in the limit cycle (docs/notes/power.md, sections 6 and 7, pending `ctrl_power`). Pending
  `bittap:spec:power`: the levers of "bittap architecture", section "The line at lower power", are not built yet.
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

**CI time.** CI-11 printed 2888 s (48.1 minutes) on 8 cores, over the 30-minute aim (pending `ci_time`). The times
of its run folders add up to 329 minutes, against CI-10's 363: `lock` 76, `dnl` 62, `codes` 55, `line` 40,
`step` 36, `bbpd_small` 34, `model` 10, `power` 9, the rest 7. The faults took 300 s of wall time, 39 s more than in
CI-10, because ctrl_reset_drop routes the controller again. `line` and `bbpd_small` are the cheaper decks of runs
CIT-2 and CIT-3. The longest single run is still `lock` at ff_cold, 28 minutes, over the 20-minute limit for one
run, and it sets the wall time (docs/notes/ci-time.md, section 14). A landing machine twice as slow would take
96 to 109 minutes (CI-11, CI-12), within CI's 120 with little margin.

## 2. Use

    make         # build from source: the controller's d_cosim library and its routed cell netlist (the stock
                 # OpenROAD flow, about 5 CPU-minutes), the line's netlist and its layout (GDS)
    make sim     # the whole circuit at tt: lock from reset and conversion figures
    make test    # build, pytest, and `signoff run` on each configuration in signoff/ (bittap.toml, dline.toml)
    make design  # the 45 % and 55 % clock-duty starts (signoff/extra/design.toml), outside CI
    make crossings     # line, bbpd and lock at the crossings (signoff/extra/crossings.toml), outside CI
    make latch1        # lock from reset with the hold latch started at 1 (signoff/extra/latch1.toml), outside CI
    make dr13          # the drawn line with its extracted capacitors x 1.14 / x 0.86 (DR-13), outside CI
    make docs/dline_layout.png  # the layout picture, drawn by KLayout from the GDS
    make ctrl          # the controller's bench around the model, the reset and register tests (build/ctrl_bench)
    make ctrl-power    # the controller's supply at tt by activity and by cell class (signoff/extra/ctrl_power.toml)
    make model-records # the model's code density and double-shot records at four corners, outside CI
    make plot          # docs/lock_tt.png from `make sim`'s run
    make line-plot     # docs/line_delay.png from a `signoff run signoff/dline.toml`'s line runs

`.ci/run` checks that `$PYTHON_EXE` (by default `/opt/eda/bin/python3`) imports klayout and makes a Python
environment of its own with the packages the project imports (numpy, pytest, matplotlib). It then calls `make test`
and prints `signoff/pending` and its own run time.

Tools it needs, all on the `chip` machine image: `signoff` (the project's sign-off command; only its last line
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that what failed is listed in `signoff/pending`), ngspice 45
with its d_cosim and `vlnggen`, Verilator, Icarus Verilog (`iverilog`, `vvp`) for the model and the controller's
bench, OpenROAD-flow-scripts under `FLOW_HOME` (by default `/opt/orfs/flow`) with `yosys` and `openroad`, KLayout's
Python module (`$PYTHON_EXE`) and `klayout`, Magic and netgen (through `signoff`), the sky130A kit under
`PDK_ROOT`, GNU make, gcc, and Python 3.11 (`.ci/run` installs numpy, pytest and matplotlib into its own
environment).

## 3. Repository

- `spice/`: one block a file. The blocks are `clkbuf.sp`, `dline.sp`, `edgerx.sp`, `bbpd.sp`, `sampler.sp` and
  `retime.sp`; `bittap.sp` wires them. `dline.sp` is generated by `dline_gen.py`.
- `layout/`: `dline.py` draws the whole line with klayout.db (sizes from `spice/dline_gen.py`) into
  `build/gds/dline.gds`; `plot_layout.py` draws `docs/dline_layout.png`; `wiring.py` sums an extracted netlist's
  wiring; `scale_caps.py` scales its capacitors (DR-13).
- `rtl/`: the controller, `dll_ctrl.sv`, its clock gate (`clock_gate.sv`, the kit's dlclkp in the flow) and its
  d_cosim wrapper. `rtl/rtl.mk` builds it with Verilator.
- `flow/`: the controller's configuration for the stock OpenROAD flow on sky130hd (config.mk, the SDC, the timing
  script); `bittap/flow.py` runs it, and `bittap/cell_netlist.py` turns the routed block into the kit's cells.
- `model/`: the real-number SystemVerilog model (`bittap_rnm.sv` and its blocks), its double-shot testbench, the
  controller's bench and reset test, and `params/`, the parameter packages over the code range (generated by
  `python3 -m bittap.model range-params`).
- `benches/`: the plain ngspice decks. They are `line`, `bbpd`, `bbpd_small`, `lock` (and `lock_d45`, `lock_d55`,
  `lock_h1`), `dnl`, `codes`, `step`, `power`, `ctrl_smoke`, `ctrl_cells`, and the model's characterisations
  `char_pd`, `char_sampler` and `char_noise`.
- `bittap/`: the Python measurement code (numpy). `bench.py` holds the command benches that run a trim search
  first, `model.py` the model bench, `ctrl.py` the controller's bench and `flow.py` the flow bench.
- `tests/`: pytest tests, with their own cases in `tests/cases/`.
- `signoff/`: `bittap.toml` (kind models, every locked row, the whole circuit on the extracted line),
  `dline.toml` (kind analog: the drawn line's DRC, LVS, extraction, line rows and layout fault), the locked limits
  copy, `pending`, and `extra/` for the runs outside CI.
- `doc/design_review.rst`: the design review record (each failing case, its severity, fix, test and result).
- `docs/`: the datasheet (`datasheet.md`), design notes (`notes/`) and plots.
