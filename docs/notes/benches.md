# Bench failures met

## 1. ngspice reads `!=` in a control `if` as a vector name
- Symptom: the `dnl` bench's trim search stopped with "vector ! is not available or has zero length".
- Cause: ngspice's control language has no `!=`. Its comparison words are `eq ne lt gt le ge`. A bare `<` is
  also taken as input redirection.
- Fix: `if c ne cprev`. Vector comparisons are written `lt` (the lock deck's register code is a sum of
  `(v(var k) lt vth)`).

## 2. The lock deck's threshold was undefined
- Symptom: the first `lock` run at tt went through its 1060 ns and then failed: `vth` and `code` were not
  available.
- Cause: `.save` listed the nodes to keep but not `v(vdd)`, from which the deck takes its threshold.
- Fix: `v(vdd)` is in the `.save` list of every deck that reads it (lock.inc, dnl.sp).

## 3. The preset was released while the register was still in reset
- Symptom: in CI-2 (the clean-clone run of commit 70eed07) the `step` bench at tt read a recovery of 65 cycles
  (row limit 60). Its line delay started at D(0), 1.46 ns short, and climbed a code every four cycles from the
  start: the register never held the code that `load` presets.
- Cause: a change for CI's time released `load` at 14 ns in `codes`, `step` and `power`. The controller leaves
  reset through a two-flop synchroniser: rst_n rises at 10.1 ns and the register leaves reset after the second
  rising CKC edge, near 17.5 ns. `load` had fallen before the first edge that could preset, so the register came
  out of reset at code 0 and climbed. `codes` and `power` ran likewise, on a climbing line rather than the
  locked code that their rows name.
- Fix: `load` high to 26 ns (the edges near 21.5 and 25.5 ns preset), `codes`' edges from 34 ns and its run 12 ns
  longer. Checked by rerunning `step`, `codes` and `power` on the fixed decks (run FIX-1, in the README's
  history); CI-3 to CI-5 ran the same decks with the same figures.
