bbpd bench: phase detector with line-shaped FB and REF, skew sweep and HALF sweep
*
* FB and REF come from one 250 MHz pulse source each, through a stage that looks like a
* delay-line stage output: inverter (nfet 1 um / pfet 2 um), res_high_po 0.35 x 12 um, and
* about 30 fF of MOS gate capacitance on the tap node (two nfet 2.4 x 1 um gates; charge
* over a 0 to 1.8 V swing). Its rising tap edges are slow: about 1.1 to 1.5 ns 10-90 %.
* The two stages are identical, so the skew at the phase detector's pins is the sources'
* delay difference; the bench measures it at the pins anyway (at vdd/2), so that a
* mismatch sample of the stages is included.
* The FB source lags the REF source by dly: FB edge n faces REF edge n+1 at skew dly - T.
*
* Part 1: skew = dly - T over (-T/2, T/2): 2 ps steps within +-40 ps, coarser outside, up
*         to +-1.8 ns. Beyond that the pairing of FB edge n with REF edge n+1 is not defined:
*         it needs a both-low and a both-high interval every period, which pulses of width
*         W give only for |skew| < T/2 - |W - T/2|; these shaped pulses are up to 200 ps
*         wider than T/2 at the detector's buffers (ss_cold). UP is read at the end of each
*         point (three decisions in); UP = 1 is right for skew < 0. A point with |skew| >=
*         20 ps and the wrong UP is a wrong decision.
*         offset_ps: midpoint between the largest skew read UP = 1 and the smallest read
*         UP = 0 within +-100 ps (interpolation between neighbouring points of the 2 ps
*         grid); signed, so a row on it needs both a min and a max.
* Part 2: dly = k T/16, k = 1 .. 23, less k = 8 and 16 (on the thresholds; the grid keeps
*         every other point 250 ps from them). HALF = 1 is right while dly mod T < T/2.
*         A wrong HALF reading is a wrong decision too.
* Prints: wrong_decisions = N, offset_ps = X.
* Each point runs 16 ns (four periods). The hold latch starts defined by .ic: at the state
* opposite to the right decision, so that a decision which never reaches it shows.
* A failed measurement counts as a wrong decision.

.include ../spice/bbpd.sp

.param per=4n tref=0.5n dly=4n tck=0.78n hinit=0

vdd vdd 0 {vdd}

* ---- REF: source, line-stage-like shaping, tap node ----
* the source starts high so that both taps start low (arbiter and closer defined at t = 0)
vrs rs 0 pulse({vdd} 0 {tref} 100p 100p {per/2-100p} {per})
xrn ro rs 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp ro rs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr ro ref 0 sky130_fd_pr__res_high_po w=0.35 l=12
xrc1 0 ref 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrc2 0 ref 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ---- FB: the same, delayed by dly ----
vfs fs 0 pulse({vdd} 0 {tref+dly} 100p 100p {per/2-100p} {per})
xfn fo fs 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp fo fs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfr fo fb 0 sky130_fd_pr__res_high_po w=0.35 l=12
xfc1 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfc2 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ---- CK: 100 ps edges through 200 ohm and 10 fF, rising with REF (tck set per corner) ----
vck ck0 0 pulse(0 {vdd} {tck} 100p 100p {per/2-100p} {per})
rck ck0 ck 200
cck ck 0 10f

xpd fb ref ck up half vdd 0 bbpd
cup up 0 5f
chf half 0 5f

* the hold latch starts at hinit: each skew point starts it at the state opposite to the
* right decision, so a decision that never reaches the latch shows as a wrong one
.ic v(xpd.h)={hinit} v(xpd.hb)={vdd-hinit}

.control
set num_threads=1
save v(fb) v(ref) v(ck) v(up) v(half) v(vdd)

