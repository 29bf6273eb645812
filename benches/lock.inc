* bittap lock bench body, included by lock.sp and the clock-duty variants (lock_d45.sp, lock_d55.sp).
* Start-up climb, lock, then 16 IN pulses (2.25 T high, 1.75 T low) at known phases (k + 1/2) T/16 after the
* clock edge, from 680 ns (170 cycles: after lock at every corner; ff_cold, the slowest to lock, was locked after about 140). Writes lock.txt (time, ck, phi0, phi8,
* rst_n, in_src, q0..q7, code); bittap.measure makes lock_cycles, delay_periods, delay_error_ps,
* codes_after_lock and conv_error_lsb. D is PHI0 edge k to PHI8 edge k, edges counted from the start.
* Sources: CLK and IN through 200 ohm and 10 fF with 100 ps edges; Q loaded by 5 fF each.
.include blocks.inc
.include ctrl_cosim.inc
.param tp0=680n duty=0.5

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 1n 100p 100p {duty*4n-100p} 4n)
rclk clks clk 200
cclk clk 0 10f
vin in_src 0 pulse(0 {vdd} {tp0+1n+0.125n} 100p 100p 8.9n 16.25n)
rin in_src in 200
cin in 0 10f
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
vload load 0 0
vlc0 lc0 0 0
vlc1 lc1 0 0
vlc2 lc2 0 0
vlc3 lc3 0 0
vlc4 lc4 0 0
vlc5 lc5 0 0
* The phase detector's hold latch gets a defined start (it has no reset; see spice/bbpd.sp)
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

.tran 40p 940n
.save v(vdd) v(xdut.ck) v(xdut.phi0) v(xdut.phi8) v(rst_n) v(in_src) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(var0) v(var1) v(var2) v(var3) v(var4) v(var5) v(var6) v(var7) v(var8) v(var9) v(var10) v(var11) v(var12) v(var13) v(var14) v(var15) v(var16) v(var17) v(var18) v(var19) v(var20) v(var21) v(var22) v(var23) v(var24) v(var25) v(var26) v(var27) v(var28) v(var29) v(var30) v(var31) v(var32) v(var33) v(var34) v(var35) v(var36) v(var37) v(var38) v(var39)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vth = 0.5*v(vdd)[0]
let code = (v(var0) lt vth) + (v(var1) lt vth) + (v(var2) lt vth) + (v(var3) lt vth) + (v(var4) lt vth) + (v(var5) lt vth) + (v(var6) lt vth) + (v(var7) lt vth) + (v(var8) lt vth) + (v(var9) lt vth)
let code = code + (v(var10) lt vth) + (v(var11) lt vth) + (v(var12) lt vth) + (v(var13) lt vth) + (v(var14) lt vth) + (v(var15) lt vth) + (v(var16) lt vth) + (v(var17) lt vth) + (v(var18) lt vth) + (v(var19) lt vth)
let code = code + (v(var20) lt vth) + (v(var21) lt vth) + (v(var22) lt vth) + (v(var23) lt vth) + (v(var24) lt vth) + (v(var25) lt vth) + (v(var26) lt vth) + (v(var27) lt vth) + (v(var28) lt vth) + (v(var29) lt vth)
let code = code + (v(var30) lt vth) + (v(var31) lt vth) + (v(var32) lt vth) + (v(var33) lt vth) + (v(var34) lt vth) + (v(var35) lt vth) + (v(var36) lt vth) + (v(var37) lt vth) + (v(var38) lt vth) + (v(var39) lt vth)
let ck = v(xdut.ck)
let phi0 = v(xdut.phi0)
let phi8 = v(xdut.phi8)
wrdata lock.txt ck phi0 phi8 v(rst_n) v(in_src) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) code
quit
.endc
