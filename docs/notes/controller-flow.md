# The controller implemented: clock gate, flow, cells and power

## 1. Design
The register, its mode and its boost count (47 flops) are clocked through the kit's clock gate
(`sky130_fd_sc_hd__dlclkp_1`), enabled by `gate_en = step_en | load`, so they see one rising edge in four cycles
or a load cycle. In simulation the gate is `rtl/clock_gate.sv`, a latch open while the clock is low. The flow reads
`flow/clock_gate.v` in its place, which instantiates the kit's cell. The seven other sinks (reset synchroniser, the
two input synchronisers, the step counter and the gate itself) take every edge.

`python3 -m bittap.flow check OUTDIR` runs the stock flow (`$FLOW_HOME`, default `/opt/orfs/flow`, platform
sky130hd, two cores) with `OUTDIR` as its WORK_HOME. It then times the routed block once at each corner, in its own
OpenROAD session with one Liberty, the routed SPEF and `flow/dll_ctrl.sdc` (`flow/timing.tcl`), and runs the kit's
KLayout deck (`sky130A_mr.drc`, FEOL, BEOL and off-grid rules, one thread) on the GDS. `violations` adds the
detailed router's DRC errors and antenna-violating nets to the deck's markers. `make build` runs the same flow
without the checks (`route`) into `build/ctrl/flow`, and `python3 -m bittap.cell_netlist` turns the routed
netlist and its SPEF into `build/ctrl/dll_ctrl.sp`.

The corners are the kit's extreme Liberty files. The slow one is ss, -40 C, 1.60 V, whose dfrtp_1 clock-to-Q is
4 % longer than at ss, 100 C, 1.60 V. The fast one is ff, -40 C, 1.95 V.

| port | constraint | reason |
|---|---|---|
| clk | 4.0 ns, uncertainty 0.10 ns setup and 0.05 ns hold | CKC at 250 MHz |
| load, load_code | input 1.0 ns max, 0 min, from the mean clock arrival | the host's clk flops, a quarter period |
| up, half | set_max_delay 1.0 ns, no hold | asynchronous, one synchroniser flop each |
| rst_n | set_max_delay 1.0 ns, no hold | clears the two-flop reset synchroniser only |
| var_line | output 2.0 ns max, 0 min, from the mean clock arrival; 4 fF load | settled well before PHI0's next edge (DR-4) |

Every cell and net carries a 5 % derate, early and late. The port delays count from the mean clock arrival at the
registers (`at_mean_arrival` of `/opt/signoff/sdc.tcl`), so the SDC is sourced again once the tree is built
(`flow/post_cts.tcl`, with `SKIP_CTS_REPAIR_TIMING = 1`).

## 2. Figures
All runs are at tt on this machine. Run FLOW-4 is `signoff sim build/a.toml flow --corner tt` with the
`[[bench]] flow` entry added to a copy of `signoff/bittap.toml`.

| figure | FLOW-4 |
|---|---|
| cells (routed netlist, without fill and taps) | 356 |
| setup slack, slow | 0.2888 ns |
| hold slack, slow | 0.2513 ns |
| setup slack, fast | 0.8651 ns |
| hold slack, fast | 0.1064 ns |
| router violations, DRC markers | 0, 0 |
| CPU time (user + system) | 2.1 to 2.3 minutes over two runs, under 2 minutes of wall time |

The cell netlist has 3724 MOS devices in 356 cells, 1015 fF of routed wiring over 369 nets, each net's total from
the SPEF to VSS, and the single-finger junction rule (ad = as = 0.29 W, pd = ps = 2 W + 0.58) on every device.
The rule counts a diffusion that two devices share twice, so the power read from it errs high. Fill and tap cells
have no devices and are left out (the flow's own netlist already drops them). The tie cell's open LO pin stays
open. `make build` spends about 2 CPU-minutes on it (1 min 36 s of wall time).

| run | what | result |
|---|---|---|
| CELLS-2 | `benches/ctrl_cells.sp` on the cell netlist, tt (signoff sim, 82 ns) | failures = 0: code 0 with every VAR line high through reset, 1 and 2 on the climb's first steps, none off the enabled edges, load 25, one tracking step down to 24; ctrl_climb_uw = 222 (29 to 61 ns, the first two steps); 3.4 CPU-minutes |
| POWER-1 | `signoff sim build/a.toml power --corner tt` | power_mw = 2.3704, controller_mw = 0.2636 (the analog blocks 2.1068); trim lo 23; 10.9 CPU-minutes with the trim search |

The controller takes 0.264 mW in the locked loop, over its 0.2 mW budget. Scratch decks (not kept) on the same netlist at tt
(the controller alone, driven by sources, eight cycles averaged) split it:

| activity | controller |
|---|---|
| climbing, a step every fourth cycle, UP steady | 0.200 mW |
| tracking, stepping up every fourth cycle, UP steady at 1 | 0.199 mW |
| tracking, UP turning once every four cycles, as in the locked limit cycle | 0.263 mW |
| the same, the largest buffers kept out of repair (run FLOW-5) | 0.264 mW |
| the same, no junctions on the cells' devices | 0.233 mW |

So UP's turns cost 0.063 mW: each one moves the direction select, which fans out through three buf_12 to 41
multiplexers with their own select inverters. The steady 0.2 mW is mostly the flops' clock power (47 gated dfrtp_1
at a quarter of the rate, and the seven ungated sinks with their tree). The junction rule accounts for 0.03 mW at
most.

