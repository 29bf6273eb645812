# Power at tt: where the 2.066 mW goes

## Symptom
`power` at tt reads 2.066 mW for the analog blocks alone (FIX-1, and again in POW-1 below), over the row's 2.0 mW
before the controller's share is added; the plan leaves the analog blocks 1.8 mW (DR-9).

## Breakdown (run POW-1)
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

## What it says
- The line is the power: 892 uA is 1.98 pF switched a cycle at 1.8 V and 250 MHz, about 100 fF on each of its
  loaded nodes, plus the crowbar current of inverters that are driven by the slow (about 420 ps) node edges
  that the line exists to make.
- Everything else together is 256 uA (0.46 mW). Cutting the 1.8 mW row's 148 uA from these blocks alone would
  take 58 % of them: not a plan.
- The line's power follows its capacitance: at a fixed delay, C down by k and the stage resistance up by 1/k
  keeps D and cuts the line's power by k. What does not scale with it is the drawn wiring (9.8 fF a node) and the
  tap loads, which are already the reason why the range margins are short (recentre_margin). A power cut is
  therefore a re-centring of the line with smaller units and a longer resistor, with its mismatch (dnl) and
  range rows run again at every corner.

No attempt to cut the power has been made yet; this breakdown is the analysis for the first one.
