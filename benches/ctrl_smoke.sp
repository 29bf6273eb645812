ctrl_smoke: the controller in d_cosim, driven by sources (no transistors)
*
* Proves that rtl/dll_ctrl.sv acts inside ngspice through benches/ctrl_cosim.inc:
* reset, start-up climb, the 12-step boost, tracking UP with its latency, load
* (with clamp and hand-over to tracking), saturation at both ends, asynchronous
* reset. Needs build/rtl/dll_ctrl_cosim.so (make rtl). Prints each code it checks
* as "name = value", the clock-to-Q of a step, and "failures = N".
*
* Clock: ckc rising edge k crosses vdd/2 at E(k) = 1.025 ns + k x 4 ns. rst_n rises
* between E2 and E3, the reset synchroniser releases after E4, and the first
* enabled edge is E8; steps then fall on E8, E12, E16, ... until a load.
* up and half change on falling ckc edges, as the phase detector's flops do.

.param vdd=1.8

vck   ckc   0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
vrst  rst_n 0 PWL(0 0 10.5n 0 10.55n {vdd} 475n {vdd} 475.05n 0 482.5n 0 482.55n {vdd})

* half: 1 over E8..E24 (climb to code 5); 0 from the falling edge after E26,
* synchronised at E27, read at E28; back to 1 at 131 ns, inside the boost.
vhalf half  0 PWL(0 {vdd} 107n {vdd} 107.05n 0 131n 0 131.05n {vdd})

* up: 0 through the boost (it must not matter); 1 from the falling edge after E78
* (m = 76: REF edge m+2), used at E80; 0 from the falling edge after E83, after the
* synchroniser's edge m+3 for m = 80, so E84 still steps up and E88 steps down;
* 1 from 416 ns (saturation at 40), 0 from 448 ns (saturation at 0).
vup   up    0 PWL(0 0 315n 0 315.05n {vdd} 335n {vdd} 335.05n 0 416n 0 416.05n {vdd}
+                 448n {vdd} 448.05n 0)

* load: one-cycle pulses around E95 (code 33), E103 (63, clamped to 40), E111 (0),
* E117 (25) and, after the second reset, E136 (20).
vload load  0 PWL(0 0 379n 0 379.05n {vdd} 383n {vdd} 383.05n 0 411n 0 411.05n {vdd}
+                 415n {vdd} 415.05n 0 443n 0 443.05n {vdd} 447n {vdd} 447.05n 0
+                 467n 0 467.05n {vdd} 471n {vdd} 471.05n 0 543n 0 543.05n {vdd}
+                 547n {vdd} 547.05n 0)
vlc0  lc0   0 PWL(0 0 370n 0 370.05n {vdd} 390n {vdd} 390.05n 0 405n 0 405.05n {vdd}
+                 420n {vdd} 420.05n 0 463n 0 463.05n {vdd} 473n {vdd} 473.05n 0)
vlc1  lc1   0 PWL(0 0 405n 0 405.05n {vdd} 420n {vdd} 420.05n 0)
vlc2  lc2   0 PWL(0 0 405n 0 405.05n {vdd} 420n {vdd} 420.05n 0 539n 0 539.05n {vdd}
+                 550n {vdd} 550.05n 0)
vlc3  lc3   0 PWL(0 0 405n 0 405.05n {vdd} 420n {vdd} 420.05n 0 463n 0 463.05n {vdd}
+                 473n {vdd} 473.05n 0)
vlc4  lc4   0 PWL(0 0 405n 0 405.05n {vdd} 420n {vdd} 420.05n 0 463n 0 463.05n {vdd}
+                 473n {vdd} 473.05n 0 539n 0 539.05n {vdd} 550n {vdd} 550.05n 0)
vlc5  lc5   0 PWL(0 0 370n 0 370.05n {vdd} 390n {vdd} 390.05n 0 405n 0 405.05n {vdd}
+                 420n {vdd} 420.05n 0)

.include ctrl_cosim.inc

