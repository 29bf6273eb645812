bbpd bench: phase detector with line-shaped FB and REF, skew sweep and HALF sweep
*
* FB and REF come from one 250 MHz pulse source each, through a stage that looks like a
* delay-line stage output: inverter (nfet 1 um / pfet 2 um), res_high_po 0.35 x 12 um, and
* about 30 fF of MOS gate capacitance on the tap node (two nfet 2.4 x 1 um gates; charge
* over a 0 to 1.8 V swing). Its rising tap edges are slow: about 1.1 to 1.5 ns 10-90 %.
* A first run with both sources together measures the two stages' own skew (their
* mismatch, in a mismatch sample) and aligns CK with REF; every point's source skew is
* corrected by it, and each point still measures its skew at the pins (vdd/2).
*
* Part 1: skew = FB - REF over (-T/2, T/2): +-20, 30, 40, 50, 70, 100, 200, 400, 700, 1000,
*         1500, 1800 ps. Both taps start low, and the first rising edges of the two sources
*         are the first FB-REF pair (FB edge n against REF edge n+1 in the loop: skew =
*         D - T). Beyond +-1.8 ns the pairing is not defined: it needs a both-low and a
*         both-high interval every period, which pulses of width W give only for |skew| <
*         T/2 - |W - T/2|; these shaped pulses are up to 200 ps wider than T/2 at the
*         detector's buffers (ss_cold). The hold latch starts (.ic) at the state opposite
*         to the right decision, and CK is high from t = 0 to 0.2 ns, so the UP flop takes
*         that start (read, or the point fails); then CK is low with both inputs low, as at
*         every re-arm, and the latch's reset (to h = 0) acts. For skew > 0 the start is 1,
*         and the reset has about 2 ns to clear it before the pair, which leaves the right
*         state; for skew < 0 the start is 0, the reset's own state, and the grant must set
*         the latch. UP is read after the falling CK edge of the first pair (decision 1)
*         and of the second (decision 2: after a re-arm and the grant passing to the loser
*         at T/2 (DR-3), from the state decision 1 left, the right one) (DR-18). UP = 1 is
*         right for skew < 0; each read of the wrong sign is a wrong decision.
*         offset_ps: the skew at which decision 1 turns, found by bisection over the pin
*         skew in (-20, 20) ps to 0.6 ps, from each start of the hold latch; the figure is
*         the mean of the two (signed, so a row on it needs both a min and a max), and
*         hysteresis_ps the second less the first (h = 1 start less h = 0 start): a start
*         that leaks past the reset (the UP flop holds it) shows there.
* Part 2: dly = k T/16, k = 1 .. 23, less k = 8 and 16 (on the thresholds; the grid keeps
*         every other point 250 ps from them); FB's source lags REF's by dly from one
*         period on. HALF = 1 is right while dly mod T < T/2. A wrong HALF reading is a
*         wrong decision too. Read after the third falling REF edge.
* The small skews (10 to 200 ps) from both starts, with mismatch: benches/bbpd_small.sp.
* Prints: wrong_decisions = N, offset_ps = X, hysteresis_ps = X.
* A failed measurement counts as a wrong decision.

.include ../spice/bbpd.sp

.param per=4n tref=2.2n tfb=2.2n tck=2.4n hinit=0 tckp=0.2n

vdd vdd 0 {vdd}

* ---- REF: source, line-stage-like shaping, tap node ----
* the source starts high so that both taps start low (arbiter and closer defined at t = 0)
vrs rs 0 pulse({vdd} 0 {tref} 100p 100p {per/2-100p} {per})
xrn ro rs 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp ro rs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr ro ref 0 sky130_fd_pr__res_high_po w=0.35 l=12
xrc1 0 ref 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrc2 0 ref 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ---- FB: the same, its first edge at tfb ----
vfs fs 0 pulse({vdd} 0 {tfb} 100p 100p {per/2-100p} {per})
xfn fo fs 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp fo fs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfr fo fb 0 sky130_fd_pr__res_high_po w=0.35 l=12
xfc1 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfc2 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ---- CK: 100 ps edges through 200 ohm and 10 fF, rising with REF (tck set per corner); high from ----
* ---- t = 0 to tckp before that ----
vck ck0 ckp pulse(0 {vdd} {tck} 100p 100p {per/2-100p} {per})
vckp ckp 0 pulse({vdd} 0 {tckp} 100p 100p 1 2)
rck ck0 ck 200
cck ck 0 10f

xpd fb ref ck up half vdd 0 bbpd
cup up 0 5f
chf half 0 5f

* the hold latch starts at hinit: each skew point starts it at the state opposite to the
* right decision; the UP flop takes it while CK is high, and the reset then clears the latch
.ic v(xpd.h)={hinit} v(xpd.hb)={vdd-hinit}

.control
set num_threads=1
save v(fb) v(ref) v(ck) v(up) v(half) v(vdd)

* ---- calibration: both sources at tref; CK aligned with REF, the stages' own skew ----
setplot const
let vh = -1
let vd = -1
let s0 = 0
tran 20p 3.2n
let vdm = -1
meas tran vdm find v(vdd) at=1n > /dev/null
let const.vd = vdm
let const.vh = vdm/2
let tr1 = -1
let tf1 = -1
let tc1 = -1
meas tran tr1 when v(ref)=$&vh rise=1 > /dev/null
meas tran tf1 when v(fb)=$&vh rise=1 > /dev/null
meas tran tc1 when v(ck)=$&vh rise=1 > /dev/null
let tckn = 2.4e-9 + tr1 - tc1
if (tr1 lt 0) or (tc1 lt 0) or (tf1 lt 0)
  let tckn = 2.4e-9
  echo "info: calibration failed: CK left at 2.4 ns, no skew correction"
