ctrl_power: the controller's supply power by activity and by cell class
* ---- ctrl_power.sp: controller supply by activity and cell class ----

* The split netlist comes first: ngspice keeps a subcircuit's first definition, so ctrl_cells.inc's instance of
* dll_ctrl takes the class supplies (vclock, vflop, vlogic inside it) and follows that file's port list.
.include ../build/ctrl/dll_ctrl_split.sp
.include ctrl_cells.inc

* ---- clock ----
* Rising edge k crosses vdd/2 at E(k) = 1.05 ns + k x 4 ns, falling edge k at F(k) = E(k) + 2 ns
vck   cksrc 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
rck   cksrc ckc 200
cck   ckc   0 10f
cwckc ckc   0 {ckc_load} $ CKC's wire outside the block

* ---- reset and load ----
* load and load_code change 0.25 ns after E(k), as from the host's clk flops. load covers E18 (preset 23) and E47
* (preset 40), and each load restarts the step counter.
vrst  rst_n 0 PWL(0 0 10.5n 0 10.6n {vdd})
vload load  0 PWL(0 0 69.3n 0 69.4n {vdd} 73.3n {vdd} 73.4n 0 185.3n 0 185.4n {vdd} 189.3n {vdd} 189.4n 0)
vlc0  lc0   0 PWL(0 {vdd} 185.3n {vdd} 185.4n 0)
vlc1  lc1   0 PWL(0 {vdd} 185.3n {vdd} 185.4n 0)
vlc2  lc2   0 PWL(0 {vdd} 185.3n {vdd} 185.4n 0)
vlc3  lc3   0 PWL(0 0 185.3n 0 185.4n {vdd})
vlc4  lc4   0 PWL(0 {vdd} 185.3n {vdd} 185.4n 0)
vlc5  lc5   0 PWL(0 0 185.3n 0 185.4n {vdd})

* ---- phase detector outputs ----
* UP and HALF change 0.15 ns after F(k), as from the detector's falling-edge flops. UP turns at F24, F28, F32 and
* F36, so the steps after the load (E22, E26, ...) go 24, 23, 24, 23, then up from E38. HALF is 1 through the
* climb, then the inverse of UP, as the detector reads it at D = T with equal duty on PHI0 and PHI8.
vupsrc   upsrc   0 PWL(0 {vdd} 99.2n {vdd} 99.3n 0 115.2n 0 115.3n {vdd} 131.2n {vdd} 131.3n 0 147.2n 0 147.3n {vdd})
rup      upsrc   up 200
cup      up      0 10f
vhalfsrc halfsrc 0 PWL(0 {vdd} 83.2n {vdd} 83.3n 0 99.2n 0 99.3n {vdd} 115.2n {vdd} 115.3n 0 131.2n 0 131.3n {vdd}
+                      147.2n {vdd} 147.3n 0)
rhalf    halfsrc half 200
chalf    half    0 10f

