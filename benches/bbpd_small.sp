bbpd_small bench: the phase detector's first decision at small skews, from both starts of the hold latch
*
* DR-14 and DR-18. The hold latch raced the closer: with REF already high when FB's grant
* arrived, the closer shut the latch before it had regenerated, and a latch that started at
* 0 fell back to 0 although FB led. The race does not depend on the lead (up to about
* 130 ps), only on the latch's start; so every point here runs twice, the hold latch
* started at 0 and at 1 by .ic, and the first FB-REF pair after the operating point is the
* decision that is read.
*
* Inputs: one source each, through a stage shaped like the line's last half-stage: the
* line's inverter (nfet 3 / pfet 6 um), res_high_po 0.35 x 3 um and two 2.4 x 1 um nfet gates
* (about 30 fF). The drawn line's taps rise in 10-90 % times of about 470 ps at ss_cold near
* its lock code (3) and 670 ps at ff_cold near its (37) (the extracted line, re-centred;
* docs/notes/dr11-recentre.md); this stage gives about the ss_cold figure (the deck prints
* ref_rise_ps). The first cut's stage (inverter 1/2 um, res_high_po 0.35 x 12 um) made edges
* of 1.1 to 1.5 ns, two to three times slower than the taps, which scales the input
* buffers' trip-point mismatch into two to three times the offset the line's taps give; the
* skew sweep of benches/bbpd.sp keeps those slower edges. Both taps start low (the
* arbiter's grants off, the closer open); REF's first rising edge is the source's edge at
* tref, FB's at tref + sk: these two edges are the first pair. A first run with both
* sources together measures the two stages' own skew (their mismatch, in a mismatch
* sample) and takes it off every point's source skew; each point still measures its skew
* at the detector's pins (vdd/2), and that is the skew that judges the decision.
*
* Points: sk = +-10, 20, 50, 100, 130, 200 ps; each from h = 0 and h = 1: 24 runs of 3.8 ns.
* UP is read after the falling CK edge of the first pair: the decision from the forced
* start. UP = 1 is right for FB first (pin skew tf - tr < 0). Each read of the wrong sign
* is a wrong decision, whatever the skew's size (the 10 ps points included: a wrong one
* there may be the offset, whose budget is 15 ps, and is reported, not dropped); a failed
* measurement counts as a wrong decision. A point whose decision differs between the two
* starts is also counted as start-dependent. The second decision, after a re-arm and the
* grant passing to the loser at T/2, is read at every point of benches/bbpd.sp, at every
* corner; it is left out here to keep the 20 seeds within CI's budget.
* Prints: wrong_decisions = N (of 24 reads), start_dependent = N (of 12 points).
*
* CK rises with REF at vdd/2 (aligned in the same first run, 2.5 ns), as the retime
* clock follows PHI0 within +-0.3 ns (DR-5); UP is read by the detector's flop on the
* falling CK edge, T/2 after REF.

.include ../spice/bbpd.sp

.param per=4n tref=0.6n skw=0 tck=1.1n hinit=0

vdd vdd 0 {vdd}

* ---- REF: source, line-stage-like shaping, tap node ----
vrs rs 0 pulse({vdd} 0 {tref} 100p 100p {per/2-100p} {per})
xrn ro rs 0   0   sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp ro rs vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrr ro ref 0 sky130_fd_pr__res_high_po w=0.35 l=3
xrc1 0 ref 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrc2 0 ref 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ---- FB: the same, its first edge sk after REF's ----
vfs fs 0 pulse({vdd} 0 {tref+skw} 100p 100p {per/2-100p} {per})
xfn fo fs 0   0   sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfp fo fs vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfr fo fb 0 sky130_fd_pr__res_high_po w=0.35 l=3
xfc1 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfc2 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ---- CK: 100 ps edges through 200 ohm and 10 fF, rising with REF ----
vck ck0 0 pulse(0 {vdd} {tck} 100p 100p {per/2-100p} {per})
rck ck0 ck 200
cck ck 0 10f

xpd fb ref ck up half vdd 0 bbpd
cup up 0 5f
chf half 0 5f

