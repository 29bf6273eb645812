* ---- bbpd.sp: bang-bang phase detector of the delay-locked line ----
* FB = PHI8 (edge n) and REF = PHI0 (edge n+1) are slow RC-shaped tap edges. UP = 1 when FB rose first (the line
* is short, add delay), read by a flop on the falling CK edge. HALF = 1 when FB is high at the falling edge of REF
* (DR-2, the start-up flag): for 50 % pulses, 1 while D mod T < T/2, its boundary at D = W, the pulse width as the
* buffers see it.
*
* The arbiter (cross-coupled NAND2 gab, gbb) passes a grant (ga, gb) only once its outputs differ by a pMOS
* threshold. The hold latch (h, hb) takes the first grant while the closer (cl, op) is open, and so ignores the
* grant that passes to the loser when the winner falls at T/2 (DR-3). The closer closes once both inputs are high
* and the latch has regenerated on the grant that is out, (ga and not hb) or (gb and not h) (DR-14, DR-23), and
* reopens when both inputs are low, after the arbiter has dropped its grants. Once both inputs are low and CK has
* fallen (the UP flop has taken h), the hold latch is reset to h = 0 until CK rises again or the next pair's first
* input rises, so every decision starts from the same state. An arbiter still metastable when the inputs fall at T/2
* gives no grant, and the decision is then UP = 0, never the previous one. At ss_cold the NAND pair's metastable
* point (about 0.75 V) sits just above the nMOS threshold, so a skew within about 0.7 ps of a sample's offset can
* stay unresolved past T/2 (runs BBPD-2, BBPD-5); before the reset such a point kept the latch's start.
*
* Range: FB edge n pairs with REF edge n+1 while the pulses have both a both-low (re-arm) and a both-high (close)
* interval each period, |D - T| < T/2 - |W - T/2| less about 30 ps. UP is right for D above about max(W, T - W);
* for pulses narrower than T/2 HALF reads 0 over a band of 2 (T/2 - W) where UP is not yet valid, and the
* controller must climb on past it.
*
* Start-up: the flops have no reset. With both inputs low the arbiter and the closer are defined (grants off,
* closer open) and, once CK is low, the hold latch is reset; UP is undefined until the first falling CK edge after
* the first FB-REF pair, HALF until the second falling REF edge. No decision may depend on the latch's state
* before its pair (DR-18): benches/bbpd_small.sp starts the latch at 0 and at 1 by .ic with CK high, lets the UP
* flop take it, and then the reset must clear it before the pair.
*
* The flops are static transmission-gate master-slave flops: UP and HALF reach the controller's synchroniser at
* any phase and must hold for a whole period at ss 125 C, and a TSPC flop on REF's slow edge would race.
*
* Sizes: L = 0.15 um unless stated. Junctions: ad = as = 0.29 W, pd = ps = 2 W + 0.58.

.subckt bbpd FB REF CK UP HALF VDD VSS

