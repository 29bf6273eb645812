bittap step bench: a 100 mV supply step and its return, register preset to the locked code
* Run by bittap.bench, which finds the locked code by the trim search and sets lcode to hi (the limit
* cycle's code above one period, loaded at reset release). VDD steps by vstep (the corner's parameter,
* inward from its supply) with a 10 ns edge at 44 ns, and back at 300 ns: 64 cycles after each edge (the row's
* 60 cycles of recovery, and 4 to see that it stays). The register holds hi from its first edge out of reset
* (near 21.5 ns) and tracks from 26 ns: the loop is at its locked code before the step.
* Writes step.txt (time, ck, phi0, phi8, vdd, up, code); bittap.measure makes slips (wrong phase-detector
* decisions and line delays out of range) and recovery_cycles. code is the register code from the VAR lines,
* as benches/lock.inc counts it.
.include blocks.inc
.include ctrl_cosim.inc
* lcode: the code that load presets at reset release; bittap.bench sets it from its trim search. vstep comes
* from the corner (the header that bittap.bench puts first): no default here, which would override it.
.param lcode=20

vdd vdd 0 pwl(0 {vdd} 44n {vdd} 54n {vdd+vstep} 300n {vdd+vstep} 310n {vdd})
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clks clk 200
cclk clk 0 10f
vin in_src 0 0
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

.tran 40p 556n
.save v(xdut.ck) v(xdut.phi0) v(xdut.phi8) v(vdd) v(up) v(var0) v(var1) v(var2) v(var3) v(var4) v(var5) v(var6) v(var7) v(var8) v(var9) v(var10) v(var11) v(var12) v(var13) v(var14) v(var15) v(var16) v(var17) v(var18) v(var19) v(var20) v(var21) v(var22) v(var23) v(var24) v(var25) v(var26) v(var27) v(var28) v(var29) v(var30) v(var31) v(var32) v(var33) v(var34) v(var35) v(var36) v(var37) v(var38) v(var39)
.control
set num_threads=1
* xtrtol: ngspice sets trtol to 1 in any deck with XSPICE devices (here the controller's d_cosim and bridges)
* unless xtrtol is set; 7 is trtol's own default. Measured on 60 ns of the whole circuit (docs/notes/ci-time.md):
* 44 % (tt) and 34 % (ff_cold) fewer iterations; D reads 7 to 8 ps long against a 10 ps-step reference (4 to 4.5
* ps at trtol 1), 17 ps on the cycle where the preset switches the VAR lines under an edge. Taken with the 40 ps
* limit (a 20 ps limit halves the saving) here, where the figures are logic and cycle counts
* (slips; recovery cycles against 60), not in lock (locked delay, ps) or power.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
* code: units on (VAR low) against half the supply at the start; the VAR lines swing rail to rail
let vth = 0.5*v(vdd)[0]
let code = (v(var0) lt vth) + (v(var1) lt vth) + (v(var2) lt vth) + (v(var3) lt vth) + (v(var4) lt vth) + (v(var5) lt vth) + (v(var6) lt vth) + (v(var7) lt vth) + (v(var8) lt vth) + (v(var9) lt vth)
let code = code + (v(var10) lt vth) + (v(var11) lt vth) + (v(var12) lt vth) + (v(var13) lt vth) + (v(var14) lt vth) + (v(var15) lt vth) + (v(var16) lt vth) + (v(var17) lt vth) + (v(var18) lt vth) + (v(var19) lt vth)
let code = code + (v(var20) lt vth) + (v(var21) lt vth) + (v(var22) lt vth) + (v(var23) lt vth) + (v(var24) lt vth) + (v(var25) lt vth) + (v(var26) lt vth) + (v(var27) lt vth) + (v(var28) lt vth) + (v(var29) lt vth)
let code = code + (v(var30) lt vth) + (v(var31) lt vth) + (v(var32) lt vth) + (v(var33) lt vth) + (v(var34) lt vth) + (v(var35) lt vth) + (v(var36) lt vth) + (v(var37) lt vth) + (v(var38) lt vth) + (v(var39) lt vth)
let ck = v(xdut.ck)
let phi0 = v(xdut.phi0)
let phi8 = v(xdut.phi8)
wrdata step.txt ck phi0 phi8 v(vdd) v(up) code
quit
.endc
.end
