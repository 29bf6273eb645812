* ---- bbpd_small.sp: first decisions at small skews, both latch starts ----
* Every point runs twice, the hold latch started at 0 and at 1 by .ic, and the decision read is that of the first
* FB-REF pair after the operating point (DR-14, DR-18). CK is high from the operating point to 0.3 ns, so the UP
* flop takes the start as if it were the previous decision, and then low with both inputs low, the condition of
* every re-arm: the latch's reset must clear the start before the pair, 0.9 ns later. A decision that follows the
* start shows a reset that fails or a state that leaks past it. With the reset, a closer that shuts the latch
* before it has regenerated, or an arbiter that never grants, leaves h = 0: it shows as a wrong decision at the
* FB-first points, not as a start-dependent one.
*
* FB and REF each come from a source through two of the line's own half-stages (benches/dline_half.inc, written by
* spice/dline_gen.py) at the corner's lock code on the drawn line (run CI-5: ss_cold 4, ss_hot 9, tt 24, ff_cold
* 38), picked from the supply and temperature below. Each tap carries what a tap carries in spice/bittap.sp: the
* next half-stage, one sampler, this block's input and 6 fF of wire outside the line (DR-24). The offset in ps is
* an input buffer's trip-point mismatch over the tap's slope, so the edge must be the tap's at every corner; the
* deck prints both 10-90 % rise times. The include is the schematic half-stage, whose edges come out 4 to 7 %
* faster than the drawn line's taps (docs/notes/dr14-bbpd-race.md).
*
* A first run with both sources together aligns CK with REF and measures the stages' own skew (their mismatch),
* which is taken off every point's source skew. Each point measures its skew again at the detector's pins (vdd/2),
* and that skew judges the decision.
*
* Points: sk = +-10, 20, 50, 100, 130, 200 ps, each from h = 0 and h = 1 (24 runs of 4.4 ns). UP is read 0.5 ns
* after CK's first falling edge (it must read the start) and 0.5 ns after the pair's (CK's second); UP = 1 is right
* for FB first (pin skew tf - tr < 0). Every read of the wrong sign counts, the 10 ps points included, and so does
* a failed measurement or a start that UP did not take. A point whose two starts disagree is start-dependent. The
* second decision, after a re-arm and the grant passing to the loser at T/2, is read in benches/bbpd.sp.
* Prints: tap_code, ref_rise_ps, fb_rise_ps, wrong_decisions = N (of 24 reads), start_dependent = N (of 12 points).

.include ../spice/bbpd.sp
.include dline_half.inc

.param per=4n tref=1.2n skw=0 tck=1.7n hinit=0 code=4 tckp=0.3n

vdd vdd 0 {vdd}

* ---- REF: source, the line's two half-stages at the lock code, the tap's own loads ----
vrs rs 0 pulse(0 {vdd} {tref} 100p 100p {per/2-100p} {per})
xra rs  rn  vdd 0 dline_half code={code}
xrb rn  ref vdd 0 dline_half code={code}
* the tap's other loads: the next half-stage, one sampler (D and CK held low), the wire outside the line
xrc ref rx  vdd 0 dline_half code={code}
xrs 0 ref 0 rq vdd 0 sampler
cwr ref 0 6f

* ---- FB: the same, its first edge sk after REF's ----
vfs fs 0 pulse(0 {vdd} {tref+skw} 100p 100p {per/2-100p} {per})
xfa fs  fn  vdd 0 dline_half code={code}
xfb fn  fb  vdd 0 dline_half code={code}
xfc fb  fx  vdd 0 dline_half code={code}
xfs 0 fb 0 fq vdd 0 sampler
cwf fb 0 6f

* ---- CK: 100 ps edges through 200 ohm and 10 fF, rising with REF; high from t = 0 to tckp before that ----
vck ck0 ckp pulse(0 {vdd} {tck} 100p 100p {per/2-100p} {per})
vckp ckp 0 pulse({vdd} 0 {tckp} 100p 100p 1 2)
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

* ---- the corner's lock code on the drawn line (run CI-5), from the supply and temperature ----
let vsup = @vdd[dc]
let tc = $temp
let lcode = 24
if vsup < 1.7
  let lcode = 4
  if tc > 50
    let lcode = 9
  end
end
if vsup > 1.9
  let lcode = 38
end
alterparam code = $&lcode
reset
echo "tap_code = $&lcode"

* ---- calibration, both sources together: CK aligned to REF, the stages' own skew taken off ----
setplot const
let vh = -1
let vd = -1
let s0 = 0
let tckn = 1.7e-9
tran 10p 3.1n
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
let f10 = -1
let f90 = -1
meas tran f10 when v(fb)=$&v10 rise=1 > /dev/null
meas tran f90 when v(fb)=$&v90 rise=1 > /dev/null
let frise = (f90 - f10)*1e12
echo "fb_rise_ps = $&frise"
if (tr1 lt 0) or (tc1 lt 0) or (tf1 lt 0)
  echo "info: calibration failed: CK left at 1.7 ns, no skew correction"
else
  let const.tckn = 1.7e-9 + tr1 - tc1
  let const.s0 = tf1 - tr1
end
let s0ps = const.s0*1e12
echo "info: vdd $&vd V, CK start moved from 1.7 ns to $&tckn s, the stages' own skew $&s0ps ps"
destroy $curplot

* ---- the points: the twelve of each start on one parse ----
* .ic changes only through a reset, which re-reads the deck: a reset a point took over a quarter of the bench's
* CPU (run CIT-1). Between points only the sources' edges move (alter), and every run still starts from its own
* operating point with the latch at its .ic start.
setplot const
* $& passes 6 digits: edge times to about 1 fs
let ckpulse = @vck[pulse]
let ckpulse[2] = $&tckn
let fspulse = @vfs[pulse]
let tref = fspulse[2]
let nwrong = 0
let nbad = 0
let nreads = 0
let ndep = 0
let npts = 0
* the h = 0 decision of each of the 12 skew points
let d0 = vector(12)*0 - 1

foreach hs 0 1
  setplot const
  if $hs eq 1
    let hnew = vd
    alterparam hinit = $&hnew
    reset
  end
  alter @vck[pulse] = ckpulse
  let ipt = 0
  foreach sk -200 -130 -100 -50 -20 -10 10 20 50 100 130 200
    setplot const
    let skn = $sk*1e-12 - s0
    let fspulse[2] = tref + $&skn
    alter @vfs[pulse] = fspulse
    tran 20p 4.4n
    let tf = -100
    let tr = -100
    let up0 = -100
    let up1 = -100
    let tcf0 = -100
    let tcf1 = -100
    meas tran tf when v(fb)=$&vh rise=1 > /dev/null
    meas tran tr when v(ref)=$&vh rise=1 > /dev/null
    meas tran tcf0 when v(ck)=$&vh fall=1 > /dev/null
    meas tran tcf1 when v(ck)=$&vh fall=2 > /dev/null
    if (tcf0 gt 0) and (tcf1 gt 0) and (tcf1 lt 3.9e-9)
      let tu0 = tcf0 + 0.5e-9
      let tu1 = tcf1 + 0.5e-9
      meas tran up0 find v(up) at=$&tu0 > /dev/null
      meas tran up1 find v(up) at=$&tu1 > /dev/null
    end
    let const.nreads = const.nreads + 1
    let u0 = up0 gt const.vh
    if (tf lt -50) or (tr lt -50) or (up0 lt -50) or (up1 lt -50) or (u0 ne $hs)
      let const.nbad = const.nbad + 1
      echo "info: skew $sk ps, start h = $hs: a measurement failed or UP did not take the start"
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
        let const.d0[ipt] = u1
      else
        let dep = (const.d0[ipt] ge 0) and (const.d0[ipt] ne u1)
        if dep gt 0
          let const.ndep = const.ndep + 1
          echo "info: skew $sk ps: the decision depends on the start"
        end
      end
      echo "point: skew $sk ps, at the pins $&sps ps, start h = $hs, UP $&u1"
    end
    destroy $curplot
    setplot const
    let ipt = ipt + 1
  end
end

setplot const
let npts = ipt
let nwrong = nwrong + nbad
echo "info: $&npts points from 2 starts, $&nreads reads, $&nbad failed measurements"
echo "wrong_decisions = $&nwrong"
echo "start_dependent = $&ndep"
.endc
.end