## 3. Failures met

**Stock clock tree (FLOW-1).** The flow's default tree used clkbuf_16 (16 of them), balanced the seven ungated
sinks against the gate's subtree with three delay buffers, and added dummy loads. Hold repair then put buf_8,
buf_12 and clkbuf_16 on the inputs. Setup missed by 0.87 ns at the slow corner on the VAR outputs, and hold by
0.48 ns on load_code. Cause: the port delays counted from the ideal clock while the registers' clock arrived up to
1.5 ns later. Fix: the port budgets from the mean clock arrival, sourced again after the tree.

**Load budget (FLOW-2).** With half a period (2.0 ns) for load and load_code, setup missed by 0.52 ns at the slow
corner: the clamp and thermometer decode of load_code take 1.9 ns at ss, -40 C, 1.60 V. Fix: a quarter period
(1.0 ns), which the host's flop and a short wire meet.

**Port buffers.** buffer_ports took the delay cell clkdlybuf4s15_1 for every port. Fix: `-buffer_cell
sky130_fd_sc_hd__buf_2`.

**Clock power (FLOW-3).** With the buffers limited to clkbuf_2 and clkbuf_4 the tree still had 17 clkbuf_4, four of
them delay buffers on the ungated sinks, and two dummy loads: 0.292 mW on the climb in CELLS-1 (the same deck,
130 ns), 0.320 mW in the scratch climb deck. Fix: `-no_insertion_delay -dont_use_dummy_load` with clkbuf_1 and
clkbuf_2 (FLOW-4): 8 clkbuf_2 and 0.200 mW in the same scratch deck. The unbalanced tree costs six hold buffers on
the paths from ungated to gated flops, which switch rarely.

**Generator.** The kit's cell netlist continues some `.subckt` lines with `+`, ties conb_1's outputs through
`sky130_fd_pr__res_generic_po` resistors (kept as they are), and writes a diode's area and perimeter without their
unit (4.347e+11 for 0.4347 um2), which the kit's scale of 1u would read as square metres. The generator reads the
continuations and writes diodes in um2 and um.

**DRC report.** The kit's deck takes a relative report path from the GDS's folder, and KLayout exits 0 when it
can't write there. Fix: an absolute path, and the script fails on an `ERROR:` line or a missing report.

## 4. CKC's load
`spice/bittap.sp` gave CKC 15 fF, an estimate of the controller's clock pins and 20 um of wire. The routed block
puts one root clkbuf_2 on its clock port (2.2 fF) behind 3.7 fF of wire inside the block, so CKC carries 9 fF in
the decks where the controller runs in d_cosim (`ckc_load`) and 3 fF, the outside wire alone, where it runs as
cells (`benches/ctrl_cells.inc` sets `ckc_load`).

## 5. Not done
- The decks with the controller in d_cosim were not run again with `ckc_load` at 9 fF.
- Magic's DRC of the routed GDS and an LVS of the block were not run. Timing uses the flow's one RCX corner at
  both ends, with the 5 % derate but no RC corners.
