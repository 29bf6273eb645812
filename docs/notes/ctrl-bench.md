# The controller's bench around the model and its reset test

## 1. The bench

`model/ctrl_tb.sv` runs the RTL controller inside the real-number model (`bittap_rnm`), so that the RTL's VAR
lines set the model's line and the model's phase detector drives `up` and `half`. The bench is compiled and run
once with each corner's parameter package (`model/params/CORNER.sv`), in Icarus. `bittap/ctrl.py` runs the four
corners and the reset test, and prints the figures.

The bench keeps a reference of the register, written from the controller's stated behaviour. At each rising
clock edge it samples `up`, `half`, `load` and `load_code` at the controller's input pins, and predicts the VAR
lines after the edge. A step at enabled edge e uses the inputs sampled at edge e - 1 (one synchroniser flop).
Enabled edges fall 4 edges apart, counted from the internal release (the second rising edge after rst_n rises)
and from each load. Every cycle is compared with the prediction at the falling clock edge, and each comparison
is a check of the kind that the edge exercised. After a mismatch the reference takes the actual code, so that
one slip counts once.

In the forced runs the bench holds `up` and `half` at the controller's input pins and changes them on falling
clock edges, as the phase detector's flops change them. Saturation is checked this way, on the model with its
inputs forced, and not on the RTL alone. The same compile and instance then serve every check, and the line's
model is taken to codes 0 and 40, where it must read a thermometer word from the VAR lines.

The kinds of check are listed in the table below, with the runs that exercise them.

| kind | what is checked | where |
|---|---|---|
| reset | code 0 (every VAR line 1) 1 ps after rst_n falls between clock edges, and code 0 with no step through the two edges of the synchronous release and the three edges after it | every reset of the plan, released at T/4 and 5/8 T after a rising edge, and a T/4 pulse between edges |
| climb | one step up on every fourth edge while HALF reads 1, none between | the run from reset at ff_cold, and a forced climb from code 0 to 40 |
| boost | twelve up-steps from the enabled edge where HALF first reads 0, whatever HALF and UP read after it | the run from reset, and a forced boost from code 3 with UP held 0 and HALF back to 1 inside it |
| track | each step follows UP sampled on the edge before. In the runs on the model's UP, each step also follows the arbiter's decision on FB edge m + 1 and REF edge m + 2, whose edges must both have entered the line at the code stepped to at edge m = e - 4 | the run from reset, the forced runs, the run after the short reset pulse |
| saturation | a step up at code 40 and a step down at code 0 leave the code | climb, boost and tracking at 40, tracking at 0 |
| load | the code loaded on the edge where load is 1, load_code above 40 clamped to 40, no step until 4 edges after the load, then tracking (a down step with UP held 0, from the climb and from the boost) | each of the 64 load codes alone, load held for 6 edges, and load held through a reset and its release |
| lock | D within 150 ps of T and the code within one of the code whose D is nearest T, at each of the last 64 edges of a 400-cycle run from reset, D below 1.5 T at every edge of that run, the code nearest T visited, and the reference tracking after a whole boost | the run from reset |
| off_edge | every VAR change falls on a rising clock edge or a reset assertion | the whole plan |
| locked | `locked` at every falling edge against the reference's own flag: low through the climb and the boost, high from the enabled edge of the first reversal among the tracking steps, cleared by reset (1 ps after rst_n falls) and by a load, and after a load high again at the first reversal that follows | the whole plan |
| code | the `code` pins decoded from Gray code equal the thermometer count of the VAR lines at every falling edge; one read a cycle at a seeded random instant between two falling edges gives the position before or after the rising edge between them; a position read from the pins, stored, and loaded after a reset gives the same VAR lines and pins | the whole plan; the stored reads from the locked loop and from codes 23, 24, 31, 32, 39 and 40 |

