.. ==== design_review.rst: bittap design review record ====

====================
bittap design review
====================

1. Findings
===========

Each row is a failing case found by working the plan ("bittap architecture") or the built circuit through
concrete conditions, such as headroom, range, stability and start-up at the worst corner, the logic's sequences
and the CPU time of the longest run. Every fix is in the plan or in the circuit, and no requirement was eased.
Severity is *critical* where the case stops the loop locking or the samplers converting, *major* where it misses a
binding row, leaves a row unjudged or fails CI, and *minor* where it costs a record or a margin only.

The table lists each case with its fix, the test or run that covers it and its result. Figures are from the
extracted line with every other block from its schematic unless the result says otherwise, and the runs are
named in section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 18 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - DR-1
     - Equal MOS-driven units can't give both the range and a 120 ps step: the inv_2 spread is 2.7 to 3.5:1
       between ss 1.60 V and ff 1.95 V, so a step held to 120 ps at ss leaves ff near 2.9 ns, never locking.
     - critical
     - Each stage's delay set by a res_high_po in series with the inverter output, and the 40 units graded in
       three levels so that each corner's step next to its lock code stays small (docs/notes/dr1-line-stage.md,
       docs/notes/dr11-recentre.md).
     - ``line`` at four corners on the drawn line in CI (rows line_d0, line_d40, line_max_step,
       line_lock_step); ``make crossings``.
     - Met (CI-8): D(0) 3.766 ns at ss_cold, D(40) 4.167 ns at ff_cold, largest step 117.5 ps (ss_hot), steps
       next to lock 66.7 to 73.7 ps. Missed at the two fast crossings, 76.5 and 78.9 ps against 75 (OCI-1,
       pending crossing_lock_step).
   * - DR-2
     - At ff_cold D(0) is below T/2, the detector sees phase modulo T and decides "long" every time, and the
       register stays at code 0.
     - critical
     - HALF flag (a flop sampling PHI8 on the falling PHI0 edge). From reset the controller climbs every four
       cycles while HALF reads 1, then takes twelve boost steps and tracks UP, so the loop starts below T and
       can't reach 2T.
     - ``lock`` from reset at four corners (lock_time, no_harmonic_lock); ``bbpd`` sweeps D over (0, 1.5 T)
       (bbpd_wrong).
     - Met (CI-8): lock in 90, 53, 77 and 145 cycles (tt, ss_hot, ss_cold, ff_cold) at 0.992 to 1.005 periods;
       0 wrong decisions at every corner, HALF included.
   * - DR-3
     - With D = T + 300 ps the grant passes to FB when REF falls at T/2, a follower latch ends at UP and the loop
       polarity inverts.
     - critical
     - Hold latch that takes the first grant only (closes once both inputs are high, reopens at re-arm), read on
       the falling CK edge.
     - ``bbpd`` skew sweep over +-1.8 ns at four corners (bbpd_wrong); planted fault bbpd_swap.
     - Met (CI-8): 0 wrong decisions at every corner, offset 0.31 ps without mismatch; bbpd_swap caught by
       bbpd_wrong.
   * - DR-4
     - Three cycles from decision to step against a four-cycle step make a 3-code limit cycle with \|D - T\| of
       180 to 270 ps.
     - major
     - Decision to step in two cycles (hold latch read on the falling CK edge, one synchroniser flop, then the
       register), detector offset within 15 ps.
     - ``ctrl_smoke``; ``lock`` prints the codes visited over the last 32 cycles (lock_codes).
     - Met (CI-8): two codes at every corner, settled error 36.1 to 70.2 ps; ctrl_smoke 0 failures.
   * - DR-5
     - Bit 0 is retimed on the CK edge that re-clocks its own sampler, so every code carries the next cycle's
       bit 0 (about 56 of 64 edges non-thermometric).
     - critical
     - No retime edge within T/4 of its sampler's tap: bits 7, 0 and 1 on the falling CK edge, bits 2 to 6 on
       the rising edge, then one common rising edge. CK taken from the lead-in stage's inner node PHIL
       (docs/notes/dr5-ck-skew.md).
     - ``codes`` at four corners (thermometric, ck_skew).
     - Met (CI-8): 0 non-thermometric edges at every corner (CI-5's 1 at tt, ss_hot and ss_cold was the next
       edge's word of DR-22); PHI0-to-CK skew 30 to 83 ps against 300.
   * - DR-6
     - PHI0 and REF see the clock buffer's sharp edge while every other tap has a varactor-loaded one: bin 0 runs
       30 to 50 ps short and REF and FB cross the NAND threshold differently.
     - major
     - Lead-in stage, identical to the others, makes PHI0; PHI0 and PHI8 carry equal loads; ``dnl`` drives the
       line from the clock buffer.
     - ``dnl`` at four corners, 20 seeds (dnl); ``bbpd`` offset.
     - Met (CI-8): worst of 20 seeds 0.158, 0.177, 0.152 and 0.174 LSB (tt, ss_hot, ss_cold, ff_cold); offset
       0.31 ps without mismatch.
   * - DR-7
     - The locked error reaches a full step plus the offset at the far code of the limit cycle, so the wrap bin
       errs by 7/8 of it (0.23 LSB at 130 ps) where a DNL at the nearest code would pass.
     - major
     - The ``dnl`` trim search finds both codes of the limit cycle with the transistor detector and reports the
       worse; 75 ps a step next to lock; the model alternates between both codes.
     - ``dnl`` at four corners, 20 seeds (dnl, dnl_stretch); ``model``.
     - Met on transistors (CI-8): 0.152 to 0.177 LSB; the 0.1 LSB stretch missed. ``model`` (MOD-1, CI-10): the
       model's loop alternates between the trim search's codes, with the codes either side characterised too;
       dshot_rms 200.6 to 207.1 ps against 230, model_taps 4.3 to 5.0 ps against 15, at four corners.
   * - DR-8
     - Counting zeros decodes a 1 ns pulse 4 to 6 LSB late, and dark-count pulses are short.
     - major
     - Decode of the first 0-to-1 transition in sampling order, a lone bubble voted by its neighbours, a 1-to-0
       transition in the same cycle flagged; the lock and codes benches use pulses of at least 2T.
     - tests/test_decode.py on tests/cases/decode_cases.json: pulses of T/4 to 3T/4 on taps and in the wrap bin,
       bubbles and garbled words.
     - Met: 33 cases pass in pytest (CI-8).
   * - DR-9
     - 43 flops at about 40 fJ a cycle draw 0.55 mW with the clock tree against the 0.4 mW budgeted for the
       controller.
     - major
     - Shift register clocked through the kit's clock gate, enabled once every four cycles (about 0.2 mW).
     - ``power`` with the controller as the kit's cell transistors.
     - Open. The register is clocked through sky130_fd_sc_hd__dlclkp_1 (rtl/clock_gate.sv in simulation), and
       ``power`` runs the routed block as the kit's cells: the controller takes 0.264 mW, over its 0.2 mW, of
       which 0.063 mW is the direction select turning with UP in the limit cycle; the whole IP 2.370 mW at tt
       (POWER-1 and CI-10, docs/notes/controller-flow.md), over the 2.0 mW row (pending bittap:spec:power).
   * - DR-10
     - The plan's runs add up to about 244 core-minutes, 40 to 45 minutes on 8 cores, against the 30-minute aim.
     - major
     - Short trim searches, ``codes`` at one edge every two cycles, ``dnl`` bisecting on short runs of the
       line, faults aimed at short benches.
     - CI run time printed by ``.ci/run``.
     - Open: 2803 s (CI-10), see DR-15.
   * - Plan case 1
     - With a 45 % duty, D just above T/2 puts PHI8's pulse wholly between two PHI0 pulses; the hold latch never
       closes, UP reads 0 and the loop runs back to code 0.
     - critical
     - Twelve more up-steps after HALF first reads 0, whatever HALF and UP say, before the hand-over to UP
       (rtl/dll_ctrl.sv, docs/notes/duty-start.md).
     - ``ctrl_smoke`` (the boost); ``lock_d45`` and ``lock_d55`` from reset at ff_cold (``make design``, outside
       CI).
     - Met: ctrl_smoke 0 failures (CI-8); 45 % and 55 % duty lock in 145 cycles each at 0.995 and 0.997 periods,
       135.7 and 133.8 ps (OCI-1, on the detector and lock measure before DR-20 and DR-23).
   * - Plan case 2
     - Loading a stored code whose delay is just above T leaves the start-up climb running, and HALF = 1 drives
       the register up to 2T.
     - critical
     - ``load`` presets the register and goes straight to tracking UP; a stored code must lie within 0.6 T to
       1.4 T, otherwise the controller is reset without load (the controller's integration rule).
     - ``ctrl_smoke`` (load ends the climb); ``step`` loads the limit cycle's upper code at reset release,
       ``codes`` and ``power`` the lower one.
     - Met: ctrl_smoke 0 failures, step_slip 0 and step_recovery 3 to 23 cycles at four corners at one
       phase of the limit cycle, codes thermometric met (CI-8).
   * - DR-11
     - The drawn tile carries 10 to 16 fF more on every node than the schematic, which puts D(0) at ss_cold at
       4.0 to 4.4 ns, above T.
     - critical
     - Units turned across one poly strip, minimum node wire, VAR lines on metal 2, shorted dummies; the line
       re-centred on the extracted wiring (resistor 0.6 um, three-level grade, sampler and detector inputs
       halved; docs/notes/dline-layout.md, docs/notes/dr11-recentre.md).
     - ``signoff extract`` of one tile, then the whole line; ``line`` at four corners on the drawn line;
       ``power`` at tt.
     - Wiring 9.77 fF on each of the 18 loaded nodes. Line rows met (CI-8, DR-1). The re-centring targets with
       3 sigma of mismatch and +-14 % of wiring are not met (pending recentre_margin). Power 2.110 mW at tt
       (CI-8); the line took 1.605 mW of POW-1's 2.066.
   * - DR-12
     - Once the line is extracted the taps' wires to the samplers and the detector are in no deck (90 to 155 ps
       of D(0) at ss_cold), and the PHI8 dummy's ideal 30 fF fails LVS.
     - major
     - The taps' outside wires as estimated capacitors in spice/bittap.sp and benches/line.sp (6 fF each, equal
       on PHI0 to PHI8); the detector beside PHI8; the dummy a real half-stage with 40 units.
     - LVS; ``line`` and ``dnl`` on the extracted line with those loads.
     - Met (CI-8): LVS match (977 devices, 53 ports); line rows and dnl at four corners as in DR-1 and DR-6.
   * - DR-13
     - One extracted netlist serves every corner while the kit moves wiring capacitance by about +-14 %: 56 to
       115 ps of D(0) at ss_cold and 30 to 77 ps of D(40) at ff_cold that no run shows.
     - major
     - The spread held as margin in the re-centring targets.
     - ``make dr13``: ``line`` at ss_cold with every extracted capacitor x 1.14 and at ff_cold x 0.86, outside
       CI.
     - Missed (OCI-1): D(0) 3.865 ns, 15 ps over; D(40) 4.116 ns, 34 ps under (pending recentre_margin).
   * - DR-14
     - The closer ends the hold latch's set pulse before the latch has regenerated: in dnl sample 7 at ss_cold UP
       reads 0 with the line short and the DNL reads 0.36 LSB.
     - critical
     - Self-timed closer, which closes only once the hold latch holds the grant; grant filter pull-downs widened
       (docs/notes/dr14-bbpd-race.md).
     - ``bbpd_small`` from both starts, 20 seeds (bbpd_small_wrong, bbpd_small_start); ``lock`` on sample 7's
       seed at ss_cold, outside CI; ``dnl`` at four corners.
     - The race is gone: dnl sample 7 at ss_cold 0.060 LSB (CI-2); lock on seed 7 in 77 cycles, two codes,
       124.0 ps (OCI-1, before DR-23). The offset that remains is reported under DR-24.
   * - DR-15
     - At the measured cost a process the planned runs floor at 260 to 370 CPU-minutes, 33 to 47 minutes on 8
       cores.
     - major
     - The plan's CI levers (conversion in the settled window, a lock deck that stops itself, both edges in
       ``codes``, a first guess for the trim search, two cycles a code on the line, the layout fault at LVS),
       then the line's saved vectors and a guess by temperature (docs/notes/ci-time.md).
     - CI run time printed by ``.ci/run``; CPU per bench in docs/notes/ci-time.md.
     - Open (CI-10): 2803 s on 8 cores with the model, controller and flow benches added (CI-9 2883 s without
       them); CI-10's run folders' times add up to 363 minutes, ``lock`` at ff_cold 29 of them; CI-5 took 2191 s
       before ``bbpd_small`` moved to four corners (pending ci_time).
   * - DR-16
     - A fresh clone on a machine without matplotlib stops pytest at collection and ``.ci/run`` exits 2.
     - major
     - ``.ci/run`` installs every package that the project imports into its own environment and fails plainly
       when ``$PYTHON_EXE`` does not import klayout.
     - ``.ci/run`` in a clean clone with only PATH, PDK_ROOT, PDK, CI and an empty HOME.
     - Met (CI-9): exit 0, pytest 350 passed, the klayout check passed. CI-8 exited 2 on one stale pending
       row (bbpd_small_start, met since the reset), which CI-9's commit removes.
   * - DR-17
     - The line rows run outside CI, so no gate holds the range and step of the drawn line.
     - major
     - The line rows on the drawn line in signoff/dline.toml, in CI.
     - ``signoff run signoff/dline.toml`` in CI.
     - Met (CI-8): SIGNOFF PASS (DRC 0 in KLayout and Magic, LVS match, line rows at four corners, the layout
       fault caught by LVS).
   * - DR-18
     - The hold latch and the UP and HALF flops have no reset and every deck forces the latch to 0, while the
       trim search's first decisions read that start.
     - major
     - Benches show both starts and no figure depends on the forced one; the trim search reads the third
       decision, which the start can't reach. Since DR-23 the hold latch is reset at every re-arm once CK is
       low, so only the first pair after power-up can see its start.
     - ``bbpd_small`` from both starts, each taken by the UP flop with CK high and then to be cleared by the
       reset; ``bbpd`` from the start opposite to the right decision; ``lock`` with the latch started at 1
       (``make latch1``, outside CI).
     - Met: bbpd_small_start 0 points at four corners and bbpd_wrong 0 (CI-8). The latch at 1 locks at ss_cold
       in 77 cycles and at ff_cold in 145 cycles, as from 0 (OCI-1, before DR-20, DR-23 and the reset, not run
       since).
   * - DR-19
     - The records gave 0 bubbles at every corner from an earlier commit, where the landed commit gave 1 at
       ss_cold.
     - minor
     - Figures from the last recorded CI run; each bubble's edge and words printed and explained
       (docs/notes/dr19-codes-bubble.md).
     - ``codes`` at four corners with each bubble's edge and words.
     - Met: CI-5's bubbles were each the next rising edge's correct word inside a wrap-bin falling edge's window,
       no sampler or retime margin (CODES-1, CODES-2); the measure is mended under DR-22.
   * - DR-20
     - The locked delay can't exceed 150 ps as measured, because lock is read from the first cycle after which
       \|D - T\| stays within 150 ps; at ss_hot the loop leaves the band at cycles 52 to 55 (+198 ps) and the row
       reads 145.5.
     - major
     - Lock defined by an event that the row doesn't judge (the register's first reversal of direction once it
       tracks UP) and the error read over a fixed count of cycles after it.
     - Known-answer cases with a 151 ps excursion inside the window (tests/test_measure.py); ``lock`` at four
       corners (lock_time, locked_delay).
     - Met (CI-8): locked_delay 70.3, 56.0, 36.2 and 50.3 ps (tt, ss_hot, ss_cold, ff_cold) over the 64 cycles
       after the lock event, which came 101, 65, 89 and 157 cycles after the reset release; lock_time 90, 53, 77
       and 145 cycles (docs/notes/dr20-lock-window.md).
   * - DR-21
     - A slip is a cycle outside 0.5 to 1.5 T, 2 ns away, while the largest excursion through the supply step is
       187 ps, and UP is not saved, so a wrong decision goes unseen.
     - major
     - Slips also counted from the detector's decisions whose sign disagrees with T - D beyond the offset
       budget.
     - Known-answer cases (tests/test_measure.py); ``step`` at four corners (step_slip).
     - Met (CI-8): 0 slips at every corner, none from a decision and none from D's range; 63 to 94 decisions
       judged a run beyond 30 ps; recovery 4, 11, 23 and 3 cycles at one phase of the limit cycle
       (docs/notes/step-slips.md).
   * - DR-22
     - A wrap-bin falling edge's three-cycle window holds the next rising edge's correct word, 00000001, and
       counts it: the one bubble at tt, ss_hot and ss_cold, at the row's limit.
     - major
     - Each word judged against the edge whose transition it holds.
     - A case with two edges two cycles apart (tests/test_measure.py); ``codes`` at four corners
       (thermometric).
     - Met (CI-8): 0 bubbles at every corner (thermometric).
   * - DR-23
     - The closer fires when h crosses an nMOS threshold, not when the latch has regenerated: with the arbiter
       slowed (L 0.3) 14 start-dependent points come back, and one remains in the circuit (sample 2, +9.4 ps).
     - major
     - Close on the latch's regenerated state (an inverter of hb in ga's branch, of h in gb's). The slowed
       arbiter then still left 11 points, from metastability past T/2 (BBPD-2), so the hold latch is also reset
       to h = 0 at every re-arm once CK has fallen: an unresolved pair reads UP = 0, never an earlier state
       (docs/notes/dr14-bbpd-race.md, section 4).
     - ``bbpd_small`` from both starts (bbpd_small_start); the slowed-arbiter variant once, recorded, with and
       without the reset.
     - Met: 0 start-dependent points in 960 at four corners (CI-8, was 1 in CI-6). The slowed-arbiter copy gives
       0 in 240 at ss_cold with the reset (BBPD-11, was 11) and 12 without it (BBPD-12). Its arbiter's late or
       missing grants now show as wrong decisions at the FB-first points.
   * - DR-24
     - ``bbpd_small`` shapes FB and REF with a fixed stage that gives the tap's edge at ss_cold only; at ff_cold,
       where the tap is slowest (670 ps), its edge is about 2.5 times faster, so the offset there is
       understated, and CI runs ss_cold alone.
     - major
     - FB and REF from the line's own half-stage at each corner's lock code, 20 seeds at four corners in CI,
       the mismatch split between the inputs and the rest, a longer pMOS tried.
     - ``bbpd_small`` at four corners, 20 seeds (bbpd_small_wrong, bbpd_small_start).
     - Missed (CI-8): wrong decisions only at +-10 ps, 2, 6, 8 and 0 reads (tt, ss_hot, ss_cold, ff_cold) in
       1, 3, 4 and 0 samples of 20; none at 20 ps or more. Threshold sigma 7.2 ps at ss_cold, the input
       inverters 5.0 of it; a longer pMOS at equal area gave no gain (BBPD-5 to BBPD-8, pending
       bbpd_small_wrong). The bench's edges rise in 567, 495, 442 and 645 ps.
   * - DR-25
     - The plan's first draft of the lower-power line put the spread down to a resistor-dominated stage, while
       the measured spread stays 1.86 to 1.94 for every resistor from 0.5 to 2.22 um; forty minimum units then
       leave ff_cold short of T.
     - major
     - The plan prices the line by its fixed load C_o (about 3 C_o at lock) and lists the levers cheapest first
       ("bittap architecture", section "The line at lower power"); no lever reaches the 1.0 mW stretch row.
     - ``power`` at tt with the controller as cells; ``line`` at four corners and the crossings.
     - Not run: covered by the power work still to come. Today 2.110 mW at tt for the analog blocks (CI-8).
   * - DR-26
     - The records contradict each other: the review table kept figures that later runs replaced and was not a
       design review record, files spoke in other terms than the design's, notes said runs were not made that
       were, ``make bbpd-corners`` was not listed, and some measures lacked a test.
     - minor
     - This record; every figure from the last run that made it; the notes and pending in the design's terms;
       ``make bbpd-corners`` retired, its corners run in CI (DR-24); tests of settled_error_ps's negative worst,
       of power_mw's garbled values and of a net missing from layout/wiring.py's netlist.
     - tests/test_measure.py, tests/test_bench.py, tests/test_wiring.py in pytest.
     - Met (CI-8): pytest 350 passed.
   * - DR-27
     - CKC carries 3 fF where the controller's clock pin will be about 15 fF, and three devices in
       spice/clkbuf.sp take pd = 2W + 1.16 against the file's 2W + 0.58.
     - minor
     - The 15 fF estimate on CKC until the controller runs as cells; the three perimeters corrected.
     - The whole-circuit benches at four corners (ck_skew, the lock rows).
     - Met (CI-8): PHI0-to-CK skew 30 to 83 ps, the lock rows as in DR-20; the junction rule checked on every
       netlist in pytest.
   * - DR-28
     - Every power lever that slows the tap edges turns mismatch into timing: halving the slope doubles the
       detector's offset in ps, the stage inverters' trip-point mismatch and the wrap bin (99 ps, 0.198 LSB,
       against 0.16).
     - major
     - Every power lever keeps the edges into inverters, samplers and the detector at least as fast as now
       ("bittap architecture", section "The line at lower power").
     - ``dnl`` and ``bbpd_small`` at four corners after each lever.
     - Not run: covered by the power work still to come.
   * - DR-29
     - The plan's first power estimate counted the controller at 0.1 mW against a 0.2 mW budget, and the line
       from a node load without the taps' outside wire and inputs.
     - minor
     - The controller at 0.2 mW until its cells are simulated, and every estimate built from the parts up
       ("bittap architecture", section "The line at lower power").
     - ``power`` at tt with the controller as cells.
     - Run (POWER-1): the controller as the routed block's cells takes 0.264 mW, not 0.2; the whole IP 2.370 mW,
       over the 2.0 mW row (pending bittap:spec:power).
   * - DR-30
     - The double-shot row can't see the line: every stage takes D/8, the samplers share one instant and no
       mismatch is drawn, so the figure is the quantiser and the limit cycle (200.6 to 207.1 ps read, about
       208 expected), whatever the line's DNL.
     - major
     - A delay per stage and code and an instant per sampler from block benches, with a sigma per stage and per
       sampler from a short mismatch run; the row reads the worst of 20 model seeds.
     - ``model`` at four corners; a line with uneven taps and a known figure in the tests.
     - Open: the model's rework is not built yet (pending model_sees_line).
   * - DR-31
     - The tap agreement compares the line with its own average: the model's tap i is i x D/8 with D from the
       run it is compared with, so PHI0 and PHI8 agree by construction.
     - major
     - The model's stage delays from the line and clock buffer alone, compared with the whole circuit's taps at
       the same code; the line's unevenness a project row of its own, which dline_r_short fails.
     - ``model`` at four corners; fault dline_r_short on the new row.
     - Open (pending model_sees_line).
   * - DR-32
     - The VAR lines' delay and the reset lag are typed values, and the range packages of model/params/ were
       generated once and are never checked, so a stale package keeps the controller's bench passing.
     - major
     - Every parameter from the corner's own runs, the VAR delay from the routed cells; a project row on the
       largest difference between fresh parameters and the committed package.
     - That row at four corners; a stale package in the tests.
     - Open (pending model_sees_line).
   * - DR-33
     - The flow bench can pass broken timing: it parses two slack lines only, ignores check_setup (a log with two
       unconstrained endpoints passes) and the slew, capacitance and fanout violators, accepts an unconstrained
       design's huge slack, reads the SPEF before the SDC's loads and times a second route.
     - major
     - The bench fails on any check_setup finding, any violator, a slack over the period, and a derate other
       than 5 %; it times the netlist that ``make build`` routed, reads the SDC's loads after the SPEF and shows
       one derated path (docs/notes/controller-flow.md, section 6).
     - Logs with each finding in tests/test_flow.py; ``flow`` (flow rows).
     - Met (FLOW-7): no finding and no violator at either corner, derate read back as 1.05 and 0.95; the
       committed SDC of the earlier commit gives 19 findings on the same route (FLOW-6).
   * - DR-34
     - The reset test can't see a missing reset: with mode's reset removed the RTL's reset test reads no
       unknown output, while the routed cells in Icarus give unknown VAR lines, a run made only by hand.
     - major
     - The reset test runs on the RTL and on the routed netlist with the kit's functional cell models in CI;
       reset_unknowns adds both.
     - ``ctrl`` (ctrl_reset); planted fault ctrl_reset_drop (mode's reset removed).
     - Met (CTRL-4): 0 unknown outputs of 47 on the RTL and on the routed cells; with the fault 0 on the RTL and
       47 on the routed cells. boost_left's reset removed shows at no output, on either (docs/notes/ctrl-bench.md,
       section 8).
   * - DR-35
     - The controller's power and its lever are misstated: the 0.063 mW "direction select" came from decks
       not kept, and a select that moves only on enabled edges saves nothing, since UP turns once a step; most
       of the 0.264 mW is clock power.
     - major
     - The register's flops in four groups, each on its own clock gate and enabled only where the step falls;
       each group's direction select held low where it can't step; the mode flags gated off once locked; the
       split kept as a bench (``make ctrl-power``).
     - ``power`` at tt with the controller as cells; ``make ctrl-power`` (POW-3, POW-4).
     - Not met (CI-11): the controller 0.247 mW in ``power``, 0.264 in CI-10; 263.1 uW in the split bench's limit
       cycle against 270.5 before the groups. Clock and flops take about 160 uW before any logic, and a turn of UP
       and HALF about 50 uW through the synthesised next-state logic (docs/notes/power.md, sections 6 and 7;
       pending ctrl_power).
   * - DR-36
     - The logic's benches take stale or ideal inputs: the controller's bench compiles the committed parameter
       packages, ``ctrl_cells`` drives CKC from an ideal pulse, and power and timing come from two routes.
     - minor
     - CKC through 200 ohm and 10 fF in ``ctrl_cells``; one routed netlist for power, timing and the gate-level
       tests; the packages' freshness row with DR-32.
     - ``ctrl_cells``; ``flow``; DR-32's row.
     - Met for CKC and the single route (CELLS-3b, FLOW-7); the freshness row is open with DR-32.
   * - DR-37
     - The host can't tell lock or read the code: the stored-code rule needs a code read back, no pin gives
       one, and the only lock rule is to wait 200 cycles.
     - major
     - Outputs ``locked`` (the lock bench's own event, cleared by reset and load) and ``code[5:0]`` in Gray code;
       the load rule run at its edges with each corner's parameters; load's timing table with the datasheet's
       rework.
     - ``ctrl`` (locked and code checks, the load rule's runs); ``lock`` (lock_flag).
     - Met (CTRL-4, CI-11): 0 failures of 2199 locked and 4404 code checks a corner; lock from 0.6 T and 1.4 T
       (or the line's end where the rule lies outside it) locked at every corner; locked rose on the lock
       event's cycle at every corner (lock_flag 0, CI-11). Load's timing table is open with the datasheet
       (pending datasheet_integration).
   * - DR-38
     - No figure compares the model with the transistors, as the specification asks.
     - minor
     - The model's taps over the whole circuit's at four corners, with their difference.
     - The plot's generator on the final run's folders.
     - Open (pending model_sees_line).
   * - DR-39
     - Records claim more than was run: the crossings' result comes from a run before DR-20 and DR-23, figures
       differ between the records, and the unmet power row is missing from the datasheet's opening.
     - minor
     - ``make crossings``, ``make design`` and ``make latch1`` again on the release circuit; one run a figure;
       the unmet rows in the datasheet's opening.
     - The runs recorded in docs/notes/outside-ci-runs.md.
     - Open (pending datasheet_integration).
   * - DR-40
     - The new flow rule would fail on correct constraints: both timing logs list half_s/D and up_s/D as
       unconstrained endpoints, since their inputs carry a max delay and a hold false path but no input delay.
     - minor
     - A zero input delay on clk for up, half and rst_n beside their max delays, and output delays for locked and
       code, so check_setup is clean with no filter.
     - ``flow``; a log with one unconstrained endpoint in tests/test_flow.py.
     - Met (FLOW-7): 0 findings at either corner.
   * - DR-41
     - Five groups of eight don't reach the controller's aim: a gate costs about 10 uW at 250 MHz enabled or
       not, a flop clocked once in four cycles about 3 uW, and UP's turns still reach every multiplexer.
     - major
     - Four groups of ten; each group's select held low where it can't step.
     - ``power`` at tt with the cells; ``make ctrl-power``.
     - Not met, as DR-35: four groups of ten (POW-4a).
   * - DR-42
     - A binary code can be read torn and stored as a value that never relocks: four bits change between 23 and
       24 and all six between 31 and 32, and a torn 0 loaded back holds the loop at code 0.
     - major
     - ``code`` in Gray code, combinational from the register, one AND a span and an OR of the spans, so a step
       turns one bit with no glitch.
     - ``ctrl``: the pins decoded at every cycle, one read a cycle at a random instant, stored codes loaded back.
     - Met (CTRL-4): 0 code failures at every corner.
   * - DR-43
     - A block bench with part of the tap loads puts the agreement row out of reach: the detector's inputs left
       off PHI0 and PHI8 move the taps 13 ps each at ss_cold, 26 ps against 15.
     - major
     - The block bench takes benches/line.sp's loads.
     - ``model`` at four corners.
     - Open (pending model_sees_line).
   * - DR-44
     - Mismatch and the new row would overrun the CI budget: 20 seeds of the block benches add about 27
       minutes a corner, and a fault on a row that the model bench prints reruns it at four corners.
     - major
     - A few seeds with the stages pooled, the 20 model seeds in one simulator run, the unevenness row in a
       short bench of its own.
     - The CI-time note's table, bench by bench.
     - Open (pending model_sees_line).
   * - DR-45
     - Recovery figures given as the IP's come from one phase of the limit cycle and step counter.
     - minor
     - Labelled one phase, other phases bounded in the datasheet.
     - ``step``, one phase a corner.
     - Met at that phase (CI-11).

2. Runs
=======

The results name these runs.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Run
     - What was run
     - Record
   * - CI-12
     - The same run on commit 8569357 (whitespace in rtl/dll_ctrl.sv, the fault patches regenerated, text): exit 0,
       every figure the same as CI-11's, 3258 s.
     - README.md, docs/notes/ci-time.md
   * - CI-11
     - ``.ci/run`` in a clean clone of commit f82f711, as CI-10, with the grouped controller, its outputs and the
       checks that can fail: exit 0, SIGNOFF OPEN on bittap.toml with every failure on signoff/pending (power,
       bbpd_small_wrong), SIGNOFF PASS on dline.toml, pytest 620 passed, every planted fault caught, 2888 s.
     - README.md, docs/notes/ci-time.md
   * - CI-10
     - ``.ci/run`` in a clean clone of commit 4c65bbd, as CI-8, with the model, the controller's benches, the flow
       and the controller as cells: exit 0, SIGNOFF OPEN on bittap.toml with every failure on signoff/pending
       (power, bbpd_small_wrong), SIGNOFF PASS on dline.toml, pytest 536 passed, every planted fault caught,
       2803 s.
     - README.md, docs/datasheet.md, docs/notes/ci-time.md
   * - CI-9
     - The same run on commit 56ef400, which removes that pending row and changes text and comments only: exit
       0, SIGNOFF OPEN on bittap.toml with every failure on signoff/pending, SIGNOFF PASS on dline.toml, pytest
       350 passed, every figure the same as CI-8's, 2883 s.
     - README.md, docs/notes/ci-time.md
   * - CI-8
     - ``.ci/run`` in a clean clone of commit 324b4fe (``env -i PATH PDK_ROOT PDK CI=true``, an empty HOME), the
       stock ngspice 45 on 8 cores, nothing else running: every figure measured, SIGNOFF PASS on dline.toml,
       pytest 350 passed; SIGNOFF FAIL on bittap.toml on one item only, the pending row of bbpd_small_start,
       which is met; exit 2, 3081 s.
     - README.md, docs/notes/ci-time.md
   * - CI-6
     - ``.ci/run`` in a clean clone of commit 5c0eb48 (``env -i PATH PDK_ROOT PDK CI=true``, an empty HOME), the
       stock ngspice 45 on 8 cores: exit 0, SIGNOFF OPEN on bittap.toml with every failure on signoff/pending,
       SIGNOFF PASS on dline.toml, pytest 350 passed, 2739 s. CI-7, the same on commit 54cce6f, gave the same
       figures in 3096 s.
     - README.md
   * - CI-5
     - ``.ci/run`` in a clean clone of commit 73587d9 (``env -i PATH PDK_ROOT PDK CI=true``, an empty HOME), the
       stock ngspice 45 on 8 cores: exit 0, SIGNOFF OPEN on bittap.toml with every failure on signoff/pending,
       SIGNOFF PASS on dline.toml, 2191 s.
     - README.md, docs/notes/ci-time.md
   * - CI-2
     - The same run on commit 70eed07, the first with the drawn line.
     - docs/notes/ci-time.md
   * - OCI-1
     - The runs outside CI on the drawn line: crossings, ``make dr13``, ``make design``, ``make latch1`` and
       ``lock`` on seed 7.
     - docs/notes/outside-ci-runs.md
   * - POW-1, POW-2
     - ``power`` at tt block by block, and three attempts at the line's stage.
     - docs/notes/power.md
   * - MOD-1, MOD-R1, FAULT-2
     - The ``model`` bench at four corners; the model's long records (``make model-records``); the planted
       dline_r_short fault on a scratch copy (LVS, and the line's taps at tt).
     - docs/notes/model.md
   * - FLOW-4, CELLS-2, POWER-1
     - The ``flow`` bench; the routed controller as cells (``ctrl_cells``); ``power`` at tt with it.
     - docs/notes/controller-flow.md
   * - CTRL-4
     - ``python3 -m bittap.ctrl`` on the grouped register and its routed netlist, and on scratch copies with
       planted slips (a wrong group select, locked without its earlier step, an OR Gray code, mode's and
       boost_left's resets left out).
     - docs/notes/ctrl-bench.md
   * - FLOW-6, FLOW-7, CELLS-3a, CELLS-3b
     - The flow bench on the routed block before and after the Gray code and the pins were mended; ``ctrl_cells``
       with CKC through 200 ohm and 10 fF.
     - docs/notes/controller-flow.md, docs/notes/power.md
   * - POW-3a to POW-3c, POW-4a to POW-4d
     - The controller's split bench (``make ctrl-power``) on the committed and the grouped controller, and four
       attempts at its budget.
     - docs/notes/power.md
   * - CIT-1 to CIT-4
     - ``bbpd_small`` and ``line`` in their cheaper forms against the committed decks, seed by seed and code by
       code.
     - docs/notes/ci-time.md
   * - CTRL-1
     - The ``ctrl`` bench at the four corners' parameter packages and the reset test.
     - docs/notes/ctrl-bench.md
   * - BBPD-1 to BBPD-12
     - ``bbpd_small`` and ``bbpd`` on the detector before and after DR-23 and the hold latch's reset, the
       slowed-arbiter copy with and without the reset, the offset's split and attempts.
     - docs/notes/dr14-bbpd-race.md
   * - LOCK-1, STEP-2, STEP-3, CODES-1, CODES-2
     - ``lock``, ``step`` and ``codes`` at one corner each on the new decks and measures.
     - docs/notes/dr20-lock-window.md, docs/notes/step-slips.md, docs/notes/dr19-codes-bubble.md
