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

## Results

Every figure below is schematic (no block is drawn yet) and comes from one of these runs:

- **CI-1**: `.ci/run` in a clean clone of commit 788e286, with the session's ngspice build. It ran every bench of
  `signoff/bittap.toml`, the line sweep included, since that was still in it then.
- **step-2**: `signoff sim signoff/bittap.toml step --corner ss_cold,ss_hot` on commit 38877f2. This is after the
  fix that takes vstep from the corner (see docs/notes/benches.md).
- **power-3**: `signoff sim signoff/bittap.toml power --corner tt` on commit 87933c1.
- **design-1**: `signoff run` of the duty-start configuration on commit 788e286 (now part of
  `signoff/extra/design.toml`).
- **tt-40p**: `signoff sim signoff/bittap.toml lock codes step --corner tt` on commit 2e1fc17 (the long runs' 40 ps
  step limit, added for CI's time after CI-1). Its tt figures:
  - lock: 89 cycles, 1.005 periods, locked delay 99 ps, settled error 57 ps, conversion 0.252 LSB, 2 codes;
  - codes: 0 bubbles, skew 51 ps;
  - step: 0 slips, recovery 13 cycles.

  These lie within a few picoseconds of CI-1's. CI's own run on the final commit prints the figures of record.

The dnl figures are CI-1's waveforms measured again by the final `bittap.measure`, which leaves each trim run's
first cycle out.

| row | limit | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| lock_time (lock.lock_cycles) | <= 200 cycles | 89 | 53 | 73 | 141 | CI-1 |
| no_harmonic_lock (lock.delay_periods) | 0.5 to 1.5 | 1.004 | 0.995 | 0.994 | 1.004 | CI-1 |
| locked_delay (lock.delay_error_ps, from the first cycle inside the band) | <= 150 ps | 103 | 108 | 141 | 98 | CI-1 |
| settled limit cycle (lock.settled_error_ps, last 32 cycles) | (DR-7) | 53 | 53 | 53 | 51 | CI-1 |
| function, function_tt (lock.conv_error_lsb, 16 edges) | <= 1 LSB | 0.250 | 0.250 | 0.250 | 0.251 | CI-1 |
| lock_codes (lock.codes_settled, DR-4) | <= 2 | 2 | 2 | 2 | 2 | CI-1 |
| thermometric (codes.bubbles, 64 edges) | <= 1 | 0 | 0 | 0 | 0 | CI-1 |
| ck_skew (codes.skew_max_ps, DR-5) | <= 300 ps | 50 | 40 | 51 | 92 | CI-1 |
| step_slip (step.slips) | 0 | 0 | 0 | 0 | 0 | CI-1 (tt, ff_cold), step-2 (ss) |
| step_recovery (step.recovery_cycles) | <= 60 cycles | 13 | 13 | 22 | 5 | CI-1 (tt, ff_cold), step-2 (ss) |
| dnl (dnl.dnl_lsb, worst of 20 seeds) | <= 0.2 LSB | 0.158 | 0.150 | **0.360** (sample 7; the other 19 <= 0.124) | 0.152 | CI-1, re-measured |
| dnl_stretch | <= 0.1 LSB (stretch) | missed | missed | missed | missed | CI-1, re-measured |
| power (power.power_mw, analog blocks, controller left out) | <= 2.0 mW (stretch 1.0, missed) | 1.634 | - | - | - | power-3 |
| bbpd_wrong (bbpd.wrong_decisions) | 0 | 0 | 0 | 0 | 0 | CI-1 |
| bbpd offset (bbpd.offset_ps, no mismatch; the 2 ps grid's midpoint) | (<= 15 ps with mismatch) | -1.0 | -1.0 | -1.0 | -1.0 | CI-1 |
| ctrl_smoke (ctrl_smoke.failures) | 0 | 0 | 0 | 0 | 0 | CI-1 |
| line_d0 (line.d0_ns) | <= 3.85 ns at ss | 2.627 | 3.379 | 3.781 | 2.033 | CI-1 |
| line_d40 (line.d40_ns) | >= 4.15 ns at ff_cold | 5.312 | 6.674 | 6.879 | 4.261 | CI-1 |
| line_max_step (line.max_step_ps) | <= 120 ps | 86.2 | 108.7 | 98.4 | 70.5 | CI-1 |
| line_lock_step (line.lock_step_ps; lock code) | <= 75 ps | 72.3 (23) | 72.4 (10) | 61.3 (4) | 70.5 (36) | CI-1 |
| lock_d45 / lock_d55 (45 % and 55 % clock duty: lock_cycles, delay_periods) | <= 200, 0.5 to 1.5 | - | - | - | 141, 1.004 / 141, 1.004 | design-1 |

Notes on the figures:

- **Conversion error.** The lock bench places its 16 edges at (k + 1/2) T/16 after the clock edge, a quarter of a
  bin from each bin edge. An ideal converter is then 0.25 LSB off on every edge; the run's 0.250 to 0.251 says
  the taps are within a few picoseconds of ideal where those edges fall.
- **Locked delay.** `delay_error_ps` counts from the first cycle that enters the 150 ps band, so the last step of
  the approach is in it. The loop's settled two-code limit cycle is 51 to 53 ps from T at every corner.
- **Power.** The power figure leaves the controller out until it runs as the kit's cell transistors (a later
  issue): see `power_controller` in `signoff/pending`.
- **DNL.** At ss_cold, 1 of the 20 seeds misses. Its trim search took a phase-detector decision of UP = 0 at
  D = T - 132 ps, so the limit cycle it found sits a code low (open in `signoff/pending`).
- **Outside CI.** The line sweep and the duty starts are in `signoff/extra/design.toml`, run by `make design`.
  CI runs the stock ngspice build, which is too slow for them (docs/notes/ci-time.md).

![lock from reset at tt](docs/lock_tt.png)

`docs/lock_tt.png`: the register code and the line delay per cycle from reset at tt (CI-1's lock run, drawn by
`make plot`, i.e. `bittap/plot_lock.py`).

## Use

    make         # build from source: the controller's d_cosim library, the line's netlist and its layout (GDS)
    make sim     # the whole circuit at tt: lock from reset and conversion figures
    make test    # build, pytest, and `signoff run` on each configuration in signoff/ (bittap.toml, dline.toml)
    make design  # the 45 % and 55 % clock-duty starts (signoff/extra/design.toml), outside CI
    make bbpd-corners  # the phase detector's small-skew sweep, 20 seeds at tt, ss_hot, ff_cold, outside CI
    make crossings     # line, bbpd and lock at the crossings (signoff/extra/crossings.toml), outside CI
    make dr13          # the drawn line with its extracted capacitors x 1.14 / x 0.86 (DR-13), outside CI
    make docs/dline_layout.png  # the layout picture, drawn by KLayout from the GDS

`.ci/run` makes a Python environment of its own with the packages the project imports (numpy, pytest,
matplotlib), calls `make test`, prints `signoff/pending` and its own run time.

Tools it needs, all on the `chip` machine image: `signoff` (the project's sign-off command; only its last line
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that what failed is listed in `signoff/pending`), ngspice 45
with its d_cosim and `vlnggen`, Verilator, KLayout's Python module (`$PYTHON_EXE`) and `klayout`, Magic and
netgen (through `signoff`), the sky130A kit under `PDK_ROOT`, GNU make, gcc, and Python 3.11 (`.ci/run` installs
numpy, pytest and matplotlib into its own environment).

## Repository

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
- `docs/`: the review table (`review.md`), design notes (`notes/`) and plots.
