bittap line bench: clock buffer and delay line at every code (DR-1), two clock cycles a code
* The line is stepped through codes 0..40, two clock cycles a code. D(code) is PHI0 rising edge r to PHI8 rising
* edge r, edges counted from the start (so D > T reads as such), with r = 5 + 2 code: the PHI0 edge of the
* code's first clock cycle. Code c's VAR line falls (unit c-1 on) at tsw before that cycle's CLK edge:
*   - the VAR lines must have settled before the edge leaves PHI0 (the bank drivers take about 0.3 ns at ss);
*   - PHI8 must cross before the next code's VAR edge, 8 ns after this one, and D reaches about 7 ns at the
*     slow corners' code 40.
*   At 1.62 V (ss) PHI0 crosses 0.6 to 1.0 ns after the CLK edge (clock buffer and lead-in stage), so tsw = 0
*   leaves PHI0 0.6 ns after the VAR edge and PHI8 at most about 7.9 ns after it. At 1.8 and 1.98 V the lead-in
*   is faster and D shorter, so the VAR edge moves 1 ns earlier: PHI0 at least 1.3 ns after it.
* Each tap carries its real load: the next stage (inside the line), one sampler clock pin, and on PHI0 and PHI8 a
* phase-detector input; the taps' wires outside the line are estimated capacitors, as in spice/bittap.sp (DR-12).
* The sampler's and the detector's input is the same pair of inverters, and only that pair hangs on a tap. Each
* load here is that pair as drawn in spice/sampler.sp and spice/bbpd.sp (tests/test_line_bench.py holds them
* equal), with the gates it drives as a capacitor, and the retime clock pins are capacitors on CK and CKN. The
* flops behind the pairs set no tap's load, took about 40 % of the run's CPU and moved no D by more than 0.3 ps
* (run CIT-3).
* The line's bank drivers are fed through 200 ohm with 100 ps edges.
* Writes line.txt (code, d_ns); bittap.measure turns it into max_step_ps, lock_step_ps, d0_ns, d40_ns.
.include ../spice/clkbuf.sp
.include ../spice/dline.sp

* ---- a tap's load: the input pair of the sampler and of the phase detector ----
.subckt tap_load TAP VDD VSS cgate=5f
* first inverter: the tap's only device
xm1   ck1  TAP  VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm2   ck1  TAP  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter: the first one's load, which sets its Miller charge
xm3   c    ck1  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4   c    ck1  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the gates it drives: the TSPC flop's clock, about 5 fF; the detector's arbiter and closer, about 7 fF
cg    c    VSS  {cgate}
.ends tap_load

.param tw=8n t0w={17n + (vdd < 1.7 ? 0 : -1n)}

