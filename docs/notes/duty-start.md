# Start-up with a 45 % and a 55 % clock duty (second review of the plan, case 1)

- Case: with a clock duty under 50 %, a line delay D just above the HALF threshold puts PHI8's pulse wholly
  between two PHI0 pulses. The phase detector's hold latch closes only once both inputs are high, so it never
  closes. The last grant at the falling CK edge is then REF's and UP reads 0. A controller that handed over to UP
  there would run back to code 0.
- It held for the plan: the first cut's `bbpd` bench showed the gap between the HALF and UP switching points
  (20 to 50 ps at 50 % duty, about 400 ps at 45 %).
- Fix: after HALF first reads 0, the controller takes twelve more up-steps, whatever HALF and UP say, and only
  then follows UP (rtl/dll_ctrl.sv; `ctrl_smoke` checks the boost).
- Run design-1: `signoff run` of the duty configuration on commit 788e286, now `signoff/extra/design.toml`
  (`make design`). It ran lock_d45 and lock_d55, the whole circuit from reset at ff_cold, the corner whose D(0)
  (2.03 ns) lies nearest T/2. Figures: 45 % duty, lock in 141 cycles, 1.004 periods, settled error 51 ps;
  55 % duty, 141 cycles, 1.004 periods, 52 ps. Both rows are met on the first cut.
- Run OCI-1, the same configuration on the drawn, re-centred line (docs/notes/outside-ci-runs.md): 45 % duty, lock
  in 145 cycles, 0.995 periods, 135.7 ps; 55 % duty, 145 cycles, 0.997 periods, 133.8 ps. SIGNOFF PASS.
- Outside CI: each run is a 1 us whole-circuit transient, about an hour on the stock ngspice that CI uses
  (docs/notes/ci-time.md).