* ---- align CK with REF at vdd/2: one run, measure, set tck ----
setplot const
let vh = -1
let vd = -1
tran 10p 16n
let vdm = -1
meas tran vdm find v(vdd) at=1n > /dev/null
let const.vd = vdm
let const.vh = vdm/2
let tr1 = -1
let tc1 = -1
meas tran tr1 when v(ref)=$&vh rise=2 > /dev/null
meas tran tc1 when v(ck)=$&vh rise=2 > /dev/null
let tckn = 0.78e-9 + tr1 - tc1
if (tr1 lt 0) or (tc1 lt 0)
  let tckn = 0.78e-9
  echo "info: CK alignment failed, CK left at 0.78 ns"
end
alterparam tck = $&tckn
echo "info: vdd $&vd V, CK start moved from 0.78 ns to $&tckn s"
destroy $curplot

* counters and thresholds live in the const plot (each point's plot is destroyed)
setplot const
let nwrong = 0
let npts = 0
let nbad = 0
let up1max = -1
let up0min = 1
let m1 = 0
let m0 = 0

* ---- part 1: skew sweep (ps) ----
foreach sk -1800 -1500 -1000 -700 -400 -200 -100 -70 -50 -40 -38 -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32 34 36 38 40 50 70 100 200 400 700 1000 1500 1800
  let dnew = 4e-9 + $sk*1e-12
  let hnew = vd*($sk gt 0)
  alterparam dly = $&dnew
  alterparam hinit = $&hnew
  reset
  tran 10p 16n
  let tf = -100
  let tr = -100
  let upv = -100
  let upp = -100
  meas tran tf when v(fb)=$&vh rise=3 > /dev/null
  meas tran tr when v(ref)=$&vh rise=4 > /dev/null
  meas tran upv find v(up) at=15.9n > /dev/null
  meas tran upp find v(up) at=11.9n > /dev/null
  if (tf lt -50) or (tr lt -50) or (upv lt -50) or (upp lt -50)
    let const.nbad = const.nbad + 1
  else
    let s = tf - tr
    let upb = upv gt const.vh
    let uppb = upp gt const.vh
    if upb ne uppb
      echo "info: skew $sk ps: UP differs between the last two reads"
    end
    if abs(s) ge 20e-12
      if (s lt 0) and (upb eq 0)
        let const.nwrong = const.nwrong + 1
        echo "info: wrong UP at skew $sk ps"
      end
      if (s gt 0) and (upb eq 1)
        let const.nwrong = const.nwrong + 1
        echo "info: wrong UP at skew $sk ps"
      end
    end
    if abs(s) le 100e-12
      if upb eq 1
        if (const.m1 eq 0) or (s gt const.up1max)
          let const.up1max = s
          let const.m1 = 1
        end
      else
        if (const.m0 eq 0) or (s lt const.up0min)
          let const.up0min = s
          let const.m0 = 1
        end
      end
    end
    let sps = s*1e12
    echo "point: source skew $sk ps, pin skew $&sps ps, UP $&upb"
  end
  let const.npts = const.npts + 1
  destroy $curplot
end

* ---- part 2: HALF over dly in (0, 1.5 T), steps of T/16 ----
foreach k 1 2 3 4 5 6 7 9 10 11 12 13 14 15 17 18 19 20 21 22 23
  let dnew = $k*0.25e-9
  alterparam dly = $&dnew
  reset
  tran 10p 16n
  let hv = -100
  meas tran hv find v(half) at=15.9n > /dev/null
  if hv lt -50
    let const.nbad = const.nbad + 1
  else
    let hb = hv gt const.vh
    let dm = dnew - 4e-9*floor(dnew/4e-9)
    let hexp = dm lt 2e-9
    if hb ne hexp
      let const.nwrong = const.nwrong + 1
      echo "info: wrong HALF at dly $k T/16"
    end
    echo "point: dly $k T/16, HALF $&hb"
  end
  let const.npts = const.npts + 1
  destroy $curplot
end

setplot const
* a point whose measurement failed counts as a wrong decision
let nwrong = nwrong + nbad
echo "info: $&npts points, $&nbad failed measurements"
if (m1 eq 1) and (m0 eq 1)
  let offs = 0.5*(up1max + up0min)*1e12
else
  let offs = 1e6
  echo "info: no sign change of UP found within +-100 ps"
end
echo "wrong_decisions = $&nwrong"
echo "offset_ps = $&offs"
.endc
.end
