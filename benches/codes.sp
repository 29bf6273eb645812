bittap codes bench: conversion codes across one period, register preset to the locked code
* Run by bittap.bench, which finds the locked code by the trim search (benches/dnl.sp) and sets lcode to lo.
* From 34 ns (2 cycles after load released the register at the locked code, which it has held since it left
* reset), 64 IN edges 62.5 ps apart across one period, one edge every two cycles: 32 pulses of
* 16.125 ns, each 8.0625 ns high, so rising and falling edges interleave at 62.5 ps steps of phase and every
* pulse is more than two periods long. Writes codes.txt (time, ck, phi0, in_src, q0..q7); bittap.measure
* makes bubbles (edges with a non-thermometric retimed code) and the PHI0-to-CK skew (DR-5).
.include blocks.inc
.include ctrl_cosim.inc
* The last edge (the 32nd pulse's fall) comes at 34 + 31 x 16.125 + 8.06 = 542 ns; its words are read up to 4
* cycles later: the run ends at 564 ns.
* lcode: the code that load presets at reset release; bittap.bench sets it from its trim search.
.param lcode=20 

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clks clk 200
cclk clk 0 10f
vin in_src 0 pulse(0 {vdd} 34n 100p 100p 7.9625n 16.125n)
rin in_src in 200
cin in 0 10f
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
* load: high through reset release and the controller's two-flop reset synchroniser (rst_n rises at 10.1 ns; the
* register leaves reset after the second rising CKC edge, near 17.5 ns), so the first edge out of reset (near
* 21.5 ns) presets lcode; then tracking from 26 ns. (Released at 14 ns, load fell while the register was still
* in reset, and the loop climbed from code 0: CI-2, docs/notes/benches.md.)
vload load 0 pwl(0 {vdd} 26n {vdd} 26.1n 0)
vlc0 lc0 0 {vdd*(floor(lcode/1) - 2*floor(lcode/2))}
vlc1 lc1 0 {vdd*(floor(lcode/2) - 2*floor(lcode/4))}
vlc2 lc2 0 {vdd*(floor(lcode/4) - 2*floor(lcode/8))}
vlc3 lc3 0 {vdd*(floor(lcode/8) - 2*floor(lcode/16))}
vlc4 lc4 0 {vdd*(floor(lcode/16) - 2*floor(lcode/32))}
vlc5 lc5 0 {vdd*(floor(lcode/32) - 2*floor(lcode/64))}
* The phase detector's hold latch gets a defined start (its reset acts only at a re-arm with CK low; spice/bbpd.sp)
.ic v(xdut.xpd.h)=0 v(xdut.xpd.hb)={vdd}
xdut clk in q0 q1 q2 q3 q4 q5 q6 q7 ckc up half var0 var1 var2 var3 var4 var5 var6 var7 var8 var9 var10 var11 var12 var13 var14 var15 var16 var17 var18 var19 var20 var21 var22 var23 var24 var25 var26 var27 var28 var29 var30 var31 var32 var33 var34 var35 var36 var37 var38 var39 vdd 0 bittap
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f

.tran 40p 564n
.save v(xdut.ck) v(xdut.phi0) v(in_src) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.control
set num_threads=1
* xtrtol: ngspice sets trtol to 1 in any deck with XSPICE devices (here the controller's d_cosim and bridges)
* unless xtrtol is set; 7 is trtol's own default. Measured on 60 ns of the whole circuit (docs/notes/ci-time.md):
* 44 % (tt) and 34 % (ff_cold) fewer iterations; D reads 7 to 8 ps long against a 10 ps-step reference (4 to 4.5
* ps at trtol 1), 17 ps on the cycle where the preset switches the VAR lines under an edge. Taken with the 40 ps
* limit (a 20 ps limit halves the saving) here, where the figures are logic and cycle counts
* (bubbles; the CK-PHI0 skew against 300 ps), not in lock (locked delay, ps) or power.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let ck = v(xdut.ck)
let phi0 = v(xdut.phi0)
wrdata codes.txt ck phi0 v(in_src) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
quit
.endc
.end