* Load of each VAR line: a bank-driver input and its wire (about 25 fF).
cl0 var0 0 25f
cl1 var1 0 25f
cl2 var2 0 25f
cl3 var3 0 25f
cl4 var4 0 25f
cl5 var5 0 25f
cl6 var6 0 25f
cl7 var7 0 25f
cl8 var8 0 25f
cl9 var9 0 25f
cl10 var10 0 25f
cl11 var11 0 25f
cl12 var12 0 25f
cl13 var13 0 25f
cl14 var14 0 25f
cl15 var15 0 25f
cl16 var16 0 25f
cl17 var17 0 25f
cl18 var18 0 25f
cl19 var19 0 25f
cl20 var20 0 25f
cl21 var21 0 25f
cl22 var22 0 25f
cl23 var23 0 25f
cl24 var24 0 25f
cl25 var25 0 25f
cl26 var26 0 25f
cl27 var27 0 25f
cl28 var28 0 25f
cl29 var29 0 25f
cl30 var30 0 25f
cl31 var31 0 25f
cl32 var32 0 25f
cl33 var33 0 25f
cl34 var34 0 25f
cl35 var35 0 25f
cl36 var36 0 25f
cl37 var37 0 25f
cl38 var38 0 25f
cl39 var39 0 25f

* The code the lines carry: the number of lines low (units on).
bcode code 0 V = 40 - (v(var0) + v(var1) + v(var2) + v(var3) + v(var4) + v(var5) + v(var6)
+   + v(var7) + v(var8) + v(var9) + v(var10) + v(var11) + v(var12) + v(var13) + v(var14)
+   + v(var15) + v(var16) + v(var17) + v(var18) + v(var19) + v(var20) + v(var21) + v(var22)
+   + v(var23) + v(var24) + v(var25) + v(var26) + v(var27) + v(var28) + v(var29) + v(var30)
+   + v(var31) + v(var32) + v(var33) + v(var34) + v(var35) + v(var36) + v(var37) + v(var38)
+   + v(var39)) / {vdd}
* The thermometer rule: var[k] = (k >= code). bad counts lines off the rule.
bbad bad 0 V = (v(var0) > v(var1) + 0.5*{vdd}) + (v(var1) > v(var2) + 0.5*{vdd})
+   + (v(var2) > v(var3) + 0.5*{vdd}) + (v(var3) > v(var4) + 0.5*{vdd})
+   + (v(var4) > v(var5) + 0.5*{vdd}) + (v(var5) > v(var6) + 0.5*{vdd})
+   + (v(var6) > v(var7) + 0.5*{vdd}) + (v(var7) > v(var8) + 0.5*{vdd})
+   + (v(var8) > v(var9) + 0.5*{vdd}) + (v(var9) > v(var10) + 0.5*{vdd})
+   + (v(var10) > v(var11) + 0.5*{vdd}) + (v(var11) > v(var12) + 0.5*{vdd})
+   + (v(var12) > v(var13) + 0.5*{vdd}) + (v(var13) > v(var14) + 0.5*{vdd})
+   + (v(var14) > v(var15) + 0.5*{vdd}) + (v(var15) > v(var16) + 0.5*{vdd})
+   + (v(var16) > v(var17) + 0.5*{vdd}) + (v(var17) > v(var18) + 0.5*{vdd})
+   + (v(var18) > v(var19) + 0.5*{vdd}) + (v(var19) > v(var20) + 0.5*{vdd})
+   + (v(var20) > v(var21) + 0.5*{vdd}) + (v(var21) > v(var22) + 0.5*{vdd})
+   + (v(var22) > v(var23) + 0.5*{vdd}) + (v(var23) > v(var24) + 0.5*{vdd})
+   + (v(var24) > v(var25) + 0.5*{vdd}) + (v(var25) > v(var26) + 0.5*{vdd})
+   + (v(var26) > v(var27) + 0.5*{vdd}) + (v(var27) > v(var28) + 0.5*{vdd})
+   + (v(var28) > v(var29) + 0.5*{vdd}) + (v(var29) > v(var30) + 0.5*{vdd})
+   + (v(var30) > v(var31) + 0.5*{vdd}) + (v(var31) > v(var32) + 0.5*{vdd})
+   + (v(var32) > v(var33) + 0.5*{vdd}) + (v(var33) > v(var34) + 0.5*{vdd})
+   + (v(var34) > v(var35) + 0.5*{vdd}) + (v(var35) > v(var36) + 0.5*{vdd})
+   + (v(var36) > v(var37) + 0.5*{vdd}) + (v(var37) > v(var38) + 0.5*{vdd})
+   + (v(var38) > v(var39) + 0.5*{vdd})
* The supply and tcq_ctrl values, for the control block (.param is not expanded there).
bvref vref 0 V = {vdd}
bvtcq vtcq 0 V = {tcq_ctrl}