vdd vdd 0 {vdd}
* CLK: 250 MHz, 100 ps edges, through 200 ohm and 10 fF
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clks clk 200
cclk clk 0 10f
xcb clk phil ckl ck ckn ckc vdd 0 clkbuf
cckc ckc 0 20f
xdl ckl phil phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 phi8 var0 var1 var2 var3 var4 var5 var6 var7 var8 var9 var10 var11 var12 var13 var14 var15 var16 var17 var18 var19 var20 var21 var22 var23 var24 var25 var26 var27 var28 var29 var30 var31 var32 var33 var34 var35 var36 var37 var38 var39 vdd 0 dline
* Loads: a sampler's pair on every tap (PHI8's is the dummy's), the phase detector's on PHI8 and PHI0
xs0 phi0 vdd 0 tap_load cgate=5f
xs1 phi1 vdd 0 tap_load cgate=5f
xs2 phi2 vdd 0 tap_load cgate=5f
xs3 phi3 vdd 0 tap_load cgate=5f
xs4 phi4 vdd 0 tap_load cgate=5f
xs5 phi5 vdd 0 tap_load cgate=5f
xs6 phi6 vdd 0 tap_load cgate=5f
xs7 phi7 vdd 0 tap_load cgate=5f
xs8 phi8 vdd 0 tap_load cgate=5f
xpf phi8 vdd 0 tap_load cgate=7f
xpr phi0 vdd 0 tap_load cgate=7f
* the retime clock pins: nine samplers' on CK, the detector's on CKN, about 2.2 fF each
cck ck 0 20f
cckn ckn 0 2f
* The taps' wires outside the line, as in spice/bittap.sp (DR-12): about 40 um each, equal on every tap
cwt0 phi0 0 6f
cwt1 phi1 0 6f
cwt2 phi2 0 6f
cwt3 phi3 0 6f
cwt4 phi4 0 6f
cwt5 phi5 0 6f
cwt6 phi6 0 6f
cwt7 phi7 0 6f
cwt8 phi8 0 6f
cwphil phil 0 3f
vv0 vs0 0 pwl(0 {vdd} {t0w+tw*1-50p} {vdd} {t0w+tw*1+50p} 0)
rv0 vs0 var0 200
vv1 vs1 0 pwl(0 {vdd} {t0w+tw*2-50p} {vdd} {t0w+tw*2+50p} 0)
rv1 vs1 var1 200
vv2 vs2 0 pwl(0 {vdd} {t0w+tw*3-50p} {vdd} {t0w+tw*3+50p} 0)
rv2 vs2 var2 200
vv3 vs3 0 pwl(0 {vdd} {t0w+tw*4-50p} {vdd} {t0w+tw*4+50p} 0)
rv3 vs3 var3 200
vv4 vs4 0 pwl(0 {vdd} {t0w+tw*5-50p} {vdd} {t0w+tw*5+50p} 0)
rv4 vs4 var4 200
vv5 vs5 0 pwl(0 {vdd} {t0w+tw*6-50p} {vdd} {t0w+tw*6+50p} 0)
rv5 vs5 var5 200
vv6 vs6 0 pwl(0 {vdd} {t0w+tw*7-50p} {vdd} {t0w+tw*7+50p} 0)
rv6 vs6 var6 200
vv7 vs7 0 pwl(0 {vdd} {t0w+tw*8-50p} {vdd} {t0w+tw*8+50p} 0)
rv7 vs7 var7 200
vv8 vs8 0 pwl(0 {vdd} {t0w+tw*9-50p} {vdd} {t0w+tw*9+50p} 0)
rv8 vs8 var8 200
vv9 vs9 0 pwl(0 {vdd} {t0w+tw*10-50p} {vdd} {t0w+tw*10+50p} 0)
rv9 vs9 var9 200
vv10 vs10 0 pwl(0 {vdd} {t0w+tw*11-50p} {vdd} {t0w+tw*11+50p} 0)
rv10 vs10 var10 200
vv11 vs11 0 pwl(0 {vdd} {t0w+tw*12-50p} {vdd} {t0w+tw*12+50p} 0)
rv11 vs11 var11 200
vv12 vs12 0 pwl(0 {vdd} {t0w+tw*13-50p} {vdd} {t0w+tw*13+50p} 0)
rv12 vs12 var12 200
vv13 vs13 0 pwl(0 {vdd} {t0w+tw*14-50p} {vdd} {t0w+tw*14+50p} 0)
rv13 vs13 var13 200
vv14 vs14 0 pwl(0 {vdd} {t0w+tw*15-50p} {vdd} {t0w+tw*15+50p} 0)
rv14 vs14 var14 200
vv15 vs15 0 pwl(0 {vdd} {t0w+tw*16-50p} {vdd} {t0w+tw*16+50p} 0)
rv15 vs15 var15 200
vv16 vs16 0 pwl(0 {vdd} {t0w+tw*17-50p} {vdd} {t0w+tw*17+50p} 0)
rv16 vs16 var16 200
vv17 vs17 0 pwl(0 {vdd} {t0w+tw*18-50p} {vdd} {t0w+tw*18+50p} 0)
rv17 vs17 var17 200
vv18 vs18 0 pwl(0 {vdd} {t0w+tw*19-50p} {vdd} {t0w+tw*19+50p} 0)
rv18 vs18 var18 200
vv19 vs19 0 pwl(0 {vdd} {t0w+tw*20-50p} {vdd} {t0w+tw*20+50p} 0)
rv19 vs19 var19 200
vv20 vs20 0 pwl(0 {vdd} {t0w+tw*21-50p} {vdd} {t0w+tw*21+50p} 0)
rv20 vs20 var20 200
vv21 vs21 0 pwl(0 {vdd} {t0w+tw*22-50p} {vdd} {t0w+tw*22+50p} 0)
rv21 vs21 var21 200
vv22 vs22 0 pwl(0 {vdd} {t0w+tw*23-50p} {vdd} {t0w+tw*23+50p} 0)
rv22 vs22 var22 200
vv23 vs23 0 pwl(0 {vdd} {t0w+tw*24-50p} {vdd} {t0w+tw*24+50p} 0)
rv23 vs23 var23 200
vv24 vs24 0 pwl(0 {vdd} {t0w+tw*25-50p} {vdd} {t0w+tw*25+50p} 0)
rv24 vs24 var24 200
vv25 vs25 0 pwl(0 {vdd} {t0w+tw*26-50p} {vdd} {t0w+tw*26+50p} 0)
rv25 vs25 var25 200
vv26 vs26 0 pwl(0 {vdd} {t0w+tw*27-50p} {vdd} {t0w+tw*27+50p} 0)
rv26 vs26 var26 200
vv27 vs27 0 pwl(0 {vdd} {t0w+tw*28-50p} {vdd} {t0w+tw*28+50p} 0)
rv27 vs27 var27 200
vv28 vs28 0 pwl(0 {vdd} {t0w+tw*29-50p} {vdd} {t0w+tw*29+50p} 0)
rv28 vs28 var28 200
vv29 vs29 0 pwl(0 {vdd} {t0w+tw*30-50p} {vdd} {t0w+tw*30+50p} 0)
rv29 vs29 var29 200
vv30 vs30 0 pwl(0 {vdd} {t0w+tw*31-50p} {vdd} {t0w+tw*31+50p} 0)
rv30 vs30 var30 200
vv31 vs31 0 pwl(0 {vdd} {t0w+tw*32-50p} {vdd} {t0w+tw*32+50p} 0)
rv31 vs31 var31 200
vv32 vs32 0 pwl(0 {vdd} {t0w+tw*33-50p} {vdd} {t0w+tw*33+50p} 0)
rv32 vs32 var32 200
vv33 vs33 0 pwl(0 {vdd} {t0w+tw*34-50p} {vdd} {t0w+tw*34+50p} 0)
rv33 vs33 var33 200
vv34 vs34 0 pwl(0 {vdd} {t0w+tw*35-50p} {vdd} {t0w+tw*35+50p} 0)
rv34 vs34 var34 200
vv35 vs35 0 pwl(0 {vdd} {t0w+tw*36-50p} {vdd} {t0w+tw*36+50p} 0)
rv35 vs35 var35 200
vv36 vs36 0 pwl(0 {vdd} {t0w+tw*37-50p} {vdd} {t0w+tw*37+50p} 0)
rv36 vs36 var36 200
vv37 vs37 0 pwl(0 {vdd} {t0w+tw*38-50p} {vdd} {t0w+tw*38+50p} 0)
rv37 vs37 var37 200
vv38 vs38 0 pwl(0 {vdd} {t0w+tw*39-50p} {vdd} {t0w+tw*39+50p} 0)
rv38 vs38 var38 200
vv39 vs39 0 pwl(0 {vdd} {t0w+tw*40-50p} {vdd} {t0w+tw*40+50p} 0)
rv39 vs39 var39 200