* ---- input buffers (equal on both taps) ----
* first inverter: the tap's only load here (gate area 0.41 um2, about 4 fF) and the samplers' clock-input device,
* so that PHI0 and PHI8 carry equal loads (DR-6) and the detector trips where the samplers do. Its trip-point
* mismatch over the tap's slope is the largest share of the offset. The long nMOS sets the trip on the rising
* edges (Vt sigma 12 mV by the kit's card); the pMOS adds nothing there at ss_cold (run BBPD-5). More area would
* slow every tap (DR-28), and a longer pMOS or an nMOS-pMOS rebalance at equal area moved the offset little
* (runs BBPD-6, BBPD-8; docs/notes/dr14-bbpd-race.md)
xm1   fbb  FB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm2   fbb  FB   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3   refb REF  VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm4   refb REF  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter: sharpens the edge for the arbiter (drives about 7 fF of gates). Its pMOS mismatch adds a share
* of the offset, and a longer pMOS made it larger (run BBPD-7)
xm5   fbi  fbb  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6   fbi  fbb  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7   refi refb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8   refi refb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- arbiter: cross-coupled NAND2, request on the top nMOS (next to the output) ----
* W = 1 for all four devices of each gate: a fast regeneration (small C over gm) at ss
xm9   gab  fbi  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10  gab  gbb  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11  gab  fbi  na1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12  na1  gbb  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13  gbb  refi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14  gbb  gab  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm15  gbb  refi na2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16  na2  gab  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* filter: ga rises only when gab is a pMOS threshold below gbb (and gb likewise).
* The pull-down drops the grant at re-arm, and must win the race with the latch's reopening
* (the last input falling: its NAND rises, then the pull-down, two gates; against rc1, rcb,
* op, three gates). Each grant now loads the hold latch's NAND, a 2 um closer nMOS and a
* 0.84 um closer pMOS (about 7 fF): at the minimum 0.42 um the grant fell too slowly for
* that race, so the pull-down is 1 um (it also holds the grant off harder while both NAND
* outputs are high; the pMOS then needs gab a little lower to raise ga, the same on both sides)
xm17  ga   gab  gbb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm18  ga   gab  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm19  gb   gbb  gab VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm20  gb   gbb  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- closer: NAND SR latch, set by both inputs high once the hold latch has regenerated
* ---- on the grant that is out, cleared by both low (DR-14, DR-23: self-timed) ----
* scb = not(fbi and refi and ((ga and hbi) or (gb and hi))), with hbi = not hb and hi = not h:
* the close waits until the latch's second node has followed (hb low for ga, h low for gb),
* so it never ends the set pulse on a latch that is only part-way over. Gating on h itself
* (DR-14) closed once h crossed an nMOS threshold, and a slowed arbiter brought back
* start-dependent decisions (DR-23). A late, metastable grant is never shut out.
* latch-state inverters: low trip point (nMOS 0.84 against pMOS 1), so hbi rises only once hb
* is well below vdd/2; each is a lighter load on h and hb than the 2 um closer gates were,
* and drives one 2 um nMOS and one 0.84 um pMOS of the closer (about 5 fF)
xm109 hbi  hb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm110 hbi  hb   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm111 hi   h    VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm112 hi   h    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down fbi - refi - ((ga - hbi) | (gb - hi)), all 2 um: it must still latch in about three
* gate delays within the short both-high overlap near skews of +-T/2, where the grant and the
* latch settle long before the second input rises; hbi and hi at the bottom (late arrival
* only delays the close, which is safe)
* pull-up fbi | refi | ((ga | hbi) - (gb | hi)), 0.84 um: high again by the re-arm, T/2 later
xm21  scb  fbi  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm22  scb  refi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm23  scb  fbi  nc1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm24  nc1  refi nc5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm25  nc5  ga   nc7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm105 nc7  hbi  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm26  nc5  gb   nc8 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm106 nc8  hi   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm27  nc6  ga   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm107 nc6  hbi  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm28  scb  gb   nc6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm108 scb  hi   nc6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rcb = nand(fd, rc1): low while fbi and refi are both low (fd, rc1: their complements,
* made below for the HALF flop); one gate after the arbiter has dropped its grants
xm29  rcb  fd   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm30  rcb  rc1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm31  rcb  fd   nc2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm32  nc2  rc1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* cl = nand(scb, op), op = nand(rcb, cl): op = 1 open, op = 0 closed
xm33  cl   scb  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm34  cl   op   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm35  cl   scb  nc3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm36  nc3  op   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm37  op   rcb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm38  op   cl   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm39  op   rcb  nc4 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm40  nc4  cl   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- hold latch: keeps the first grant; reset to h = 0 between pairs ----
* shb = nand(ga, op), rhb = not((gb and op) or rr): the latch is open while op is high
xm41  shb  ga   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm42  shb  op   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm43  shb  ga   nh1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm44  nh1  op   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm45  rhb  gb   nrp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm46  rhb  op   nrp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm47  rhb  gb   nh2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm48  nh2  op   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset leg: rr high pulls rhb low, so hb = 1 and h = 0. A grant to FB that comes before rr has fallen still
* wins, since shb low holds h = 1 whatever hb is; hb follows once rr falls, and the closer waits for it (hbi).
* The series pMOS is 1.68 um, twice the pair's, so that the stack pulls rhb up about as hard as one 0.84 um pMOS
* would when gb drops; the grants' loads are unchanged
xm121 rhb  rr   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm122 nrp  rr   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* h = nand(shb, hb) = 1: FB first; hb = nand(rhb, h)
xm49  h    shb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm50  h    hb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm51  h    shb  nh3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm52  nh3  hb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm53  hb   rhb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm54  hb   h    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm55  hb   rhb  nh4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm56  nh4  h    VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- UP flop: static master-slave, falling edge of CK ----
* local clock: ckb = not CK, cki = CK; minimum inverters, each drives four TG gates
xm57  ckb  CK   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm58  ckb  CK   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm59  cki  ckb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm60  cki  ckb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- latch reset: rr = nor(rcb, ckd), high while both inputs are low and CK is low ----
* ckd = cki two minimum inverters later: rr rises at the earliest five gates after CK falls and h falls three
* gates after rr, while the master TG is off two gates after CK falls: six gates of hold margin for the UP flop.
* Both inputs fall about T/2 after the pair, at about CK's fall in lock, so the reset usually starts on rcb
xm113 ckdb cki  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm114 ckdb cki  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm115 ckd  ckdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm116 ckd  ckdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NOR2: minimum nMOS, which end the reset one gate after ckd or rcb rises (CK rising, or the first input of the
* next pair); series pMOS 0.84, a slow start is safe (the reset has about T/2)
xm117 rr   rcb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm118 rr   ckd  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm119 nr1  ckd  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm120 rr   rcb  nr1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master TG, on while CK is high (minimum nMOS, pMOS 0.84 for a balanced pass)
xm61  um   cki  h   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm62  um   ckb  h   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master forward inverter (minimum, drives the slave TG and the feedback inverter)
xm63  umb  um   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm64  umb  um   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master feedback inverter and its TG, on while CK is low (minimum: never fights the input)
xm65  umf  umb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm66  umf  umb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm67  um   ckb  umf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm68  um   cki  umf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave TG, on while CK is low
xm69  us   ckb  umb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm70  us   cki  umb VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm71  usb  us   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm72  usb  us   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slave feedback, on while CK is high
xm73  usf  usb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm74  usf  usb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm75  us   cki  usf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm76  us   ckb  usf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter: us = not h, so UP = h; W 0.65/1.3 drives the controller's input and wire
xm77  UP   us   VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xm78  UP   us   VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* ---- HALF flop: static master-slave, falling edge of REF, data FB ----
* equal inverters on fbi (data, fd = not FB) and on refi (clock, rc1 = not REF), so that
* both buffered inputs carry the same load; minimum size, they also feed rcb (re-arm)
xm79  fd   fbi  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm80  fd   fbi  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm81  rc1  refi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm82  rc1  refi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm83  rc2  rc1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm84  rc2  rc1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rc3 = not rc2, one minimum inverter: the flop's pMOS gates switch one gate delay after its
* nMOS gates, which sets the sampling instant about half a gate delay later
xm85  rc3 rc2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm86  rc3 rc2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master TG, on while REF is high (rc2 high)
xm87  fm   rc2  fd  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm88  fm   rc3  fd  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm89  fmb  fm   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm90  fmb  fm   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm91  fmf  fmb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm92  fmf  fmb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm93  fm   rc3  fmf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm94  fm   rc2  fmf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave TG, on while REF is low
xm95  fs   rc3  fmb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm96  fs   rc2  fmb VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm97  fsb  fs   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm98  fsb  fs   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm99  fsf  fsb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm100 fsf  fsb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm101 fs   rc2  fsf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm102 fs  rc3  fsf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter: fs = FB at the falling REF edge, fsb = not FB, so HALF = not fsb
xm103 HALF fsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xm104 HALF fsb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends bbpd