.control
set num_threads=1
save ckc var0 code bad vref vtcq
tran 10p 580n
let fails = 0
let vh = vref[0] / 2

* Codes at mid-cycle times, where every line has settled. Expected values follow
* the header's edge plan.
let tchk = vector(19)
let echk = vector(19)
let tchk[0] = 0.95n
let echk[0] = 0
let tchk[1] = 8n
let echk[1] = 0
let tchk[2] = 111n
let echk[2] = 5
let tchk[3] = 115n
let echk[3] = 6
let tchk[4] = 303n
let echk[4] = 17
let tchk[5] = 319n
let echk[5] = 16
let tchk[6] = 335n
let echk[6] = 17
let tchk[7] = 351n
let echk[7] = 18
let tchk[8] = 367n
let echk[8] = 17
let tchk[9] = 384n
let echk[9] = 33
let tchk[10] = 395n
let echk[10] = 33
let tchk[11] = 409n
let echk[11] = 32
let tchk[12] = 420n
let echk[12] = 40
let tchk[13] = 440n
let echk[13] = 40
let tchk[14] = 466n
let echk[14] = 0
let tchk[15] = 474n
let echk[15] = 25
let tchk[16] = 476.5n
let echk[16] = 0
let tchk[17] = 540n
let echk[17] = 3
let tchk[18] = 575n
let echk[18] = 19
let i = 0
let npts = length(time)
* code_start      before the first clock edge: the reset code from power-up
* code_rst        during reset
* code_climb      after 5 climb steps (E8..E24), HALF still 1
* code_boost1     the edge that reads HALF = 0 takes boost step 1
* code_boost_end  after the 12th boost step (E72): 5 + 12
* code_trk_down   E76, UP = 0
* code_trk_up     E80, UP set after REF edge m+2 = 78
* code_trk_late   E84, UP cleared after edge m+3 = 83: not yet used
* code_trk_next   E88, the cleared UP used
* code_load       load 33 at E95
* code_load_hold  E96 (old step phase): no step, the counter restarted
* code_load_step  E99 = load + 4: tracking, UP = 0, down
* code_clamp      load 63 at E103: clamped to 40
* code_sat_hi     E107, UP = 1: stays at 40
* code_sat_lo     load 0 at E111, E115 with UP = 0: stays at 0
* code_preset     load 25 at E117
* code_rst_async  1.5 ns after rst_n falls between edges
* code_climb2     second start-up: climb E126, E130, E134 with HALF = 1
* code_load_trk   load 20 at E136 ends the climb: E140 steps down (UP = 0)
foreach name code_start code_rst code_climb code_boost1 code_boost_end code_trk_down code_trk_up code_trk_late code_trk_next code_load code_load_hold code_load_step code_clamp code_sat_hi code_sat_lo code_preset code_rst_async code_climb2 code_load_trk
  let tt = tchk[i]
  let ix = floor(mean(time lt tt) * npts + 0.5)
  let got = code[ix]
  let gb = bad[ix]
  let gr = floor(got + 0.5)
  echo "$name = $&gr"
  if abs(got - echk[i]) > 0.25
    let fails = fails + 1
    let ex = echk[i]
    echo "check $name failed: expected $&ex"
  end
  if gb > 0.5
    let fails = fails + 1
    echo "check $name failed: lines off the thermometer rule"
  end
  let i = i + 1
end

* Clock-to-Q seen on the lines: ckc edge E8 (the ninth rising edge) to the first
* fall of VAR 0 (code 0 to 1), at vdd/2. Expected: tcq_ctrl plus half the 60 ps
* ramp, plus a few ps of 200 ohm x 25 fF.
let t_ck = -1
let t_v0 = -1
meas tran t_ck when v(ckc)=$&vh rise=9
meas tran t_v0 when v(var0)=$&vh fall=1
if t_ck < 0 | t_v0 < 0
  let fails = fails + 1
  echo "check step_delay failed: a measure failed"
end
let step_delay_ps = floor((t_v0 - t_ck) * 1e12 + 0.5)
let tcq_ps = floor(vtcq[0] * 1e12 + 0.5)
echo "tcq_ps = $&tcq_ps"
echo "step_delay_ps = $&step_delay_ps"
if abs(step_delay_ps - tcq_ps - 30) > 20
  let fails = fails + 1
  echo "check step_delay failed: expected tcq_ps + 30 ps"
end
echo "failures = $&fails"
.endc

.end
