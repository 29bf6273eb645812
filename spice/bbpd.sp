* bbpd: bang-bang phase detector of the bittap delay-locked line (one block, SKY130 1.8 V).
*
* FB = PHI8 (edge n), REF = PHI0 (edge n+1); both are slow RC-shaped tap edges.
* UP   = 1: FB rose first, the line is short, add delay. Read by a flop on the falling CK edge.
* HALF = 1: FB high at the falling edge of REF: 1 while D mod T < T/2 for pulses of 50 %
*        duty (DR-2, the start-up flag). Its boundary is at D = W, the width of the tap
*        pulses as this block's buffers see them.
*
* Signal path
*   FB  -> inv -> fbb  -> inv -> fbi     one inverter is the only load on each tap; the two
*   REF -> inv -> refb -> inv -> refi    paths are identical and carry equal loads
*   arbiter  two cross-coupled NAND2 (gab, gbb) with a two-transistor filter per side (ga,
*            gb): a grant leaves only once the NAND outputs differ by a pMOS threshold
*   closer   NAND SR latch (cl, op), self-timed (DR-14). op falls once fbi and refi are
*            both high AND the hold latch holds the grant that is out: (ga and h) or (gb
*            and hb). So the close never ends the hold latch's set pulse before the latch
*            has regenerated, and a late, metastable grant is never shut out. op rises
*            again only when fbi and refi are both low (rcb, taken from fd and rc1, the
*            same nodes as the HALF flop uses), after the arbiter has dropped both grants
*   hold     NAND SR latch (h, hb), set by ga and reset by gb while op is high: it keeps the
*            FIRST grant of each pair of edges, and ignores the grant that passes to the
*            loser when the winner falls at T/2 (DR-3)
*   UP flop  static master-slave flop on the falling CK edge, data h
*   HALF flop static master-slave flop on the falling edge of REF, data FB (as fd = not fbi)
*
* DR-14 (first review): the closer used to close on (ga or gb). With REF already high when
* FB's grant rose, it closed about three gates after the grant and ended the set pulse
* before the hold latch had regenerated; a latch that started at 0 fell back to 0 (measured
* at ss_cold with mismatch, FB 132 ps ahead: grant 5.83 ns, close 6.03 ns, h at 1 at
* 6.05 ns and back to 0 at 6.13 ns, UP = 0 with the line short). The race did not depend on
* the lead, only on the latch's start. The close now waits for the latch (four gates from h
* to the end of the set pulse, one for hb to follow), and the grant filters' pull-downs are
* 1 um, so that the heavier grants still fall before the latch reopens at re-arm.
*
* Flops: static transmission-gate master-slave flops. UP and HALF go to the controller's
* synchroniser at any phase and must hold for a whole period at ss 125 C; a static flop has
* no dynamic node and no race on a slow clock edge, which a TSPC flop on REF would have.
*
* Range: the pairing of FB edge n with REF edge n+1 holds while the two pulses have both a
* both-low (re-arm) and a both-high (close) interval each period: |D - T| < T/2 - |W - T/2|
* less about 30 ps. UP is right for D above about max(W, T - W); HALF turns 0 at D = W, so
* for pulses narrower than T/2 there is a band of width 2 (T/2 - W) where HALF reads 0 and
* UP is not yet valid (the controller must climb on past it).
*
* Start-up: the hold latch and the flops have no reset. With both inputs low at power-up
* the arbiter and the closer are defined (grants off, closer open); the hold latch takes its
* value at the first grant and each flop at its first clock edge, so UP is undefined only
* until the first falling CK edge after the first FB-REF pair, HALF until the second falling
* REF edge. Benches give the hold latch (xNAME.h, xNAME.hb) a defined start with .ic, and
* the first decision must not depend on it (DR-18): benches/bbpd_small.sp runs both starts.
*
* Sizes: L = 0.15 um unless stated. Junctions: ad = as = 0.29 W, pd = ps = 2 W + 0.58.

.subckt bbpd FB REF CK UP HALF VDD VSS

* ---- input buffers (equal on both taps) ----
* first inverter: the tap's only load (gate area 0.41 um2, about 4 fF), the same device as
* the samplers' clock input, so that PHI0 and PHI8 carry equal loads (DR-6). Its trip-point
* mismatch sets part of the offset (mV over the tap's slope in mV/ps): the nMOS is long
* (L 0.35), since at L 0.15 its mismatch dominates (trip-point sigma 13 mV for 1/2 um at
* L 0.15, 5.9 mV at 1.5/2 um, tt, 60 samples; about 8 mV at this half size); the pMOS stays
* short, keeping the trip point near vdd/2. Halved with the samplers' when the line was
* re-centred on its drawn wiring (docs/notes/dr11-recentre.md)
xm1   fbb  FB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm2   fbb  FB   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3   refb REF  VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm4   refb REF  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter: sharpens the edge for the arbiter (drives about 7 fF of gates)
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

* ---- closer: NAND SR latch, set by both inputs high once the hold latch holds the grant,
* ---- cleared by both low (DR-14: self-timed) ----
* scb = not(fbi and refi and ((ga and h) or (gb and hb))): the close waits until the hold
* latch has taken the grant that is out (h = 1 for ga, hb = 1 for gb). Closing on the grant
* alone (ga or gb) raced the latch: with REF already high, FB's grant closed the closer
* three gates later and ended the set pulse before the latch had regenerated, so a latch
* started at 0 fell back to 0 though FB led. Now from h crossing its threshold to the set
* pulse's end there are four gates (scb, cl, op, shb), against one for hb to follow h.
* A late, metastable grant is still never shut out: the closer stays open until a grant
* and the latch agree.
* Pull-down fbi - refi - ((ga - h) | (gb - hb)): four high, all 2 um, so that it still
* latches in about three gate delays within the short overlap of the two pulses near skews
* of +-T/2, where the grant and the latch are settled long before the second input rises;
* h and hb sit at the bottom (their late arrival only delays the close, which is safe).
* Pull-up fbi | refi | ((ga | h) - (gb | hb)), 0.84 um: it only needs to be high again by
* the re-arm, half a period later.
xm21  scb  fbi  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm22  scb  refi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm23  scb  fbi  nc1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm24  nc1  refi nc5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm25  nc5  ga   nc7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm105 nc7  h    VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm26  nc5  gb   nc8 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm106 nc8  hb   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm27  nc6  ga   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm107 nc6  h    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm28  scb  gb   nc6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm108 scb  hb   nc6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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

* ---- hold latch: keeps the first grant ----
* shb = nand(ga, op), rhb = nand(gb, op): the latch is open while op is high
xm41  shb  ga   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm42  shb  op   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm43  shb  ga   nh1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm44  nh1  op   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm45  rhb  gb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm46  rhb  op   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm47  rhb  gb   nh2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm48  nh2  op   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
