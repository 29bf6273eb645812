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