* the hold latch's start, 0 or 1 (both are run at every point)
.ic v(xpd.h)={hinit} v(xpd.hb)={vdd-hinit}

.control
set num_threads=1
save v(fb) v(ref) v(ck) v(up) v(vdd)

* ---- calibration, FB and REF sources together: REF's first edge aligns CK, and the two
* ---- stages' own skew (their mismatch) is taken off every point's source skew ----
setplot const
let vh = -1
let vd = -1
let s0 = 0
tran 10p 2.5n
let vdm = -1
meas tran vdm find v(vdd) at=0.3n > /dev/null
let const.vd = vdm
let const.vh = vdm/2
let tr1 = -1
let tf1 = -1
let tc1 = -1
meas tran tr1 when v(ref)=$&vh rise=1 > /dev/null
meas tran tf1 when v(fb)=$&vh rise=1 > /dev/null
meas tran tc1 when v(ck)=$&vh rise=1 > /dev/null
let r10 = -1
let r90 = -1
let v10 = 0.1*vdm
let v90 = 0.9*vdm
meas tran r10 when v(ref)=$&v10 rise=1 > /dev/null
meas tran r90 when v(ref)=$&v90 rise=1 > /dev/null
let rrise = (r90 - r10)*1e12
echo "ref_rise_ps = $&rrise"
let tckn = 1.1e-9 + tr1 - tc1
if (tr1 lt 0) or (tc1 lt 0) or (tf1 lt 0)
  let tckn = 1.1e-9
  echo "info: calibration failed: CK left at 1.1 ns, no skew correction"
else
  let const.s0 = tf1 - tr1
end
alterparam tck = $&tckn
let s0ps = const.s0*1e12
echo "info: vdd $&vd V, CK start moved from 1.1 ns to $&tckn s, the stages' own skew $&s0ps ps"
destroy $curplot

setplot const
let nwrong = 0
let nbad = 0
let nreads = 0
let ndep = 0
let npts = 0
let d0 = -1

foreach sk -200 -130 -100 -50 -20 -10 10 20 50 100 130 200
  setplot const
  let skn = $sk*1e-12 - s0
  alterparam skw = $&skn
  let d0 = -1
  foreach hs 0 1
    setplot const
    let hnew = $hs*vd
    alterparam hinit = $&hnew
    reset
    tran 20p 3.8n
    let tf = -100
    let tr = -100
    let up1 = -100
    let tcf1 = -100
    meas tran tf when v(fb)=$&vh rise=1 > /dev/null
    meas tran tr when v(ref)=$&vh rise=1 > /dev/null
    meas tran tcf1 when v(ck)=$&vh fall=1 > /dev/null
    if (tcf1 gt 0) and (tcf1 lt 3.3e-9)
      let tu1 = tcf1 + 0.5e-9
      meas tran up1 find v(up) at=$&tu1 > /dev/null
    end
    let const.nreads = const.nreads + 1
    if (tf lt -50) or (tr lt -50) or (up1 lt -50)
      let const.nbad = const.nbad + 1
      echo "info: skew $sk ps, start h = $hs: a measurement failed"
    else
      let s = tf - tr
      let sps = s*1e12
      let want = s lt 0
      let u1 = up1 gt const.vh
      if u1 ne want
        let const.nwrong = const.nwrong + 1
        echo "info: wrong UP at skew $sk ps, start h = $hs"
      end
      if $hs eq 0
        let const.d0 = u1
      else
        let dep = (const.d0 ge 0) and (const.d0 ne u1)
        if dep gt 0
          let const.ndep = const.ndep + 1
          echo "info: skew $sk ps: the decision depends on the start"
        end
      end
      echo "point: skew $sk ps, at the pins $&sps ps, start h = $hs, UP $&u1"
    end
    destroy $curplot
  end
  let const.npts = const.npts + 1
end

setplot const
let nwrong = nwrong + nbad
echo "info: $&npts points from 2 starts, $&nreads reads, $&nbad failed measurements"
echo "wrong_decisions = $&nwrong"
echo "start_dependent = $&ndep"
.endc
.end