* Lines low (units on), and lines off the thermometer rule var[k] = (k >= code)
bcode code 0 V = (v(var0) < 0.5*{vdd}) + (v(var1) < 0.5*{vdd}) + (v(var2) < 0.5*{vdd}) + (v(var3) < 0.5*{vdd})
+   + (v(var4) < 0.5*{vdd}) + (v(var5) < 0.5*{vdd}) + (v(var6) < 0.5*{vdd}) + (v(var7) < 0.5*{vdd})
+   + (v(var8) < 0.5*{vdd}) + (v(var9) < 0.5*{vdd}) + (v(var10) < 0.5*{vdd}) + (v(var11) < 0.5*{vdd})
+   + (v(var12) < 0.5*{vdd}) + (v(var13) < 0.5*{vdd}) + (v(var14) < 0.5*{vdd}) + (v(var15) < 0.5*{vdd})
+   + (v(var16) < 0.5*{vdd}) + (v(var17) < 0.5*{vdd}) + (v(var18) < 0.5*{vdd}) + (v(var19) < 0.5*{vdd})
+   + (v(var20) < 0.5*{vdd}) + (v(var21) < 0.5*{vdd}) + (v(var22) < 0.5*{vdd}) + (v(var23) < 0.5*{vdd})
+   + (v(var24) < 0.5*{vdd}) + (v(var25) < 0.5*{vdd}) + (v(var26) < 0.5*{vdd}) + (v(var27) < 0.5*{vdd})
+   + (v(var28) < 0.5*{vdd}) + (v(var29) < 0.5*{vdd}) + (v(var30) < 0.5*{vdd}) + (v(var31) < 0.5*{vdd})
+   + (v(var32) < 0.5*{vdd}) + (v(var33) < 0.5*{vdd}) + (v(var34) < 0.5*{vdd}) + (v(var35) < 0.5*{vdd})
+   + (v(var36) < 0.5*{vdd}) + (v(var37) < 0.5*{vdd}) + (v(var38) < 0.5*{vdd}) + (v(var39) < 0.5*{vdd})
bbad bad 0 V = (v(var0) > 0.5*{vdd})*(v(var1) < 0.5*{vdd}) + (v(var1) > 0.5*{vdd})*(v(var2) < 0.5*{vdd})
+   + (v(var2) > 0.5*{vdd})*(v(var3) < 0.5*{vdd}) + (v(var3) > 0.5*{vdd})*(v(var4) < 0.5*{vdd})
+   + (v(var4) > 0.5*{vdd})*(v(var5) < 0.5*{vdd}) + (v(var5) > 0.5*{vdd})*(v(var6) < 0.5*{vdd})
+   + (v(var6) > 0.5*{vdd})*(v(var7) < 0.5*{vdd}) + (v(var7) > 0.5*{vdd})*(v(var8) < 0.5*{vdd})
+   + (v(var8) > 0.5*{vdd})*(v(var9) < 0.5*{vdd}) + (v(var9) > 0.5*{vdd})*(v(var10) < 0.5*{vdd})
+   + (v(var10) > 0.5*{vdd})*(v(var11) < 0.5*{vdd}) + (v(var11) > 0.5*{vdd})*(v(var12) < 0.5*{vdd})
+   + (v(var12) > 0.5*{vdd})*(v(var13) < 0.5*{vdd}) + (v(var13) > 0.5*{vdd})*(v(var14) < 0.5*{vdd})
+   + (v(var14) > 0.5*{vdd})*(v(var15) < 0.5*{vdd}) + (v(var15) > 0.5*{vdd})*(v(var16) < 0.5*{vdd})
+   + (v(var16) > 0.5*{vdd})*(v(var17) < 0.5*{vdd}) + (v(var17) > 0.5*{vdd})*(v(var18) < 0.5*{vdd})
+   + (v(var18) > 0.5*{vdd})*(v(var19) < 0.5*{vdd}) + (v(var19) > 0.5*{vdd})*(v(var20) < 0.5*{vdd})
+   + (v(var20) > 0.5*{vdd})*(v(var21) < 0.5*{vdd}) + (v(var21) > 0.5*{vdd})*(v(var22) < 0.5*{vdd})
+   + (v(var22) > 0.5*{vdd})*(v(var23) < 0.5*{vdd}) + (v(var23) > 0.5*{vdd})*(v(var24) < 0.5*{vdd})
+   + (v(var24) > 0.5*{vdd})*(v(var25) < 0.5*{vdd}) + (v(var25) > 0.5*{vdd})*(v(var26) < 0.5*{vdd})
+   + (v(var26) > 0.5*{vdd})*(v(var27) < 0.5*{vdd}) + (v(var27) > 0.5*{vdd})*(v(var28) < 0.5*{vdd})
+   + (v(var28) > 0.5*{vdd})*(v(var29) < 0.5*{vdd}) + (v(var29) > 0.5*{vdd})*(v(var30) < 0.5*{vdd})
+   + (v(var30) > 0.5*{vdd})*(v(var31) < 0.5*{vdd}) + (v(var31) > 0.5*{vdd})*(v(var32) < 0.5*{vdd})
+   + (v(var32) > 0.5*{vdd})*(v(var33) < 0.5*{vdd}) + (v(var33) > 0.5*{vdd})*(v(var34) < 0.5*{vdd})
+   + (v(var34) > 0.5*{vdd})*(v(var35) < 0.5*{vdd}) + (v(var35) > 0.5*{vdd})*(v(var36) < 0.5*{vdd})
+   + (v(var36) > 0.5*{vdd})*(v(var37) < 0.5*{vdd}) + (v(var37) > 0.5*{vdd})*(v(var38) < 0.5*{vdd})
+   + (v(var38) > 0.5*{vdd})*(v(var39) < 0.5*{vdd})
* Lines neither within 10 % of a rail: a weak or stuck output
bmid mid 0 V = (v(var0) > 0.1*{vdd})*(v(var0) < 0.9*{vdd}) + (v(var1) > 0.1*{vdd})*(v(var1) < 0.9*{vdd})
+   + (v(var2) > 0.1*{vdd})*(v(var2) < 0.9*{vdd}) + (v(var3) > 0.1*{vdd})*(v(var3) < 0.9*{vdd})
+   + (v(var4) > 0.1*{vdd})*(v(var4) < 0.9*{vdd}) + (v(var5) > 0.1*{vdd})*(v(var5) < 0.9*{vdd})
+   + (v(var6) > 0.1*{vdd})*(v(var6) < 0.9*{vdd}) + (v(var7) > 0.1*{vdd})*(v(var7) < 0.9*{vdd})
+   + (v(var8) > 0.1*{vdd})*(v(var8) < 0.9*{vdd}) + (v(var9) > 0.1*{vdd})*(v(var9) < 0.9*{vdd})
+   + (v(var10) > 0.1*{vdd})*(v(var10) < 0.9*{vdd}) + (v(var11) > 0.1*{vdd})*(v(var11) < 0.9*{vdd})
+   + (v(var12) > 0.1*{vdd})*(v(var12) < 0.9*{vdd}) + (v(var13) > 0.1*{vdd})*(v(var13) < 0.9*{vdd})
+   + (v(var14) > 0.1*{vdd})*(v(var14) < 0.9*{vdd}) + (v(var15) > 0.1*{vdd})*(v(var15) < 0.9*{vdd})
+   + (v(var16) > 0.1*{vdd})*(v(var16) < 0.9*{vdd}) + (v(var17) > 0.1*{vdd})*(v(var17) < 0.9*{vdd})
+   + (v(var18) > 0.1*{vdd})*(v(var18) < 0.9*{vdd}) + (v(var19) > 0.1*{vdd})*(v(var19) < 0.9*{vdd})
+   + (v(var20) > 0.1*{vdd})*(v(var20) < 0.9*{vdd}) + (v(var21) > 0.1*{vdd})*(v(var21) < 0.9*{vdd})
+   + (v(var22) > 0.1*{vdd})*(v(var22) < 0.9*{vdd}) + (v(var23) > 0.1*{vdd})*(v(var23) < 0.9*{vdd})
+   + (v(var24) > 0.1*{vdd})*(v(var24) < 0.9*{vdd}) + (v(var25) > 0.1*{vdd})*(v(var25) < 0.9*{vdd})
+   + (v(var26) > 0.1*{vdd})*(v(var26) < 0.9*{vdd}) + (v(var27) > 0.1*{vdd})*(v(var27) < 0.9*{vdd})
+   + (v(var28) > 0.1*{vdd})*(v(var28) < 0.9*{vdd}) + (v(var29) > 0.1*{vdd})*(v(var29) < 0.9*{vdd})
+   + (v(var30) > 0.1*{vdd})*(v(var30) < 0.9*{vdd}) + (v(var31) > 0.1*{vdd})*(v(var31) < 0.9*{vdd})
+   + (v(var32) > 0.1*{vdd})*(v(var32) < 0.9*{vdd}) + (v(var33) > 0.1*{vdd})*(v(var33) < 0.9*{vdd})
+   + (v(var34) > 0.1*{vdd})*(v(var34) < 0.9*{vdd}) + (v(var35) > 0.1*{vdd})*(v(var35) < 0.9*{vdd})
+   + (v(var36) > 0.1*{vdd})*(v(var36) < 0.9*{vdd}) + (v(var37) > 0.1*{vdd})*(v(var37) < 0.9*{vdd})
+   + (v(var38) > 0.1*{vdd})*(v(var38) < 0.9*{vdd}) + (v(var39) > 0.1*{vdd})*(v(var39) < 0.9*{vdd})
bvref vref 0 V = {vdd}

