* ---- ctrl_cosim.inc: the controller in d_cosim, with its bridges ----
* Clock-to-Q of the controller's flops, as a function of the corner's supply (the
* deck knows the corner only through vdd: ss 1.62 V, tt 1.80 V, ff 1.98 V). Points:
* the kit's Liberty for sky130_fd_sc_hd__dfrtp_1, CLK to Q, slower of rise and fall,
* about 4 fF load (bank-driver input and a short wire): 0.75 ns at ss 1.60 V -40 C,
* 0.35 ns at tt 1.80 V, 0.22 ns at ff 1.95 V -40 C. One exponential in vdd on each
* side of 1.8 V passes through them and stays monotonic for supply steps:
*   vdd < 1.8: tcq = 0.35 ns * exp(ln(0.75/0.35) * (1.8 - vdd) / 0.18 V)
*   vdd >= 1.8: tcq = 0.35 ns * exp(-ln(0.35/0.22) * (vdd - 1.8) / 0.18 V)
.param tcq_ctrl = {vdd < 1.8 ? 0.35n*exp(4.234*(1.8 - vdd)) : 0.35n*exp(-2.579*(vdd - 1.8))}

* Input bridges: logic threshold vdd/2; 1 ps so that the flops' timing is set by
* the cosim clock edge alone (XSPICE bridges default to 1 ns).
actrl_in [ckc rst_n up half load lc5 lc4 lc3 lc2 lc1 lc0]
+ [ctrl_d_ck ctrl_d_rstn ctrl_d_up ctrl_d_half ctrl_d_load
+  ctrl_d_lc5 ctrl_d_lc4 ctrl_d_lc3 ctrl_d_lc2 ctrl_d_lc1 ctrl_d_lc0] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* The controller. Inputs: in_vec[10:0] = {clk, rst_n, up, half, load, load_code[5:0]},
* listed MSB first. Outputs: status[6:0] = {locked, code[5:0]}, out_hi[19:0] = var[39:20],
* then out_lo[19:0] = var[19:0], each MSB first (see rtl/dll_ctrl_cosim.sv). delay = the
* flops' clock-to-Q.
actrl [ctrl_d_ck ctrl_d_rstn ctrl_d_up ctrl_d_half ctrl_d_load
+  ctrl_d_lc5 ctrl_d_lc4 ctrl_d_lc3 ctrl_d_lc2 ctrl_d_lc1 ctrl_d_lc0]
+ [
+  ctrl_d_locked ctrl_d_code5 ctrl_d_code4 ctrl_d_code3 ctrl_d_code2 ctrl_d_code1 ctrl_d_code0
+  ctrl_d_var39 ctrl_d_var38 ctrl_d_var37 ctrl_d_var36 ctrl_d_var35 ctrl_d_var34 ctrl_d_var33 ctrl_d_var32 ctrl_d_var31 ctrl_d_var30
+  ctrl_d_var29 ctrl_d_var28 ctrl_d_var27 ctrl_d_var26 ctrl_d_var25 ctrl_d_var24 ctrl_d_var23 ctrl_d_var22 ctrl_d_var21 ctrl_d_var20
+  ctrl_d_var19 ctrl_d_var18 ctrl_d_var17 ctrl_d_var16 ctrl_d_var15 ctrl_d_var14 ctrl_d_var13 ctrl_d_var12 ctrl_d_var11 ctrl_d_var10
+  ctrl_d_var9 ctrl_d_var8 ctrl_d_var7 ctrl_d_var6 ctrl_d_var5 ctrl_d_var4 ctrl_d_var3 ctrl_d_var2 ctrl_d_var1 ctrl_d_var0
+ ] ctrl_cosim
.model ctrl_cosim d_cosim simulation="$ROOT/build/rtl/dll_ctrl_cosim.so" delay={tcq_ctrl}

