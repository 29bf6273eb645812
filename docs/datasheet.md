# bittap datasheet: fine-time interpolator for SKY130

bittap splits each 4 ns period of a microcontroller's 250 MHz timer clock into eight 500 ps bins. An input-capture
timer counts clock edges for the coarse time, and bittap's eight-bit thermometer word gives the fine part. A
capture edge then resolves to about 204 ps rms double-shot (LSB over the square root of 6) rather than one clock
period. The clock runs down an eight-stage delay line whose stages are loaded by switched MOS varactor units. A
bang-bang loop with a 40-position thermometric shift register locks the line to one period at every process,
supply and temperature corner, and eight samplers clocked by the line's taps sample the capture input.

The IP is built on sky130A with 1.8 V devices. The delay line is drawn and every whole-circuit figure below is
simulated on its extracted netlist (capacitance only). The clock buffer, edge receiver, phase detector, samplers
and retime flops are transistor schematics with junction areas and estimated wire loads. The controller is
synthesisable SystemVerilog (`rtl/dll_ctrl.sv`), taken through the kit's OpenROAD flow on sky130hd.

## 1. Block diagram

The figure shows the five analog blocks and the controller.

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
                    | 40-position          +-------+    +--------+      |
                    | register  |             IN ------>| edgerx |------+
                    +-----------+