* uic: the operating point of a routed netlist with reset asserted fails on some builds, which aborts the run.
* Reset, and six cycles after its release, set every flop, latch and clock gate before the first window.
.tran 20p 226n uic
.control
set num_threads=1
save code bad mid vref i(vctrl) i(v.xctrl.vclock) i(v.xctrl.vflop) i(v.xctrl.vlogic)
run
let fails = 0

* ---- run length ----
* An aborted run leaves no vectors, and a test on a missing one reads false: the values below keep failing ones.
let npts = 0
let tend = 0
let npts = length(time)
let tend = time[npts - 1]
if tend < 225.9n
  echo "FAIL the run ended at $&tend s"
  let fails = fails + 1
end

* ---- codes ----
* Read 3 ns after the edge that sets them
let tchk = vector(12)
let echk = vector(12)
let tchk[0] = 52.05n
let echk[0] = 2
let tchk[1] = 68.05n
let echk[1] = 3
let tchk[2] = 76.05n
let echk[2] = 23
let tchk[3] = 92.05n
let echk[3] = 24
let tchk[4] = 108.05n
let echk[4] = 23
let tchk[5] = 124.05n
let echk[5] = 24
let tchk[6] = 140.05n
let echk[6] = 23
let tchk[7] = 156.05n
let echk[7] = 24
let tchk[8] = 172.05n
let echk[8] = 25
let tchk[9] = 188.05n
let echk[9] = 26
let tchk[10] = 192.05n
let echk[10] = 40
let tchk[11] = 224.05n
let echk[11] = 40
let i = 0
foreach name code_climb2 code_climb3 code_load23 code_track1 code_track2 code_track3 code_track4 code_steady1 code_steady2 code_steady3 code_load40 code_saturated
  let tt = tchk[i]
  let got = -1
  let gb = 1
  let gm = 1
  let ix = floor(mean(time lt tt) * npts + 0.5)
  let got = code[ix]
  let gb = bad[ix]
  let gm = mid[ix]
  if abs(got - echk[i]) > 0.1
    echo "FAIL $name: code $&got, expected $&echk[i]"
    let fails = fails + 1
  end
  if gb > 0.5 or gm > 0.5
    echo "FAIL $name: $&gb lines off the thermometer rule, $&gm lines between the rails"
    let fails = fails + 1
  end
  let i = i + 1