D is read from the model's taps, PHI8 edge k less PHI0 edge k. PHI0 edge k is the first PHI0 edge after clock
edge k, and the line's code there is the code that edge k entered with. PHI8 edges are not counted in order,
because after a jump of many codes a falling edge at the short delay can overtake a rising one at the long delay
and swallow a pulse. Each PHI8 edge is given to the launch that expects it within T/4.

The code nearest T is found from the package's `stage_ps`. The lock check allows the codes either side of it,
so a tie at that code is not a failure. At tt, D(24) lies 0.8 ps below T, so the loop at code 24 steps down
now and then on the model's jitter, and the window holds codes 23, 24 and 25. A stale decision (DR-4) is then
caught by the track check, which judges each tracking step by the pair of edges that decided it, and not by counting codes.

The bench ends by the count of its plan. A watchdog fails the run if the plan has not ended within 8192 cycles,
and the plan fails at once if it is asked for an edge that has already passed.

## 2. The reset test

`model/reset_tb.sv` runs `dll_ctrl` alone. Its inputs are unknown where silicon leaves them unknown. rst_n is x
until the power-on reset falls at T/8. `up` and `half` come from the phase detector's flops, which have no reset,
so they are x until the first falling clock edge and take seeded random levels at every falling edge after it.
`load_code` floats (z) whenever `load` is 0. The clock starts at 1 T, after the reset assertion, so the first
read shows the asynchronous reset alone.

Every VAR line is read 1 ps after each clock edge and after each of its own changes, from the reset assertion
on. The test holds reset 10 cycles, releases it mid-cycle, runs 300 cycles with two one-cycle loads (codes 17
and 63), asserts reset again for 3 cycles and runs 40 more. `reset_unknowns` is the number of VAR lines that read
x or z at any read.

Outputs alone hide a missing reset on some control flops in RTL simulation. With `cnt`, `mode` or `boost_left`
left without reset, the RTL run of the reset test still reads no unknown output, because an if or case on x
takes a branch and a rising edge to x clocks the register with known data. The controller bench catches the
first two (800 and 77 failures at tt). `boost_left` is written before it is read, and no check sees it. With
`--netlist FILE`, `bittap/ctrl.py` also runs the test on a gate-level netlist with the kit's functional cell
models, where an unknown propagates through the cells. There, `boost_left[0]` without reset leaves 24 VAR lines
unknown.

## 3. The runner

`python3 -m bittap.ctrl FOLDER` (or `$SIGNOFF_DIR`) compiles and runs each corner in a folder of its own, then the
reset test. It prints each corner's failures, checks, lock cycle (the first reversal of the tracking steps),
codes in the lock window and largest |D - T| there, then `failures` (the sum over the corners),
`reset_reads` and `reset_unknowns`. A compile error, a run that exits non-zero or prints FATAL or ERROR, a
figure missing, printed twice or not an integer, a kind of check that never ran, or totals that are not the sums
of their kinds fail the bench with a message and no total. `make ctrl` runs it in `build/ctrl_bench`.

## 4. Figures

Run CTRL-1 gives no failure at any corner and no unknown output. The table lists its figures.

| corner | failures | checks | lock cycle | codes in the window | largest \|D - T\| (ps) |
|---|---|---|---|---|---|
| tt | 0 | 2630 | 106 | 3 (23 to 25) | 73.8 |
| ss_hot | 0 | 2630 | 66 | 2 | 49.4 |
| ss_cold | 0 | 2630 | 90 | 2 | 38.5 |
| ff_cold | 0 | 2626 | 158 | 2 | 53.2 |

The reset test made 796 reads with no unknown VAR line. On the routed netlists (CTRL-3) it made 710 reads with
none. The four corners and the reset test took 2.8 s of CPU together (one core).

The transistor runs' lock events in the README's table (CI-8) are 101, 65, 89 and 157 cycles, against the
model's 106, 66, 90 and 158 here.

## 5. The planted fault

