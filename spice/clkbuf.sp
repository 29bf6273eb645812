* ---- clkbuf.sp: timer clock buffer, CKL into the line, CK/CKN/CKC from PHIL ----
* CK, CKN and CKC are taken from PHIL, the lead-in stage's inner node, three inverters from PHI0's own edge: at
* lock every half stage takes T/16 at every corner, so CK stays within about +-150 ps of PHI0 (DR-5). Buffered
* from PHI0 itself CK lagged it by 270 ps at tt (docs/notes/dr5-ck-skew.md).
* Junctions: ad = as = 0.29 W, pd = ps = 2 W + 0.58.
.subckt clkbuf CLK PHIL CKL CK CKN CKC VDD VSS

* ---- CKL: CLK in phase, sharp edge into the lead-in stage ----
xmap ca CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ first stage: small load on the clock source
xman ca CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbp CKL ca VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 3.5: sharp edge into the lead-in stage
xmbn CKL ca VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- CK and CKN: from PHIL ----
xmdp cd PHIL VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the inner node's only extra load: about 3 fF against its 30 fF
xmdn cd PHIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmep ce cd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3 steps towards CK's load
xmen ce cd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfp CK ce VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives about 60 fF with edges under 100 ps
xmfn CK ce VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmhp CKN CK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CKN drives four sampler retime flops and its wire, 30 fF
xmhn CKN CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- CKC: the controller's clock, its own branch off cd ----
xmip cc cd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small: keeps cd's load low
xmin cc cd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmjp CKC cc VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fanout 4 into the controller's clock pin, about 15 fF
xmjn CKC cc VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends clkbuf
