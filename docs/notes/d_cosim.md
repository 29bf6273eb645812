# The controller in d_cosim: failures met

## A 40-bit output vector came out scrambled
- Symptom: the smoke deck read VAR 32..39 as copies of VAR 0..7, and VAR 31 as the OR of VAR 31..39.
- Cause: vlnggen's C++ shim tests each output bit with `1 << i` on an `int`, so a port wider than 32 bits
  wraps.
- Fix: the wrapper (rtl/dll_ctrl_cosim.sv) has two 20-bit output vectors, `out_hi` and `out_lo`. Verilator
  orders ports by width but keeps the declared order within one width, so d_cosim still sees one flat list,
  VAR 39 down to VAR 0. rtl/rtl.mk compares the generated port tables after every build and fails if the order
  changes.

## d_cosim keeps its state across ngspice's `reset`
- Symptom: a scratch deck ran `tran`, then `alterparam`, `reset` and `tran` again. The second run's register
  did not start from the code that its own reset and `load` should have given.
- Cause: the Verilator model is built once, when the instance is set up. `reset` restarts the circuit's time
  but not the model's state.
- Fix: no deck runs the controller twice. The benches that need a trim search before the controller acts
  (`codes`, `step`, `power`) are command benches (bittap/bench.py). They run the trim search (benches/dnl.sp,
  with the VAR lines from sources) as one ngspice process, then the bench's own deck as a second one.
