* retime: static positive-edge master-slave flop (one block, SKY130 1.8 V).
*
* D, CK, Q: Q takes D at the rising edge of CK. Used for the extra stage of bits 0 and 1
* (from the falling-edge retime to the rising one) and for the common word register.
* Transmission-gate master-slave flop with local clock inverters: master transparent while
* CK is low, slave while CK is high; both latches are static (feedback through a minimum
* inverter and a TG that is off while the latch's input TG is on), so the flop holds any
* time and needs no sharp clock.
* Scratch bench, 100 ps CK edges, 3 fF load, four corners: CK (50 %) to the output's
* 50 % point 120 to 290 ps; setup at most 32 ps and hold at most 23 ps (10 % clock-to-Q
* push-out, or no output disturbance beyond 10 % of vdd, respectively).
* Sizes: L = 0.15 um. Junctions: ad = as = 0.29 W, pd = ps = 2 W + 0.58.

.subckt retime D CK Q VDD VSS

* local clock: ckb = not CK, cki = CK; minimum inverters, each drives four TG gates
xm1   ckb  CK   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2   ckb  CK   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3   cki  ckb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4   cki  ckb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master TG, on while CK is low (minimum nMOS, pMOS 0.84 for a balanced pass)
xm5   m    ckb  D   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6   m    cki  D   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master forward inverter (minimum: it drives the slave TG and the feedback inverter)
xm7   mb   m    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8   mb   m    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master feedback inverter and TG, on while CK is high (minimum: never fights the input,
* whose TG is off then)
xm9   mf   mb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10  mf   mb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11  m    cki  mf  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12  m    ckb  mf  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave TG, on while CK is high
xm13  s    cki  mb  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14  s    ckb  mb  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm15  sb   s    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16  sb   s    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slave feedback, on while CK is low
xm17  sf   sb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18  sf   sb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm19  s    ckb  sf  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm20  s    cki  sf  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter: s = not D, so Q = D; W 0.65/1.3 drives the next flop or the
* output pin and its wire
xm21  Q    s    VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xm22  Q    s    VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends retime