- The controller's 0.26 mW needs a change of the RTL, such as a direction select that moves only on an enabled
  edge (UP's flop clocked on the cycle before one); it was not made here.

## 6. The flow bench on the routed block (FLOW-6)
The flow bench no longer routes. `python3 -m bittap.flow check build/ctrl/flow OUTDIR` times the block that `make
build` routed, the one that `build/ctrl/dll_ctrl.sp` is made from, and fails plainly when that route is missing,
unfinished, or started before the last change of `rtl/dll_ctrl.sv` or of a file in `flow/` (the route writes
`route.started` and `route.finished` in its WORK_HOME). The timing logs and the DRC report go to OUTDIR, the bench's
own folder. `flow/timing.tcl` reads the routed SPEF before the SDC, so that the mean clock arrival counts the routed
wires, and again after it, because OpenSTA times a load or driver set after the parasitics wrongly until they are
read again. It prints the worst paths with the clock expanded, and the derate as the timed delay of the slowest
single-arc cell on the worst path over the delay calculator's value. The bench fails on any finding of `check_setup`
(every check, input and output delays included), on any max slew, capacitance or fanout violator of
`report_check_types`, on a setup or hold slack over the 4.0 ns period, on a derate other than 1.05 late and 0.95
early, and on a report section that is missing or holds a line it can't read.

The SDC gained the following constraints for the new outputs and the asynchronous inputs.

| port | constraint | reason |
|---|---|---|
| up, half, rst_n | input 0 ns on clk, beside the 1.0 ns max delay | gives each port a clock, so that the synchroniser flops are timed endpoints; the max delay still sets the bound |
| locked, code | output 0 ns max, 0 min, from the mean clock arrival; 4 fF load (FLOW-7; 1.0 ns max in FLOW-6) | read through the host's two-flop synchroniser, which the Gray code makes safe at any moment: each must settle within the period |

The flow keeps buf_12, buf_16, bufbuf_16 and clkbuf_16 out of repair (`DONT_USE_CELLS`), so that the register
groups' direction selects, which turn with UP, are not driven through large buffers.

Run FLOW-6 is `make build/ctrl/dll_ctrl.sp` and then `signoff sim signoff/bittap.toml flow --corner tt`, on the RTL
with `locked`, `code` and four clock-gated register groups (`rtl/dll_ctrl.sv` of md5 541bbb78, uncommitted).

| figure | FLOW-6 |
|---|---|
| cells (routed netlist, without fill and taps) | 494 |
| setup slack, slow | -0.8789 ns (code[0]) |
| hold slack, slow | 0.4838 ns |
| setup slack, fast | 0.8761 ns |
| hold slack, fast | 0.1028 ns |
| check_setup findings, slow and fast | 0, 0 |
| slew, capacitance and fanout violators, slow and fast | 0, 0 |
| derate shown, late and early | 1.0500, 0.9500 at both corners |
| router violations, DRC markers | 0, 1 (m3.6) |
| CPU time of the bench | 12 s (11.3 s of wall time) |
| CPU time of `make build/ctrl/dll_ctrl.sp` | 4.8 minutes (219 s of wall time); the detailed router alone 119 s |

Two rows miss. At the slow corner the Gray code's bit 0, the parity of 20 register flops, arrives 0.88 ns late
through four levels of XNOR (one of them an xnor3_1 of 1.09 ns). Bit 1 misses by 0.15 ns, the clock gate enables of
group 1 by 0.18 ns and one register input by 0.15 ns. The DRC marker is a met3 stub of 0.13 um2 at the `code[0]`
pin. The stream-out writes a port's shape only as met3.pin, so a route that reaches the pin from an output buffer
placed beside it leaves less than the 0.24 um2 minimum area of drawn metal. The router counts the pin's shape as
metal and reports nothing.

Scratch routes (not kept) with the same SDC, less the input delay on rst_n (which left FLOW-6's route as it was),
separate these causes. Routes A and B take an earlier draft of the RTL (its Gray function's return written as an
assignment, which the flow's Yosys reader needs). Route C takes the final RTL with the Gray bits written as an OR of
adjacent unit pairs (on[m] and not on[m + 2^(b+1)]), which is equal for every thermometer code (an Icarus check over
codes 0 to 40).

| route | RTL | large buffers | setup slack, slow | worst endpoint | met3 stub at a pin |
|---|---|---|---|---|---|
| A | earlier, Gray as parity | kept out | -0.60 ns | code[0] | 1 |
| B | earlier, Gray as parity | allowed | -0.78 ns | code[0] | 0 |
| C | final, Gray as OR of pairs | kept out | -0.43 ns | code[0], or4_1 of 1.30 ns | 0 |
| D | final, Gray as parity | allowed | -0.81 ns | code[0] | 1 |
| FLOW-6 | final, Gray as parity | kept out | -0.88 ns | code[0] | 1 |

Keeping the large buffers out moved the worst slack by 0.18 ns up (A against B) and 0.07 ns down (FLOW-6 against D),
within the spread between routes, and the clock gate enables missed by 0.01 to 0.18 ns with or without them in four
of the five routes. The code output misses in every route, so `code` needs a shallower decode or a register in the
RTL, and the met3 stub needs drawn metal under each port (for example a POST_DETAIL_ROUTE_TCL step), before the flow
rows can pass.

## 7. The release's route (FLOW-7)

Three changes close the rows that FLOW-6 missed. The Gray code is built as an OR of spans (route C's form), whose
terms never share a flop, so a step turns one term and one bit with no glitch. `locked` and `code` take an output
delay of 0 ns max, since the host reads them through a synchroniser: they must settle within the period, not a
quarter period before it. Each group's direction select no longer holds step_en (docs/notes/power.md, section 7),
which shortened the gate enables' paths. The pins stand on the top and bottom edges only, on met2
(`PLACE_PINS_ARGS`), so no met3 pin stub is drawn. A route with met3 pins on the side edges of the same RTL left one
m3.6 marker (POW-4b's route); the three routes with the pins moved left none.

Run FLOW-7 is `make build` and `signoff sim signoff/bittap.toml flow --corner tt` on commit c558362's RTL and flow.

| figure | FLOW-7 |
|---|---|
| cells | 463 |
| setup slack, slow / fast | 0.1259 / 0.8772 ns |
| hold slack, slow / fast | 0.3992 / 0.0978 ns |
| check_setup findings, violators | 0, 0 at both corners |
| router violations, DRC markers | 0, 0 |
