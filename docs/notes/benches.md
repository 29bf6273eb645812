# Bench failures met

## ngspice reads `!=` in a control `if` as a vector name
- Symptom: the `dnl` bench's trim search stopped with "vector ! is not available or has zero length".
- Cause: ngspice's control language has no `!=`. Its comparison words are `eq ne lt gt le ge`. A bare `<` is
  also taken as input redirection.
- Fix: `if c ne cprev`. Vector comparisons are written `lt` (the lock deck's register code is a sum of
  `(v(var k) lt vth)`).

## The lock deck's threshold was undefined
- Symptom: the first `lock` run at tt went through its 1060 ns and then failed: `vth` and `code` were not
  available.
- Cause: `.save` listed the nodes to keep but not `v(vdd)`, from which the deck takes its threshold.
- Fix: `v(vdd)` is in the `.save` list of every deck that reads it (lock.inc, dnl.sp).