`tests/faults/ctrl_boost_short.patch` ends the boost on the decremented count (`boost_left_nx == 1`) in place
of the count that the step takes, so the boost takes 11 up-steps. In a scratch copy of the repository (CTRL-2)
the bench printed `failures = 12` (tt 2, ss_hot 4, ss_cold 4, ff_cold 2). The forced boost fails its boost check
at every corner, and a saturation check fails where the boost from code 35 stops one step early. At ss_hot and
ss_cold the two runs on the model's UP (from reset, and after the short reset pulse) fail one boost check
each, because the boost overshoots T there and UP already reads 0 at the twelfth step. At tt and ff_cold UP
reads 1 there, so those runs can't tell the short boost from the whole one.

## 6. Findings on the controller

- `half_s` resets to 1 "so that nothing can end the climb before the first real sample", but no step reads the
  reset value. The first enabled edge comes 4 edges after the internal release, and uses the sample taken on the
  edge before it. A reset value of 0 changes no check.
- The clamp of load_code to 40 cannot be seen at the VAR lines. A code of 41 to 63 sets every unit on in the
  thermometer decode as well, so removing the clamp changes no check.

## 7. Failures met

- **Force on an automatic variable.** Icarus refused `force dut.u_ctrl.up = up_value` with the task's argument
  (automatic). The force now takes a module variable, once, and the held value follows it.
- **The decision's pair at the wrong code.** The first cut counted PHI8 edges in order. After the forced runs'
  jumps (reset from 40 to 0, loads) the count slipped, and every tracking step after them failed with "the
  decision's pair was not launched". Each PHI8 edge now goes to the launch that expects it.
- **The plan out of step.** The load sweep ended after the edge that the next step of the plan asked for, and the
  plan's guard stopped the run. The plan's edges were recounted.
- **Gate-level unknowns at 1 ns.** The kit's cell models carry `timescale 1ns, so `UNIT_DELAY=#1` gave 1 ns a
  cell, and the reset had not reached the outputs at the first read. The runner sets 1 ps a cell, and the
  gate-level test reads 500 ps after each edge and skips the reads on output changes, where unit delays pass
  through unknowns between levels.

## 8. The grouped register and the new outputs

The register's 40 flops are clocked in four groups of ten, each through its own `sky130_fd_sc_hd__dlclkp_1`
(`rtl/dll_ctrl.sv`). A step up from code n sets flop n and a step down clears flop n - 1, so each group's enable
is the step enable, the direction and the group's own boundary test. Each group's direction select is the same
product, so a turn of UP reaches only the group about to step. A load enables every group. A fifth gate clocks the
mode, boost and lock flags on the enabled edges until `locked` rises, and is shut after it. The synchronisers, the
reset synchroniser and the step counter stay on the free clock.

`locked` rises at the first reversal of direction among the tracking steps, which is the lock bench's event, and
reset and `load` clear it. `code[5:0]` is the position in Gray code, combinational from the register, so one bit
turns a step.

### 8.1 The register test

`model/register_tb.sv` drives `dll_ctrl` and a plain register written in the testbench (one 40-bit shift
register on the free clock, the same climb, boost and tracking, the same flag and code) with one seeded random
sequence. UP turns with odds of 1 in 2, 20 or 200 chosen for each episode, each episode climbs with HALF at 1 for
0 to 220 cycles first, loads come about once in 400 cycles with random codes of 0 to 63, and resets about once in
1500 cycles, asserted and released between clock edges. Every falling edge compares the VAR lines, `locked` and
`code`. `bittap/ctrl.py` runs it on the RTL and on the routed netlist with the kit's functional cell models (one
ps a cell), and fails if any kind of activity (steps, turns, locks, saturated cycles, loads) never happened.

### 8.2 Figures (run CTRL-4)

CTRL-4 is `python3 -m bittap.ctrl /tmp/ctrlrun` on the working tree with the grouped register and the routed
netlist that `make build` wrote from it.

