* ---- lock.inc: whole circuit from reset, lock and conversion ----
* bypass: D within 0.6 ps of the run without it on 60 ns windows at tt and ff_cold (docs/notes/ci-time.md).
.options bypass=1
.include blocks.inc
.include ctrl_cosim.inc
.param duty=0.5

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 1n 100p 100p {duty*4n-100p} 4n)
rclk clks clk 200
cclk clk 0 10f
* IN from the start: 8.5 ns high (2.1 T) every 13.25 ns (3 T + 5 T/16). Pulse m rises (k + 1/2) T/16 after a clock
* edge, with k = 5 m mod 16, so any 16 in a row fall at the 16 known phases, and the 4.75 ns low keeps each pulse's
* fall in another cycle than the next rise.
vin in_src 0 pulse(0 {vdd} 1.125n 100p 100p 8.5n 13.25n)
rin in_src in 200
cin in 0 10f
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
vload load 0 0
vlc0 lc0 0 0
vlc1 lc1 0 0
vlc2 lc2 0 0
vlc3 lc3 0 0
vlc4 lc4 0 0
vlc5 lc5 0 0
* The phase detector's hold latch gets a defined start (its reset acts only at a re-arm with CK low; spice/bbpd.sp)
.ic v(xdut.xpd.h)=0 v(xdut.xpd.hb)={vdd}
xdut clk in q0 q1 q2 q3 q4 q5 q6 q7 ckc up half var0 var1 var2 var3 var4 var5 var6 var7 var8 var9 var10 var11 var12 var13 var14 var15 var16 var17 var18 var19 var20 var21 var22 var23 var24 var25 var26 var27 var28 var29 var30 var31 var32 var33 var34 var35 var36 var37 var38 var39 vdd 0 bittap
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f

