* bittap clock buffer. Two inputs: the timer clock CLK (from the pad side, 100 ps edges) makes CKL, which drives the
* line's lead-in stage; the lead-in stage's inner node PHIL (PHI0 inverted, half a stage earlier) makes CK, CKN and
* CKC. At lock every half stage of the line takes T/16 = 250 ps at every corner, so three inverters after PHIL put
* CK within about +-150 ps of PHI0 at every corner (DR-5: PHI0-to-CK skew within +-0.3 ns). Buffered from PHI0
* itself, CK lagged PHI0 by 270 ps at tt already (codes bench, first cut), too close to the bound at ss.
*   CLK  -> a -> b -> CKL             (in phase with CLK; edges <= 100 ps into the lead-in inverter, about 15 fF)
*   PHIL -> d -> e -> f -> CK         (in phase with PHI0; CK drives about 16 flop clock pins and its wire, 60 fF)
*                    CK -> h -> CKN   (falling-edge retime clock for sampler bits 7, 0, 1)
*          d -> i -> j -> CKC         (in phase with PHI0: the controller's clock, a branch of its own so that the
*                                      controller's clock tree does not load CK's edges)
* PHIL sees one small inverter (d); it is an inner node of the lead-in stage, so no tap carries the clock buffer.
.subckt clkbuf CLK PHIL CKL CK CKN CKC VDD VSS
* CKL branch
xmap ca CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 $ first stage: small load on the clock source
xman ca CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbp CKL ca VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 3.5: sharp edge into the lead-in stage
xmbn CKL ca VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* CK branch, from the lead-in stage's inner node
xmdp cd PHIL VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the inner node's only extra load: about 3 fF against its 30 fF
xmdn cd PHIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmep ce cd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3 steps towards CK's load
xmen ce cd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfp CK ce VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives about 60 fF with edges under 100 ps
xmfn CK ce VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmhp CKN CK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CKN drives four sampler retime flops and its wire, 30 fF
xmhn CKN CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CKC branch
xmip cc cd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small: keeps cd's load low
xmin cc cd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmjp CKC cc VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.88 ps=7.88 $ fanout 4 into the controller's clock input
xmjn CKC cc VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
.ends clkbuf
