ctrl_cells: the controller as the kit's cells, driven by sources
* ---- ctrl_cells.sp: reset, climb and load on the routed controller's cells ----
* Clock: the source's rising edge k crosses vdd/2 at E(k) = 1.05 ns + k x 4 ns, and ckc a few ps later. rst_n rises
* between E2 and E3, the reset synchroniser releases after E4, and the climb steps on E8 and E12 while half = 1.
* load covers E15 alone and presets 25; the counter restarts there, so E19 is a tracking step, down with up = 0.

vck   cksrc 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
rck   cksrc ckc 200
cck   ckc   0 10f
cwckc ckc   0 {ckc_load} $ CKC's wire outside the block
vrst  rst_n 0 PWL(0 0 10.5n 0 10.55n {vdd})
vhalf half  0 {vdd}
vup   up    0 0
vload load  0 PWL(0 0 59n 0 59.05n {vdd} 63n {vdd} 63.05n 0)
* load_code 25 = 011001
vlc0  lc0   0 {vdd}
vlc1  lc1   0 0
vlc2  lc2   0 0
vlc3  lc3   0 {vdd}
vlc4  lc4   0 {vdd}
vlc5  lc5   0 0

.include ctrl_cells.inc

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

.tran 20p 82n
.control
set num_threads=1
save ckc code bad mid vref i(vctrl)
run
let fails = 0

* Checks at mid-cycle times, where every line has settled
let tchk = vector(9)
let echk = vector(9)
let tchk[0] = 0.9n
let echk[0] = 0
let tchk[1] = 9n
let echk[1] = 0
let tchk[2] = 32n
let echk[2] = 0
let tchk[3] = 35n
let echk[3] = 1
let tchk[4] = 51n
let echk[4] = 2
let tchk[5] = 58n
let echk[5] = 2
let tchk[6] = 64n
let echk[6] = 25
let tchk[7] = 76n
let echk[7] = 25
let tchk[8] = 80n
let echk[8] = 24
let i = 0
let npts = length(time)
* code_start    before the first clock edge, reset asserted
* code_reset    during reset
* code_idle     released, before the first enabled edge E8
* code_climb1   E8, half = 1
* code_climb2   E12
* code_hold     E13 and E14: no step off the enabled edges
* code_load     load 25 at E15
* code_load_hold  E16 to E18: the counter restarted at the load
* code_track    E19, up = 0: one step down
foreach name code_start code_reset code_idle code_climb1 code_climb2 code_hold code_load code_load_hold code_track
  let tt = tchk[i]
  let ix = floor(mean(time lt tt) * npts + 0.5)
  let got = code[ix]
  let gb = bad[ix]
  let gm = mid[ix]
  let gr = floor(got + 0.5)
  echo "$name = $&gr"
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

* Controller supply over eight cycles of the climb (E7 to E14, two steps): a step every four cycles, as when locked
meas tran ictrl avg i(vctrl) from=29n to=61n
let ctrl_uw = -ictrl*vref[0]*1e6
echo "ctrl_climb_uw = $&ctrl_uw"
echo "failures = $&fails"
quit
.endc
.end