.save v(vdd) v(xdut.ck) v(xdut.phi0) v(xdut.phi8) v(rst_n) v(in_src) v(half) v(locked) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(var0) v(var1) v(var2) v(var3) v(var4) v(var5) v(var6) v(var7) v(var8) v(var9) v(var10) v(var11) v(var12) v(var13) v(var14) v(var15) v(var16) v(var17) v(var18) v(var19) v(var20) v(var21) v(var22) v(var23) v(var24) v(var25) v(var26) v(var27) v(var28) v(var29) v(var30) v(var31) v(var32) v(var33) v(var34) v(var35) v(var36) v(var37) v(var38) v(var39)
.control
set num_threads=1
* trtol 1 (ngspice's own for a deck with XSPICE devices) and a 40 ps step limit: xtrtol = 7 moves D by 3 ps and
* more, which the locked delay can't take (docs/notes/ci-time.md)
set wr_singlescale
set wr_vecnames

* ---- run length ----
* window: cycles read after the lock event, 16 pulses (53 cycles) and the words' latency and decode window (5)
* with 6 spare. The run ends 3.5 cycles after the window, and never later than the window after cycle 200 from
* the reset release (the lock_time row's limit): a run with no event by then fails the bench, never passes short.
let window = 64
let tper = 4e-9
let trel = 10e-9
let tstop = trel + (200 + window + 4)*tper
let tend = tstop
let tnext = trel + 40*tper
let boost = 12

* ---- event search state ----
* Lock is an event the rows don't judge (DR-20): the first reversal of the register's direction among the tracking
* steps, the climb and the twelve boost steps left out. The boost starts at the first step taken while HALF read low
* at the PHI0 edge before it, which is when the controller's synchronised HALF reads 0. The run ends a fixed count
* of cycles after that event (`window`), never on a figure. The controller's own locked output must rise with it.
* kread: the next PHI0 edge whose mid-cycle code is read; nsteps counts steps from the boost's first
let kread = 1
let tprev = -1
let cprev = -1
let nsteps = 0
let lastdir = 0
let kev = -1

stop when time > $&tnext
tran 40p $&tstop
let going = 1
while going > 0
  let n = length(time)
  let vth = 0.5*v(vdd)[0]
  let klast = floor((time[n-1] - 1e-9)/tper) - 2
  if kev lt 0
    let code = (v(var0) lt vth) + (v(var1) lt vth) + (v(var2) lt vth) + (v(var3) lt vth) + (v(var4) lt vth) + (v(var5) lt vth) + (v(var6) lt vth) + (v(var7) lt vth) + (v(var8) lt vth) + (v(var9) lt vth)
    let code = code + (v(var10) lt vth) + (v(var11) lt vth) + (v(var12) lt vth) + (v(var13) lt vth) + (v(var14) lt vth) + (v(var15) lt vth) + (v(var16) lt vth) + (v(var17) lt vth) + (v(var18) lt vth) + (v(var19) lt vth)
    let code = code + (v(var20) lt vth) + (v(var21) lt vth) + (v(var22) lt vth) + (v(var23) lt vth) + (v(var24) lt vth) + (v(var25) lt vth) + (v(var26) lt vth) + (v(var27) lt vth) + (v(var28) lt vth) + (v(var29) lt vth)
    let code = code + (v(var30) lt vth) + (v(var31) lt vth) + (v(var32) lt vth) + (v(var33) lt vth) + (v(var34) lt vth) + (v(var35) lt vth) + (v(var36) lt vth) + (v(var37) lt vth) + (v(var38) lt vth) + (v(var39) lt vth)
  end
  while (kev lt 0) and (kread le klast)
    let tk = -1
    let cnow = -1
    meas tran tk when v(xdut.phi0)=$&vth rise=$&kread > /dev/null
    let tmid = tk + tper/2
    meas tran cnow find code at=$&tmid > /dev/null
    if (cprev ge 0) and (cnow ne cprev)
      let dir = 2*(cnow gt cprev) - 1
      if nsteps gt 0
        let nsteps = nsteps + 1
        if (nsteps gt boost + 1) and (dir ne lastdir)
          let kev = kread
          let tend = tk + (window + 3.5)*tper
          echo "info: lock event at PHI0 edge $&kev (code $&cprev to $&cnow, step $&nsteps from the boost's first)"
        end
      else
        let hv = -1
        meas tran hv find v(half) at=$&tprev > /dev/null
        if hv lt vth
          let nsteps = 1
        end
      end
      let lastdir = dir
    end
    let cprev = cnow
    let tprev = tk
    let kread = kread + 1
  end
  if time[n-1] >= tend - tper/4
    let going = 0
  else
    let tnext = tnext + 8*tper
    if tnext > tend
      let tnext = tend
    end
    delete all
    stop when time > $&tnext
    resume
  end
end
if kev lt 0
  echo "info: no lock event by $&tstop s"
end
let vth = 0.5*v(vdd)[0]
let code = (v(var0) lt vth) + (v(var1) lt vth) + (v(var2) lt vth) + (v(var3) lt vth) + (v(var4) lt vth) + (v(var5) lt vth) + (v(var6) lt vth) + (v(var7) lt vth) + (v(var8) lt vth) + (v(var9) lt vth)
let code = code + (v(var10) lt vth) + (v(var11) lt vth) + (v(var12) lt vth) + (v(var13) lt vth) + (v(var14) lt vth) + (v(var15) lt vth) + (v(var16) lt vth) + (v(var17) lt vth) + (v(var18) lt vth) + (v(var19) lt vth)
let code = code + (v(var20) lt vth) + (v(var21) lt vth) + (v(var22) lt vth) + (v(var23) lt vth) + (v(var24) lt vth) + (v(var25) lt vth) + (v(var26) lt vth) + (v(var27) lt vth) + (v(var28) lt vth) + (v(var29) lt vth)
let code = code + (v(var30) lt vth) + (v(var31) lt vth) + (v(var32) lt vth) + (v(var33) lt vth) + (v(var34) lt vth) + (v(var35) lt vth) + (v(var36) lt vth) + (v(var37) lt vth) + (v(var38) lt vth) + (v(var39) lt vth)
let ck = v(xdut.ck)
let phi0 = v(xdut.phi0)
let phi8 = v(xdut.phi8)
wrdata lock.txt ck phi0 phi8 v(rst_n) v(in_src) v(half) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) code v(locked)
quit
.endc