else
  let const.s0 = tf1 - tr1
end
alterparam tck = $&tckn
let s0ps = const.s0*1e12
echo "info: vdd $&vd V, CK start moved from 2.4 ns to $&tckn s, the stages' own skew $&s0ps ps"
destroy $curplot

* counters live in the const plot (each point's plot is destroyed)
setplot const
let nwrong = 0
let npts = 0
let nbad = 0

* ---- part 1: skew sweep (ps), the latch started opposite to the right decision ----
foreach sk -1800 -1500 -1000 -700 -400 -200 -100 -70 -50 -40 -30 -20 20 30 40 50 70 100 200 400 700 1000 1500 1800
  let tfn = 2.2e-9 + $sk*1e-12 - const.s0
  let hnew = const.vd*($sk gt 0)
  alterparam tfb = $&tfn
  alterparam hinit = $&hnew
  reset
  tran 20p 9.4n
  let tf = -100
  let tr = -100
  let up0 = -100
  let up1 = -100
  let up2 = -100
  let tcf0 = -100
  let tcf1 = -100
  let tcf2 = -100
  meas tran tf when v(fb)=$&vh rise=1 > /dev/null
  meas tran tr when v(ref)=$&vh rise=1 > /dev/null
  meas tran tcf0 when v(ck)=$&vh fall=1 > /dev/null
  meas tran tcf1 when v(ck)=$&vh fall=2 > /dev/null
  meas tran tcf2 when v(ck)=$&vh fall=3 > /dev/null
  if (tcf0 gt 0) and (tcf1 gt 0) and (tcf2 gt 0) and (tcf2 lt 8.9e-9)
    let tu0 = tcf0 + 0.5e-9
    let tu1 = tcf1 + 0.5e-9
    let tu2 = tcf2 + 0.5e-9
    meas tran up0 find v(up) at=$&tu0 > /dev/null
    meas tran up1 find v(up) at=$&tu1 > /dev/null
    meas tran up2 find v(up) at=$&tu2 > /dev/null
  end
  let u0 = up0 gt const.vh
  let h0 = $sk gt 0
  if (tf lt -50) or (tr lt -50) or (up0 lt -50) or (up1 lt -50) or (up2 lt -50) or (u0 ne h0)
    let const.nbad = const.nbad + 2
    echo "info: skew $sk ps: a measurement failed or UP did not take the start"
  else
    let s = tf - tr
    let sps = s*1e12
    let want = s lt 0
    let u1 = up1 gt const.vh
    let u2 = up2 gt const.vh
    if u1 ne want
      let const.nwrong = const.nwrong + 1
      echo "info: wrong UP at skew $sk ps, decision 1"
    end
    if u2 ne want
      let const.nwrong = const.nwrong + 1
      echo "info: wrong UP at skew $sk ps, decision 2"
    end
    echo "point: skew $sk ps, at the pins $&sps ps, UP $&u1 $&u2"
  end
  let const.npts = const.npts + 1
  destroy $curplot
end

* ---- offset: bisection on decision 1 over the pin skew, from each start ----
setplot const
let thr = vector(2)
let nthr = 0
foreach hs 0 1
  setplot const
  let lo = -20e-12
  let hi = 20e-12
  let hnew = $hs*vd
  alterparam hinit = $&hnew
  foreach it 1 2 3 4 5 6
    setplot const
    let mid = 0.5*(lo + hi)
    let tfn = 2.2e-9 + mid - s0
    alterparam tfb = $&tfn
    reset
    tran 20p 5.4n
    let up0 = -100
    let up1 = -100
    let tcf0 = -100
    let tcf1 = -100
    meas tran tcf0 when v(ck)=$&vh fall=1 > /dev/null
    meas tran tcf1 when v(ck)=$&vh fall=2 > /dev/null
    if (tcf0 gt 0) and (tcf1 gt 0) and (tcf1 lt 4.9e-9)
      let tu0 = tcf0 + 0.5e-9
      let tu1 = tcf1 + 0.5e-9
      meas tran up0 find v(up) at=$&tu0 > /dev/null
      meas tran up1 find v(up) at=$&tu1 > /dev/null
    end
    let u0 = up0 gt const.vh
    if (up0 lt -50) or (up1 lt -50) or (u0 ne $hs)
      let const.nbad = const.nbad + 1
      echo "info: offset search, start h = $hs: a measurement failed or UP did not take the start"
    else
      if up1 gt const.vh
        let const.lo = const.mid
      else
        let const.hi = const.mid
      end
    end
    destroy $curplot
  end
  setplot const
  let thr[$hs] = 0.5*(lo + hi)
  let tps = thr[$hs]*1e12
  echo "info: UP turns at $&tps ps from start h = $hs"
end

* ---- part 2: HALF over dly in (0, 1.5 T), steps of T/16 ----
alterparam tref = 0.5e-9
foreach k 1 2 3 4 5 6 7 9 10 11 12 13 14 15 17 18 19 20 21 22 23
  let dnew = $k*0.25e-9
  let tfn = 0.5e-9 + dnew
  alterparam tfb = $&tfn
  reset
  tran 20p 12n
  let hv = -100
  meas tran hv find v(half) at=11.9n > /dev/null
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
let offs = 0.5*(thr[0] + thr[1])*1e12
let hyst = (thr[1] - thr[0])*1e12
echo "wrong_decisions = $&nwrong"
echo "offset_ps = $&offs"
echo "hysteresis_ps = $&hyst"
.endc
.end