* Output bridges: rail-to-rail, 60 ps ramps (a small flop's output edge into the
* bank driver's input), then 200 ohm of source impedance (bench side, outside the IP).
actrl_out [
+  ctrl_d_var0 ctrl_d_var1 ctrl_d_var2 ctrl_d_var3 ctrl_d_var4 ctrl_d_var5 ctrl_d_var6 ctrl_d_var7 ctrl_d_var8 ctrl_d_var9
+  ctrl_d_var10 ctrl_d_var11 ctrl_d_var12 ctrl_d_var13 ctrl_d_var14 ctrl_d_var15 ctrl_d_var16 ctrl_d_var17 ctrl_d_var18 ctrl_d_var19
+  ctrl_d_var20 ctrl_d_var21 ctrl_d_var22 ctrl_d_var23 ctrl_d_var24 ctrl_d_var25 ctrl_d_var26 ctrl_d_var27 ctrl_d_var28 ctrl_d_var29
+  ctrl_d_var30 ctrl_d_var31 ctrl_d_var32 ctrl_d_var33 ctrl_d_var34 ctrl_d_var35 ctrl_d_var36 ctrl_d_var37 ctrl_d_var38 ctrl_d_var39
+ ] [
+  ctrl_va0 ctrl_va1 ctrl_va2 ctrl_va3 ctrl_va4 ctrl_va5 ctrl_va6 ctrl_va7 ctrl_va8 ctrl_va9
+  ctrl_va10 ctrl_va11 ctrl_va12 ctrl_va13 ctrl_va14 ctrl_va15 ctrl_va16 ctrl_va17 ctrl_va18 ctrl_va19
+  ctrl_va20 ctrl_va21 ctrl_va22 ctrl_va23 ctrl_va24 ctrl_va25 ctrl_va26 ctrl_va27 ctrl_va28 ctrl_va29
+  ctrl_va30 ctrl_va31 ctrl_va32 ctrl_va33 ctrl_va34 ctrl_va35 ctrl_va36 ctrl_va37 ctrl_va38 ctrl_va39
+ ] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p
rctrl_v0 ctrl_va0 var0 200
rctrl_v1 ctrl_va1 var1 200
rctrl_v2 ctrl_va2 var2 200
rctrl_v3 ctrl_va3 var3 200
rctrl_v4 ctrl_va4 var4 200
rctrl_v5 ctrl_va5 var5 200
rctrl_v6 ctrl_va6 var6 200
rctrl_v7 ctrl_va7 var7 200
rctrl_v8 ctrl_va8 var8 200
rctrl_v9 ctrl_va9 var9 200
rctrl_v10 ctrl_va10 var10 200
rctrl_v11 ctrl_va11 var11 200
rctrl_v12 ctrl_va12 var12 200
rctrl_v13 ctrl_va13 var13 200
rctrl_v14 ctrl_va14 var14 200
rctrl_v15 ctrl_va15 var15 200
rctrl_v16 ctrl_va16 var16 200
rctrl_v17 ctrl_va17 var17 200
rctrl_v18 ctrl_va18 var18 200
rctrl_v19 ctrl_va19 var19 200
rctrl_v20 ctrl_va20 var20 200
rctrl_v21 ctrl_va21 var21 200
rctrl_v22 ctrl_va22 var22 200
rctrl_v23 ctrl_va23 var23 200
rctrl_v24 ctrl_va24 var24 200
rctrl_v25 ctrl_va25 var25 200
rctrl_v26 ctrl_va26 var26 200
rctrl_v27 ctrl_va27 var27 200
rctrl_v28 ctrl_va28 var28 200
rctrl_v29 ctrl_va29 var29 200
rctrl_v30 ctrl_va30 var30 200
rctrl_v31 ctrl_va31 var31 200
rctrl_v32 ctrl_va32 var32 200
rctrl_v33 ctrl_va33 var33 200
rctrl_v34 ctrl_va34 var34 200
rctrl_v35 ctrl_va35 var35 200
rctrl_v36 ctrl_va36 var36 200
rctrl_v37 ctrl_va37 var37 200
rctrl_v38 ctrl_va38 var38 200
rctrl_v39 ctrl_va39 var39 200

* locked: the same bridge's edges, into a pin's 5 fF
actrl_locked [ctrl_d_locked] [locked] ctrl_dac
clocked locked 0 5f