```

## 2. Pins

The IP's pins are listed in the table below. Internal nets (CKC, UP, HALF, VAR[39:0]) join the analog blocks and the
controller inside the IP.

| pin | direction | description |
|---|---|---|
| CLK | input | timer clock, 250 MHz (T = 4.000 ns), 45 to 55 % duty |
| IN | input | capture input; rising edges are converted |
| Q[7:0] | output | thermometer word, bit i = 1 when IN was high at tap i; retimed to CK |
| rst_n | input | controller reset, low active: asynchronous assert, released on the second rising CLK edge |
| load | input | synchronous to CLK: presets the register to load_code |
| load_code[5:0] | input | preset code, 0 to 40 (larger values clamp to 40) |
| locked | output | high from the register's first reversal of direction after the start-up climb and boost; cleared by rst_n and by load |
| code[5:0] | output | the register's position, 0 to 40, in Gray code; one bit changes a step |
| VDD, VSS | supply | 1.62 to 1.98 V |

### 2.1 Output timing

The word of sample cycle n holds IN sampled at PHI0 to PHI7 of that cycle, where PHI0 follows CLK rising edge n
through the clock buffer and the lead-in stage. It is valid after rising CK edge n + 2 and stays valid until CK
edge n + 3. CK lags CLK by 0.43 ns (ff_cold) to 0.58 ns (ss_cold) at lock (run MOD-1, from the CLK pin to PHI0 and PHI0 to CK),
so the host register should sample Q on rising CLK edge n + 3. It then has about 3 ns of setup and at least
0.43 ns plus the word register's clock-to-Q of hold, and the word belongs to the clock cycle that CLK edge n
started: the latency is three clock cycles. Bits 7, 0 and 1 cross on the falling CK edge and bits 2 to 6
on the rising one before the common word register, so that no retime edge falls within T/4 of its own tap.

### 2.2 The load rule

`load` presets the register and goes straight to tracking. A stored code must give a line delay within 0.6 T to
1.4 T at the present supply and temperature, inside the phase detector's capture range of +-T/2 around T. A code
stored at another temperature or supply may not: then release reset without `load` and let the start-up climb find
the lock. Between the four corners the lock code moves from 4 (ss_cold) to 38 (ff_cold), and D moves by 55 to 90 ps
a code, so a stored code is only good for conditions close to those in which it was stored.

## 3. Operating conditions

The conditions below are those over which every row in section 4 is simulated.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| junction temperature | -40 | 27 | 125 | C |
| clock frequency | | 250 | | MHz |
| clock source (bench) | | 200 ohm, 10 fF, 100 ps edges | | |
| capture pulse width for a decode without flag | 2 T | | | |
| Q load | | 5 | | fF |

The corners are tt (1.80 V, 27 C), ss_hot (ss, 1.62 V, 125 C, passives high), ss_cold (ss, 1.62 V, -40 C,
passives high) and ff_cold (ff, 1.98 V, -40 C, passives low). Three crossings were also run outside CI (section 5).

## 4. Characteristics

Every row is listed at the four corners, with the kind of netlist that gave it and the run that made it. "Extracted"
means the drawn line's extracted netlist with every other block from its schematic. The runs are named in section
8. Rows marked pending are over their limit and are listed in `signoff/pending` with their analysis.

The table below gives every row of the specification and the project's own rows. Lock, conversion, step, codes,
dnl and power run the whole IP with the extracted line. The line rows run the drawn line alone, and the model rows
run the real-number model with parameters from the same corner's block simulations on the extracted line.

| row | limit | tt | ss_hot | ss_cold | ff_cold | kind, run |
|---|---|---|---|---|---|---|
| lock_time, from reset release (cycles) | <= 200 | 90 | 53 | 77 | 145 | extracted, CI-11 |
| lock event: first reversal after the boost (cycles) | - | 101 | 65 | 89 | 157 | extracted, CI-11 |
| no_harmonic_lock (periods) | 0.5 to 1.5 | 0.992 | 1.005 | 1.000 | 0.997 | extracted, CI-11 |
| locked_delay, 64 cycles after the event (ps) | <= 150 | 70.5 | 55.7 | 35.8 | 50.2 | extracted, CI-11 |
| lock_codes, the limit cycle (codes) | <= 2 | 2 | 2 | 2 | 2 | extracted, CI-11 |
| function_tt, function: 16 edges after lock (LSB) | <= 1 | 0.252 | 0.686 | 0.688 | 0.252 | extracted, CI-11 |
| thermometric: bubbles in 64 edges | <= 1 | 0 | 0 | 0 | 0 | extracted, CI-11 |
| ck_skew, PHI0 to CK (ps) | <= 300 | 30 | 62 | 60 | 83 | extracted, CI-11 |
| step_slip through a 100 mV step (cycles) | 0 | 0 | 0 | 0 | 0 | extracted, CI-11 |
| step_recovery, one phase of the limit cycle (cycles) | <= 60 | 4 | 11 | 23 | 3 | extracted, CI-11 |
| dnl, worst of 20 mismatch seeds (LSB) | <= 0.2 | 0.158 | 0.177 | 0.152 | 0.174 | extracted, CI-11 |
| dshot_rms, 2000 edges (ps) | <= 230 | 200.6 | 207.1 | 204.7 | 204.1 | model, CI-11 |
| model_taps (ps) | <= 15 | 4.99 | 4.62 | 4.34 | 4.44 | model against extracted, CI-11 |
| power, whole IP at 1.8 V, 27 C, 10 MHz input (mW) | <= 2.0 | **2.358** (pending) | - | - | - | extracted line, controller as cells, CI-11 |
| controller's share of power (mW) | - | 0.247 (budget 0.2, pending) | - | - | - | routed cells, CI-11 |
| line D(0) (ns) | <= 3.85 at ss | 2.532 | 3.338 | 3.766 | 1.953 | drawn line, CI-11 |
| line D(40) (ns) | >= 4.15 at ff_cold | 5.313 | 6.926 | 7.105 | 4.167 | drawn line, CI-11 |
| line largest step (ps) | <= 120 | 92.9 | 117.5 | 113.5 | 73.8 | drawn line, CI-11 |
| line step next to lock (ps) | <= 75 | 72.8 | 72.0 | 66.7 | 73.8 | drawn line, CI-11 |
| bbpd_wrong over +-1.8 ns, and HALF | 0 | 0 | 0 | 0 | 0 | schematic, CI-11 |
| bbpd_small_wrong, 20 seeds (reads) | 0 | **2** | **6** | **8** | 0 | schematic, CI-11 (pending) |
| bbpd_small_start, 20 seeds (points) | 0 | 0 | 0 | 0 | 0 | schematic, CI-11 |
| ctrl_bench (failed checks, four corners' parameters) | 0 | 0 | | | | model, CI-11 |
| ctrl_reset (unknown outputs, Icarus) | 0 | 0 | | | | RTL and routed cells, CI-11 |
| ctrl_register (cycles unlike a plain register) | 0 | 0 | | | | RTL and routed cells, CI-11 |
| lock_flag (cycles between locked and the lock event) | 0 | 0 | 0 | 0 | 0 | extracted, CI-11 |
| ctrl_cells (failed checks) | 0 | 0 | | | | routed cells, CI-11 |
| flow setup slack, slow / fast (ns) | >= 0 | 0.126 / 0.877 | | | | routed, sky130hd, CI-11 |
| flow hold slack, slow / fast (ns) | >= 0 | 0.399 / 0.098 | | | | routed, sky130hd, CI-11 |
| flow_violations (router and DRC markers) | 0 | 0 | | | | routed, sky130hd, CI-11 |

The step_recovery figures are for the one phase of the limit cycle and of the four-cycle step counter that the
step bench meets. A step that meets another phase takes longer, by up to one tracking step (four cycles) for the
limit cycle's other code and up to one more for the step counter's phase.

The logic rows have no corners: the controller's bench runs the four corners' parameter packages itself, and the
flow times the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5 % derate. The power row is
over its limit: the line takes 1.6 mW through the fixed load on its nodes, and the controller 0.247 mW against the
0.2 mW budgeted for it. The levers are the next design step. The small-skew reads are the phase detector's offset
with mismatch at the +-10 ps points only, with three recorded attempts.

### 4.1 Stretch rows

The stretch rows gate nothing and are printed by every CI run.

| row | limit | tt | ss_hot | ss_cold | ff_cold | kind, run |
|---|---|---|---|---|---|---|
| dnl_stretch | <= 0.1 LSB | 0.158 | 0.177 | 0.152 | 0.174 | extracted, CI-9: missed |
| power_stretch | <= 1.0 mW | 2.358 | - | - | - | extracted, CI-11: missed |

## 5. Crossings and runs outside CI

The crossings that the specification's ranges allow were run once outside CI on the drawn line (run OCI-1, before
the phase detector's closer and reset changes of DR-23): fast and hot at low supply (ff_hot_low: ff, 1.62 V,
125 C), slow with low passives (ss_passlow) and fast with high passives (ff_passhigh). The phase detector and the
whole loop met every row at all three. The line's step next to lock was 76.5 ps at ff_hot_low and 78.9 ps at
ff_passhigh, over its 75 ps project row (pending `crossing_lock_step`). With the extracted wiring scaled by 1.14 at
ss_cold, D(0) reads 3.865 ns (15 ps over 3.85), and scaled by 0.86 at ff_cold D(40) reads 4.116 ns (34 ps under
4.15), so the range has no margin for the kit's +-14 % interconnect spread (pending `recentre_margin`).
docs/notes/outside-ci-runs.md holds the table.

## 6. Curves

The lock from reset at tt is shown below, with the register code and the line delay against the cycle from reset
release (run LOCK-2, extracted line).

![lock from reset at tt](lock_tt.png)

The line delay against the register code at the four corners is shown below. Each corner locks where its curve
crosses T (run LINE-2, the `line` bench on the drawn line, extracted).

![line delay against code](line_delay.png)

The model's code-density DNL of the eight bins and its double-shot error histogram at the four corners are shown
below (run MOD-R1, `make model-records`, 200000 uniform edges a corner in four records). The model holds no
mismatch, so its DNL is that of the line's systematic tap errors and the wrap bin's dither. The transistor DNL with
mismatch is the `dnl` row above.

![model DNL and double-shot histogram](model_records.png)

The drawn delay line (40.3 x 115 um, 19 tiles and the 40 bank drivers on top) is shown below.

![the drawn line](dline_layout.png)

## 7. Integration notes

### 7.1 Start-up

Hold rst_n low while CLK runs, then release it. The register starts at code 0, the minimum delay. It steps up once
every four cycles while HALF reads 1 (the line delay D is below T/2 modulo T), then takes twelve more up-steps
(the boost) and hands over to the phase detector. From reset release the loop locks within 200 cycles at every
corner (lock_time in section 4). Because the line starts below T at every corner and climbs, it can't lock at 2T.
Conversions made before lock are not valid. `locked` rises on the register's first reversal of direction among its
tracking steps, the lock bench's own event, so a host can start converting once it reads `locked` high. `locked`
and `code` change after rising CKC edges, a clock buffer's delay after CLK, and settle within the period, so the
host takes them through a two-flop synchroniser.

### 7.2 The stored code

A code read back from `code` after lock can be stored and preset with `load` after a later reset, which skips
the climb. The host converts the Gray code to binary for `load_code` (bit 5 as it is, then each lower bit XOR the
binary bit above it). One bit changes a step, so a read at any moment returns the position before or after the
step, never a mix of the two. The load rule of section 2.2 applies.

### 7.3 Coarse count and decode

The host timer counts rising CLK edges. For a capture edge, the host takes the first 0-to-1 transition in sampling
order across consecutive words (bits 0 to 7 of cycle c, then bit 0 of cycle c + 1). A transition into bit z of
cycle c places the edge in the bin that ends at tap z, and its time is (c + z/8 - 1/16) T, less a fixed offset
that cancels in every difference of two edges. A lone bubble (one sample unlike both neighbours) is voted by its
neighbours first. A 1-to-0 transition within one period of the rise marks a pulse shorter than T. It is flagged and
never read as the rising edge. `bittap/decode.py` and `model/decode.sv` implement this decode.

## 8. Runs

The figures above come from the runs listed below.

| run | what was run | record |
|---|---|---|
| CI-11 | `.ci/run` in a clean clone of commit f82f711, as CI runs it (`env -i`, an empty HOME), 8 cores, nothing else running: exit 0, 2888 s | README.md |
| CI-10 | `.ci/run` in a clean clone of commit 4c65bbd, as CI-11: exit 0, 2803 s | README.md |
| CI-9 | `.ci/run` in a clean clone of commit 56ef400, as CI runs it | README.md |
| LINE-2 | `signoff sim signoff/dline.toml line` at the four corners on commit b2960ef, whose line is this release's: the same line figures as CI-10 | docs/line_delay.png |
| LOCK-2 | `signoff sim signoff/bittap.toml lock --corner tt` on commit b2960ef's circuit: 90 cycles to lock and 70.25 ps locked error, against CI-10's 90 and 70.21 | docs/lock_tt.png |
| MOD-1 | the `model` bench at the four corners, before the release's first commit | docs/notes/model.md |
| MOD-R1 | `make model-records` with the parameter packages of LINE-2 and MOD-1 | docs/notes/model.md |
| CTRL-1 | the `ctrl` bench and the reset test | docs/notes/ctrl-bench.md |
| FLOW-4, CELLS-2, POWER-1 | the `flow` bench, the routed controller as cells, and `power` at tt with it | docs/notes/controller-flow.md |
| OCI-1 | the crossings, DR-13's wiring spread and the duty starts, outside CI, before DR-23 | docs/notes/outside-ci-runs.md |

## 9. What changed from the reference design, and why

bittap carries the architecture of "A Multichannel and Compact Time to Digital Converter for Time of Flight
Positron Emission Tomography" to SKY130. That design couples a pipeline counter with a four-stage DLL whose
inverters are loaded with MOS varactors, locked by a bang-bang phase detector and a thermometric bidirectional
shift register (sections III-A and III-B). The changes are listed below.

- **A fixed clock over a wide PVT range.** The reference derives its clock from a free-running ring oscillator
  built from the same inverters as the line, so the line only has to absorb mismatch and the period follows PVT
  (section III-C). Here the clock is the microcontroller's fixed 250 MHz clock, so the line must reach one period
  from 1.62 to 1.98 V and -40 to 125 C, a delay spread of more than two to one. No calibration signal is needed
  for the period, which is known.
- **Eight stages for 250 MHz.** The reference runs its counter at 2.45 GHz with four stages and a 102 ps bin
  (section IV). The host timer here counts at 250 MHz, so eight stages give the 500 ps bin, and the coarse count
  comes from the host timer rather than an IP counter.
- **The poly-resistor stage and the graded units.** Equal MOS-driven units can't give both the range and a
  120 ps step over a 3:1 drive spread (DR-1). Each inverter drives its node through a kit poly resistor, and the
  40 units are graded in length so that the step next to each corner's lock code stays under 75 ps (DR-7), while
  the largest step stays under 120 ps at every code.
- **The start-up climb and the boost.** The phase detector sees phase only modulo T, and at the fast corner D(0)
  is below T/2, where it would decide "long" every time and hold code 0 (DR-2). A HALF flag (PHI8 read on the
  falling PHI0 edge) makes the controller climb while D mod T < T/2, then twelve boost steps carry D past the zone
  where, with a 45 % duty, PHI0 and PHI8 are never high together.
- **The first-grant phase detector.** The reference uses the balanced bang-bang detector of cross-coupled SR
  latches (section III-B). Here a hold latch takes the first grant only. It closes once it has regenerated and
  both inputs are high, and it is reset at every re-arm once CK has fallen, so neither a re-decision on the
  falling edges (DR-3) nor an earlier state (DR-14, DR-23) reaches UP.
- **The retime plan.** The reference samples with flops clocked by the DLL phases and synchronises their outputs
  to the system clock (sections III-A and III-C). Here TSPC samplers on the taps are retimed on both CK edges so that no retime edge falls within
  T/4 of its own tap (DR-5), which a single retime edge at 250 MHz would violate for bit 0.
- **Power.** The reference reports 29 mW a channel at 2.45 GHz and 2.4 V (section IV, table II). bittap's row is
  2.0 mW for the whole IP at 1.8 V. The register is clocked through the kit's clock gate once every four cycles
  (DR-9). The line takes most of the power through the fixed load on each of its 19 nodes (DR-25), and the levers
  that cut it are the next design step (section 4, power).