| test | RTL | routed cells |
|---|---|---|
| register test: mismatching cycles of 20000 | 0 | 0 |
| its activity: steps, turns, locks, saturated cycles, loads | 3732, 684, 55, 5753, 63 | the same |
| reset test: reads, unknown outputs of 47 | 796, 0 | 710, 0 |

The controller bench gives 0 failures at every corner, with the same lock cycles as CTRL-1 (106, 66, 90 and
158), 2199 `locked` checks and 4404 `code` checks a corner at tt.

Each test was shown able to fail on scratch copies. A step down whose group select takes the step-up boundary
gave 12623 mismatching cycles of the register test on the RTL. A `locked` that compares the first tracking step with
the flag's reset value gave 5 `locked` failures at tt, and a Gray code built with OR in place of XOR 3688 `code` failures. With mode's reset
left out, the RTL reset test read 0 unknown outputs and the routed cells 47, the planted fault `ctrl_reset_drop`.
With boost_left's reset left out instead, the routed cells also read 0: the climb's last step writes boost_left
before BOOST reads it, and no output depends on it before then, so that slip is not one the outputs can show.

### 8.3 Lock from loaded codes at the load rule's edges

The bench loads the code whose D is nearest 0.6 T and the one nearest 1.4 T, frees UP and HALF, and runs 240
cycles with each corner's parameters. It reports what happens, met or not. "Met" means `locked` rose and the
register ended within one code of the code nearest T. The figures are CTRL-4's.

| corner | code nearest 0.6 T (D) | cycles to `locked` | end code | code nearest 1.4 T (D) | cycles to `locked` | end code |
|---|---|---|---|---|---|---|
| tt | 0 (2532 ps) | 104 | 24 | 40 (5313 ps) | 68 | 24 |
| ss_hot | 0 (3338 ps) | 44 | 10 | 28 (5609 ps) | 80 | 10 |
| ss_cold | 0 (3766 ps) | 20 | 4 | 25 (5626 ps) | 92 | 3 |
| ff_cold | 10 (2389 ps) | 116 | 38 | 40 (4167 ps) | 16 | 38 |

Every run locked. At tt, ss_hot and ss_cold the line can't reach 0.6 T (D(0) is above it), and at tt and ff_cold
it can't reach 1.4 T, so those runs start from the line's end. The model's detector has no duty error and no
hold-latch window near T/2 (DR-2's boost covers that zone from reset), so a load near 0.6 T with a 45 % clock duty
is not covered by this run.

## Runs

- **CTRL-1**: `python3 -m bittap.ctrl /tmp/ctrlwork/run3` and `signoff sim build/ctrlb.toml ctrl --corner tt`
  (a copy of signoff/bittap.toml with the `ctrl` bench added), on the working tree with the regenerated
  parameter packages of 09:31 and the RTL with its clock gate (rtl/clock_gate.sv). The figures agree.
- **CTRL-2**: the same bench in a copy of the working tree with `tests/faults/ctrl_boost_short.patch` applied
  (`patch -p1`), through `signoff sim`: row ctrl_bench missed with 12 checks.
- **CTRL-3**: `python3 -m bittap.ctrl FOLDER --netlist 6_final.v` on two routed netlists of the controller from
  the flow (`build/a_flow/...` and `build/ctrl/flow/...`, results/sky130hd/dll_ctrl/base/6_final.v), with the
  kit's `primitives.v` and `sky130_fd_sc_hd.v`, `-DFUNCTIONAL`: no unknown output. Copies with one flop's
  RESET_B tied high gave 24 (`boost_left[0]`), 15 (`on_q[25]`) and 0 (`up_s`, read only after it has sampled).
- **CTRL-4**: `python3 -m bittap.ctrl /tmp/ctrlrun` on the grouped register (section 8), its routed netlist from
  `make build`, and scratch copies with the slips of section 8.2, the last two routed again by
  `python3 -m bittap.flow route`.