end

* ---- power ----
* Eight cycles each, from 0.5 ns before a rising edge, so every window holds eight edges of each kind: the climb
* (steps E12, E16), the limit cycle (E26 down, E30 up, UP turning at F28 and F32), UP steady (E38, E42 up) and
* code 40 with UP steady (E51, E55 enabled, nothing to shift).
let tstart = vector(4)
let tstart[0] = 36.55n
let tstart[1] = 104.55n
let tstart[2] = 152.55n
let tstart[3] = 192.55n
let vsupply = 0
let vsupply = vref[0]
let k = 0
foreach activity climb track steady saturated
  let t0 = tstart[k]
  let t1 = t0 + 32n
  if t1 > tend
    echo "FAIL {$activity}_uw: the window ends after the run"
    let fails = fails + 1
  end
  let itotal = 1
  let iclock = -1
  let iflop = -1
  let ilogic = -1
  meas tran itotal avg i(vctrl) from=$&t0 to=$&t1
  meas tran iclock avg i(v.xctrl.vclock) from=$&t0 to=$&t1
  meas tran iflop avg i(v.xctrl.vflop) from=$&t0 to=$&t1
  meas tran ilogic avg i(v.xctrl.vlogic) from=$&t0 to=$&t1
  if itotal >= 0 or iclock <= 0 or iflop <= 0 or ilogic <= 0
    echo "FAIL {$activity}_uw: a supply measure failed"
    let fails = fails + 1
  end
* vctrl delivers the sum of the three classes
  if abs(iclock + iflop + ilogic + itotal) > 1e-3*abs(itotal)
    echo "FAIL {$activity}_uw: the classes do not add up to the supply"
    let fails = fails + 1
  end
  let total_uw = -itotal*vsupply*1e6
  let clock_uw = iclock*vsupply*1e6
  let flop_uw = iflop*vsupply*1e6
  let logic_uw = ilogic*vsupply*1e6
  echo {$activity}_uw = $&total_uw
  echo {$activity}_clock_uw = $&clock_uw
  echo {$activity}_flop_uw = $&flop_uw
  echo {$activity}_logic_uw = $&logic_uw
  let k = k + 1
end
echo "failures = $&fails"
quit
.endc
.end