* Only what the control block reads is kept: saving every node held 2.0 GB a run against 1.26 GB, for the same
* figures to the last digit (run LINE-1, docs/notes/ci-time.md). The 20 ps step limit stays: 10 ps moves no figure
* by more than 3.2 ps, 40 ps saves 2 % of the time, and 100 ps moves D(0) by 45 to 51 ps and the step next to lock
* by 5 to 6 ps.
.save v(vdd) v(phi0) v(phi8)
.tran 20p 348n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vth = 0.5*v(vdd)[0]
let ncode = 41
let dline = vector(ncode)
let cnum = vector(ncode)
let c = 0
* the plot that holds the transient, for the new plot below
set tranplot = $curplot
while c < ncode
  let r = 5 + 2*c
  let tphi0 = -1
  let tphi8 = -1
  meas tran tphi0 when v(phi0)=vth rise=$&r
  meas tran tphi8 when v(phi8)=vth rise=$&r
  * a failed measurement keeps the old value: both are reset first, and a missing edge gives D = -1 ns, which
  * bittap.measure refuses (a delay that is not positive)
  if (tphi0 lt 0) or (tphi8 lt 0)
    let dline[c] = -1
  else
    let dline[c] = (tphi8 - tphi0)*1e9
  end
  let c = c + 1
end
setplot new
let code = vector(41)
let d_ns = {$tranplot}.dline
setscale code
wrdata line.txt d_ns
quit
.endc
.end
