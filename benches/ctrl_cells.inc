* ---- ctrl_cells.inc: the controller as the kit's cells, on its own supply ----
* build/ctrl/dll_ctrl.sp comes from `make build`. Its port order is the Makefile's CTRL_PORTS, and this instance
* must list the nets in that order, or the VAR lines are scrambled.
.include ../build/ctrl/dll_ctrl.sp

vctrl vctrl 0 {vdd}
xctrl ckc rst_n up half load lc5 lc4 lc3 lc2 lc1 lc0
+ var39 var38 var37 var36 var35 var34 var33 var32 var31 var30 var29 var28 var27 var26 var25 var24 var23 var22 var21 var20
+ var19 var18 var17 var16 var15 var14 var13 var12 var11 var10 var9 var8 var7 var6 var5 var4 var3 var2 var1 var0
+ locked code5 code4 code3 code2 code1 code0
+ vctrl 0 dll_ctrl

* locked and code: a pin's load each, until the host's wiring is known
clocked locked 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f

* The VAR lines' wires to the line's bank drivers: about 40 um each at 0.15 fF/um, until the core is drawn
cwvar0 var0 0 6f
cwvar1 var1 0 6f
cwvar2 var2 0 6f
cwvar3 var3 0 6f
cwvar4 var4 0 6f
cwvar5 var5 0 6f
cwvar6 var6 0 6f
cwvar7 var7 0 6f
cwvar8 var8 0 6f
cwvar9 var9 0 6f
cwvar10 var10 0 6f
cwvar11 var11 0 6f
cwvar12 var12 0 6f
cwvar13 var13 0 6f
cwvar14 var14 0 6f
cwvar15 var15 0 6f
cwvar16 var16 0 6f
cwvar17 var17 0 6f
cwvar18 var18 0 6f
cwvar19 var19 0 6f
cwvar20 var20 0 6f
cwvar21 var21 0 6f
cwvar22 var22 0 6f
cwvar23 var23 0 6f
cwvar24 var24 0 6f
cwvar25 var25 0 6f
cwvar26 var26 0 6f
cwvar27 var27 0 6f
cwvar28 var28 0 6f
cwvar29 var29 0 6f
cwvar30 var30 0 6f
cwvar31 var31 0 6f
cwvar32 var32 0 6f
cwvar33 var33 0 6f
cwvar34 var34 0 6f
cwvar35 var35 0 6f
cwvar36 var36 0 6f
cwvar37 var37 0 6f
cwvar38 var38 0 6f
cwvar39 var39 0 6f

* CKC carries only its outside wire here (spice/bittap.sp): the port's pins and its wiring inside the block are above
.param ckc_load=3f
