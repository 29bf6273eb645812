# Power at tt: where the 2.066 mW goes

## 1. Symptom
`power` at tt reads 2.066 mW for the analog blocks alone (FIX-1 and CI-5, and again in POW-1 below), over the row's 2.0 mW
before the controller's share is added; the plan leaves the analog blocks 1.8 mW (DR-9).

## 2. Breakdown (run POW-1)
Run: `signoff sim signoff/bittap.toml power --corner tt` on a copy of commit 43da1b5 in which spice/bittap.sp gives
each block's VDD pin its own net, tied to VDD through a 0 V source, and the power deck averages each source's
current over the same window (45 to 145 ns, the register preset to the trim search's lo, 23). The copy changes no
device and no wire; its total, 2.0664 mW, is FIX-1's 2.066 mW. Each block's current
includes the charge of what it drives: the line's includes the taps' wires and the sampler and phase-detector
inputs on them, the clock buffer's the CK and CKN wires and every clock pin on them.

| block | current (uA) | power (mW) | share |
|---|---|---|---|
| dline (lead-in, eight stages, 720 units, 40 bank drivers; drawn, extracted) | 891.9 | 1.605 | 77.7 % |
| sampler x 9 | 95.7 | 0.172 | 8.3 % |
| clkbuf | 67.2 | 0.121 | 5.9 % |
| bbpd | 55.4 | 0.100 | 4.8 % |
| retime x 10 | 37.0 | 0.067 | 3.2 % |
| edgerx (IN at 10 MHz) | 0.7 | 0.001 | 0.1 % |
| total | 1148.0 | 2.066 | |

## 3. What it says
- The line is the power: 892 uA is 1.98 pF switched a cycle at 1.8 V and 250 MHz, about 100 fF on each of its
  loaded nodes, plus the crowbar current of inverters that are driven by the slow (about 420 ps) node edges
  that the line exists to make.
- Everything else together is 256 uA (0.46 mW). Cutting the 1.8 mW row's 148 uA from these blocks alone would
  take 58 % of them, so the line must give most of the cut.
- The line's power follows its capacitance: at a fixed delay, C down by k and the stage resistance up by 1/k
  keeps D and cuts the line's power by k. What does not scale with it is the drawn wiring (9.8 fF a node) and the
  tap loads, which are already the reason why the range margins are short (recentre_margin). A power cut is
  therefore a re-centring of the line with smaller units and a longer resistor, with its mismatch (dnl) and
  range rows run again at every corner. Section 4 shows that on this tile such a re-centring lengthens D(0)
  about as much as it saves, because the fixed load stays (DR-25).

## 4. Three attempts (run POW-2)

Each attempt is a copy of commit 3c02719 with other stage sizes in `spice/dline_gen.py`, its schematic written with
the wiring estimates (`dline_gen.py --estimate`: 9.77 fF a node, the drawn line's), then
`signoff sim signoff/dline.toml line --corner tt,ss_hot,ss_cold,ff_cold --schematic` and
`signoff sim signoff/bittap.toml power --corner tt --schematic`. The first line runs the committed sizes the same
way, as the reference: this schematic flow is faster than the extracted line (D(0) at ss_cold 3.482 ns against
3.766, power 2.139 mW against 2.066), so the attempts are judged against it, not against CI's figures.

| sizes (stage inverter n/p um, res_high_po length um) | power at tt (mW; lock code) | D(0) ss_cold (ns) | D(40) ff_cold (ns) | largest step (ps) | step next to lock (ps) |
|---|---|---|---|---|---|
| reference: 3/6, 0.6 (committed) | 2.139 (27) | 3.482 | 3.951 | 115.5 | 62.2 to 85.4 |
| attempt 1: 2/4, 0.6 | 1.756 (17) | 4.157 | 4.760 | 142.2 | 78.9 to 87.4 |
| attempt 2: 2/4, 0.3 | 1.838 (20) | 3.887 | 4.398 | 135.6 | 73.9 to 81.7 |
| attempt 3: 2.5/5, 0.45 | 2.027 (25) | 3.606 | 4.077 | 120.4 | 66.2 to 75.5 |

None is taken: each that saves power lengthens D(0) at ss_cold by about as much, and the steps grow with it (every
attempt misses the 120 ps or the 75 ps row somewhere).

## 5. Why: the line's power is bound by its start delay

At lock the line's delay is one period, D = T = 16 x 0.69 R C_lock for 16 half-stages of resistance R (inverter
and poly resistor) and node capacitance C_lock; its power is about 16 C_lock V^2 f = T V^2 f / (0.69 R). So the
line's power falls only as R rises. But D(0) = 16 x 0.69 R C_fixed, with C_fixed the capacitance a node carries
with every unit off (wiring, the next inverter's gate, the units' overlap), so at a given C_fixed the power times
D(0) is fixed (up to the ratio of a stage's resistance at ss_cold to that at tt, which moves a little with the
inverter's share of it). The runs bear it out: the line's share (the total less the other blocks' 0.46 mW) times D(0) at
ss_cold is 5.85 (reference), 5.39, 5.36 and 5.65 mW ns; the smaller inverters cut it by up to 8 % through their
smaller gates on each node, which is the only C_fixed that these attempts moved.

On the extracted line the committed sizes give 1.605 mW x 3.766 ns = 6.04 mW ns (CI-5, POW-1); the best attempt's
8 % less would make it about 5.5. With D(0) at its 3.85 ns bound and no margin at all, the line would then take
about 1.44 mW and the analog blocks about 1.90 mW: under the 2.0 mW row, but over the 1.8 mW that the plan leaves
them beside the controller, and with none of the margin that recentre_margin asks for. Reaching 1.8 mW with D(0)
at its bound needs about 15 % less fixed capacitance on every node than the committed tile (of which the drawn
wiring, 9.8 fF a node, does not shrink with the devices): a different tile or line. The bound holds for the
committed tile only. The levers that cut the fixed load ("bittap architecture", section "The line at lower
power") are not built yet, and the row stays pending with the committed figure, 2.066 mW.

## 6. The controller's split (run POW-3)

The controller's supply is split by its own bench, `benches/ctrl_power.sp`, on the routed block as the kit's cells.
`make ctrl-power` writes `build/ctrl/dll_ctrl_split.sp` (`python3 -m bittap.cell_netlist --split clk`), the cell
netlist in which the clock tree's buffers and inverters with the clock gates (traced from clk), the flops, and the
rest each take VDD through their own 0 V source (vclock, vflop, vlogic). A net's charge is counted in the class of
its driver, so the clock class includes every clock pin and clock wire, and the flop class holds the flops'
internal clock inverters and their data. The deck includes the split netlist ahead of `benches/ctrl_cells.inc`,
whose instance and port list it uses. It runs as a command bench of `signoff/extra/ctrl_power.toml`, which puts
signoff's tt model header ahead of the deck. As a plain deck, signoff would simulate its own copies of the kit's
cells, which carry no junctions, in place of the netlist's (`ctrl_cells` runs that way).

CKC comes through 200 ohm and 10 fF with 100 ps edges, and carries the 3 fF wire outside the block. UP and HALF
come through 200 ohm and 10 fF and change 0.15 ns after the falling edge, as from the phase detector's flops. load
and load_code change 0.25 ns after the rising edge. One run covers four activities in turn:

| activity | sources | steps in the window |
|---|---|---|
| climb | reset released, HALF = 1, no load | two up-steps (codes 2 and 3) |
| limit cycle | load 23, then UP turning once every four cycles | 24 to 23, 23 to 24 |
| UP steady | UP held at 1 after the limit cycle | 23 to 24, 24 to 25 |
| code 40 | load 40, UP at 1 | none (saturated) |

In the limit cycle HALF is the inverse of UP, which is how the detector reads it at D = T with equal duty on PHI0
and PHI8, and the worse case for power. Each figure is the average over eight cycles (two step periods) after at
least one step period of settling, from 0.5 ns before a rising edge, so every window holds eight edges of each
kind. Twelve code checks on the VAR lines confirm each activity, and every measure is checked. The deck prints each
figure as `ACTIVITY_uw`, `ACTIVITY_clock_uw`, `ACTIVITY_flop_uw` and `ACTIVITY_logic_uw`, and `failures`.

Three netlists were run, each built by `make build/ctrl/dll_ctrl.sp`. POW-3a is the controller of commit 5830c2c,
built in a clean export (356 cells as in FLOW-4: 8 clkbuf_2 and one clock gate, 53 flops, 294 others). POW-3b and
POW-3c are the working tree's controller with the register in four groups on their own clock gates and the
`locked` and `code[5:0]` outputs, not committed. POW-3b has rtl/dll_ctrl.sv with SHA-256 2fca5f47... (494 cells:
18 clkbuf_2 and 5 clock gates, 56 flops, 415 others), and POW-3c the next version, 4663f959..., whose Gray code is
made of spans (508 cells, 429 of them others). The figures, in uW at tt, are listed below.

| activity | run | total | clock tree and gates | flops | rest |
|---|---|---|---|---|---|
| climb | POW-3a | 198.4 | 84.5 | 103.8 | 10.1 |
| | POW-3b | 255.6 | 110.8 | 75.9 | 68.8 |
| | POW-3c | 280.9 | 111.1 | 78.2 | 91.6 |
| limit cycle | POW-3a | 270.5 | 84.5 | 108.2 | 77.9 |
| | POW-3b | 267.0 | 103.6 | 77.9 | 85.6 |
| | POW-3c | 325.1 | 103.5 | 79.5 | 142.1 |
| UP steady | POW-3a | 198.5 | 84.5 | 102.7 | 11.3 |
| | POW-3b | 235.7 | 96.7 | 64.1 | 74.9 |
| | POW-3c | 259.7 | 96.6 | 67.1 | 96.1 |
| code 40 | POW-3a | 193.3 | 84.5 | 100.2 | 8.5 |
| | POW-3b | 180.6 | 95.6 | 60.9 | 24.1 |
| | POW-3c | 227.1 | 96.6 | 61.5 | 69.0 |

Each run is one ngspice process of 226 ns. POW-3a took 12.5 CPU-minutes (750 s user, 4 s system) and 2.3 GB,
POW-3b 17.5 (1044 s, 7 s) and 3.2 GB, and POW-3c 13.9 (828 s, 5 s) and 3.2 GB, on a shared machine. The split
netlist is written in under a second. POW-3a and POW-3b started from the operating point. On the POW-3c netlist
the operating point failed (gmin and source stepping, then the transient's own), the run aborted, and the deck
counted 8 failures. The deck therefore starts with uic, and POW-3c ran that way. POW-3a was run again with uic
(10.0 CPU-minutes), and every figure was within 0.07 uW of the run from the operating point.

In POW-3a the clock takes most of the limit cycle's 270.5 uW. The tree and gate take 84.5 uW in every activity.
The flops take 100.2 uW at code 40, where they see the same edges as in tracking and nothing shifts, so about
100 uW of their 108.2 is clock power. Clock power is then about 185 uW (68 %), and the rest 86 uW. The other
cells take 8.5 to 11.3 uW unless UP turns, and 77.9 uW in the limit cycle, so UP's turns cost about 67 uW in the
direction select's fan-out to the multiplexers and 6 uW more in the flops. The limit cycle's 270.5 uW is 7 uW above
the whole circuit's controller_mw (263.6 uW, POWER-1), in which HALF follows the line's own duty.

In POW-3b the four groups cut the flops' power by 30 uW in the limit cycle. The five gates and the larger tree add
19 uW, and the other cells take 86 uW in the limit cycle, 75 uW with UP steady and 69 uW in the climb, against 11
and 10 uW before. That growth follows every step, with or without a turn of UP, and is 24 uW at code 40, where no
group steps. It is consistent with the groups' D multiplexers being selected by `step_up[g]`, which holds
`step_en`, so the stepping group's select moves twice a step. The limit cycle is then 267.0 uW, 3.5 uW below POW-3a
and still over the 0.2 mW budget. In POW-3c the other cells take 45 uW more than in POW-3b at code 40, where no
input and no flop moves but the step counter, and 56 uW more in the limit cycle. The failed operating point and
that standing power are not explained yet.

The netlists of POW-3a and POW-3b ran `ctrl_cells` with CKC through 200 ohm and 10 fF (CELLS-3a and CELLS-3b,
`signoff sim signoff/bittap.toml ctrl_cells --corner tt`). Both gave failures = 0 with every code as in CELLS-2. ctrl_climb_uw
was 221.95 and 286.64 (4.2 and 6.5 CPU-minutes). Its window (29 to 61 ns) holds load's rising edge, and its cells
have no junctions, so it does not compare with the figures above.

## 7. Attempts at the controller's 0.2 mW budget (runs POW-4a to POW-4d)

Each attempt is the working tree's RTL with one change, routed by `make build/ctrl/dll_ctrl.sp build/ctrl/dll_ctrl_split.sp`
in a copy of the tree, timed by the flow bench's check, and run through `benches/ctrl_power.sp` at tt (uic, as
POW-3c). The figures are in uW.

| run | change against POW-3c | limit cycle (clock, flops, rest) | UP steady | code 40 | climb | slow setup slack |
|---|---|---|---|---|---|---|
| POW-4a | each group's direction select without step_en (the release) | 263.1 (109.0, 77.2, 76.9) | 192.8 | 185.2 | 220.1 | 0.105 ns |
| POW-4b | POW-4a with a keep attribute on the four selects | 264.9 (112.1, 77.6, 75.3) | 188.5 | 183.3 | 218.3 | 0.178 ns |
| POW-4c | POW-4a with the group gates and the mode gate behind one gate enabled on steps and loads | not comparable: 20 failed checks | | | | -0.026 ns |
| POW-4d | POW-4a, pins on the top and bottom edges, and the reset synchroniser on a gate of its own | 261.5 (112.7, 68.7, 80.1) | 184.3 | 179.2 | 216.0 | 0.092 ns |

The select without step_en took the standing power at code 40 back to 24 uW and the climb's rest from 69 to 29
uW, but the limit cycle stays near 263 uW. With UP steady the rest is 23 to 28 uW, and in the limit cycle 75 to 80,
so a turn of UP and HALF costs about 800 fJ however the select is written. The flow's synthesis does not keep the
select as the only path: in POW-4b the cone of up_sync holds 180 cells within six levels, entered through a
nor2b_4, a nand2b_4 with fanout 15 and two hold buffers, so the turn reaches every group's next-state logic. The
keep attribute held one of the four select nets and changed nothing that the run resolves.

POW-4c's checks failed at the loads: the bench drops load 0.25 ns after the CLK edge, and the nested gates put the
register's clock later than that, so the flops took load's new level. The SDC times load from the mean clock
arrival, so the bench, not the circuit, breaks that rule, but the route also missed setup at the slow corner, and
its clock class (97.6 uW) would save about 12 uW only. POW-4d's reset gate saves 9 uW of flops and costs a gate;
the 1.6 uW it gains is below this bench's resolution, so it was not taken.

The clock alone takes 105 to 113 uW in every form (the free tree of three clkbuf_2, the five gates' clock pins and
the six free flops' pins) and the flops 50 to 78 uW, so about 160 uW is spent before any logic. The budget then
needs both the turn's 50 uW and about 15 uW of clock removed. Levers not tried: the direction held in a flop of
each group, written only when that group is enabled, so that UP's turns stop at four flops; the step counter and
the input synchronisers on one gate enabled on the cycle before a step; no clock tree on the free clock, which has
eleven sinks. The controller stays over its budget, pending `ctrl_power`, with POW-4a's 263.1 uW in this bench as
the release's figure and the whole circuit's controller_mw in the README.

In the whole circuit's `power` bench of CI-11, with the release's controller (POW-4a's RTL, pins on the top and
bottom edges), the controller takes 0.247 mW and the whole IP 2.358 mW, against 0.264 and 2.370 mW in CI-10.
