* bittap lock bench body, included by lock.sp and the clock-duty variants (lock_d45.sp, lock_d55.sp).
* Start-up climb and lock from reset, with IN pulsing from the start: pulses of 8.5 ns high (2.1 T; 8.6 ns
* between the 50 % points) every 13.25 ns (3 T + 5 T/16). Pulse m rises (k + 1/2) T/16 after a clock edge, with
* k = 5 m mod 16, so any 16 in a row fall at the 16 known phases. The 4.75 ns low (1.2 T) keeps each pulse's
* fall in another cycle than the next rise, so no word holds both, and the decode window (cycle - 1 to cycle
* + 2) holds one rise. bittap.measure converts the first 16 rising edges after lock (the pulses before lock are
* not read) and needs, after lock, 16 pulses (53 cycles) plus the words' latency and decode window (5 cycles).
* Writes lock.txt (time, ck, phi0, phi8, rst_n, in_src, q0..q7, code); bittap.measure makes lock_cycles,
* delay_periods, delay_error_ps, codes_after_lock, codes_settled, settled_error_ps and conv_error_lsb. D is PHI0
* edge k to PHI8 edge k, edges counted from the start.
* Run length (DR-10, DR-15): the deck stops itself once the last `settled` cycles all had |D - T| <= 150 ps (the
* row's band, checked every 8 cycles), so each corner runs as long as its own lock needs; the run never goes
* past `lock_cycles_max` cycles of lock plus that window (see the control block).
* Sources: CLK and IN through 200 ohm and 10 fF with 100 ps edges; Q loaded by 5 fF each.
* bypass: devices whose terminals did not move are not evaluated again; D within 0.6 ps of the run without it on
* 60 ns windows at tt and ff_cold. The ff_cold run of record (826 ns, docs/notes/ci-time.md) has it.
.options bypass=1
.include blocks.inc
.include ctrl_cosim.inc
.param duty=0.5

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 1n 100p 100p {duty*4n-100p} 4n)
rclk clks clk 200
cclk clk 0 10f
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
* The phase detector's hold latch gets a defined start (it has no reset; see spice/bbpd.sp)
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

.save v(vdd) v(xdut.ck) v(xdut.phi0) v(xdut.phi8) v(rst_n) v(in_src) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(var0) v(var1) v(var2) v(var3) v(var4) v(var5) v(var6) v(var7) v(var8) v(var9) v(var10) v(var11) v(var12) v(var13) v(var14) v(var15) v(var16) v(var17) v(var18) v(var19) v(var20) v(var21) v(var22) v(var23) v(var24) v(var25) v(var26) v(var27) v(var28) v(var29) v(var30) v(var31) v(var32) v(var33) v(var34) v(var35) v(var36) v(var37) v(var38) v(var39)
.control
set num_threads=1
* Step control: trtol 1 (ngspice's own for a deck with XSPICE devices) and a 40 ps step limit. xtrtol = 7 with
* a 20 ps limit took 26 % fewer iterations on a 60 ns window at ff_cold, but the whole run from reset there was
* no cheaper (docs/notes/ci-time.md); xtrtol = 7 alone moves D by 3 ps and more, which the locked delay can't take.
set wr_singlescale
set wr_vecnames
* lock_cycles_max: the latest lock, in cycles from reset release, that the run leaves room for. ff_cold, the
* slowest corner, locked at 141 cycles in CI-1 (README); the line is being re-centred, which moves each corner's
* lock by some cycles, so 30 cycles of margin. A corner that locks later fails the bench (fewer than 16 edges
* after lock), it is never passed short. The lock_time row's own limit is 200.
let lock_cycles_max = 171
* settled: cycles with |D - T| <= 150 ps that end the run: 53 cycles of 16 pulses after lock, 5 for the words'
* latency and decode window, 2 spare; checked up to the last cycle that is surely complete (2 before the end).
let settled = 60
let tper = 4e-9
let band = 150e-12
let trel = 10e-9
let tstop = trel + (lock_cycles_max + settled + 4)*tper
let tnext = trel + (settled + 40)*tper
let vth = 0.9
stop when time > $&tnext
tran 40p $&tstop
let going = 1
while going > 0
  let n = length(time)
  if time[n-1] >= tstop - tper
    let going = 0
  else
    let vth = 0.5*v(vdd)[0]
    let klast = floor((time[n-1] - 1e-9)/tper) - 2
    let ok = 1
    let k = klast
    while (ok > 0) and (k > klast - settled)
      let t0 = -1
      let t8 = -1
      meas tran t0 when v(xdut.phi0)=$&vth rise=$&k > /dev/null
      meas tran t8 when v(xdut.phi8)=$&vth rise=$&k > /dev/null
      if abs(t8 - t0 - tper) > band
        let ok = 0
      end
      let k = k - 1
    end
    if ok > 0
      echo "info: locked and settled for $&settled cycles up to PHI0 edge $&klast; run stopped at $&tnext s"
      let going = 0
    else
      let tnext = tnext + 8*tper
      delete all
      if tnext < tstop
        stop when time > $&tnext
      end
      resume
    end
  end
end
let vth = 0.5*v(vdd)[0]
let code = (v(var0) lt vth) + (v(var1) lt vth) + (v(var2) lt vth) + (v(var3) lt vth) + (v(var4) lt vth) + (v(var5) lt vth) + (v(var6) lt vth) + (v(var7) lt vth) + (v(var8) lt vth) + (v(var9) lt vth)
let code = code + (v(var10) lt vth) + (v(var11) lt vth) + (v(var12) lt vth) + (v(var13) lt vth) + (v(var14) lt vth) + (v(var15) lt vth) + (v(var16) lt vth) + (v(var17) lt vth) + (v(var18) lt vth) + (v(var19) lt vth)
let code = code + (v(var20) lt vth) + (v(var21) lt vth) + (v(var22) lt vth) + (v(var23) lt vth) + (v(var24) lt vth) + (v(var25) lt vth) + (v(var26) lt vth) + (v(var27) lt vth) + (v(var28) lt vth) + (v(var29) lt vth)
let code = code + (v(var30) lt vth) + (v(var31) lt vth) + (v(var32) lt vth) + (v(var33) lt vth) + (v(var34) lt vth) + (v(var35) lt vth) + (v(var36) lt vth) + (v(var37) lt vth) + (v(var38) lt vth) + (v(var39) lt vth)
let ck = v(xdut.ck)
let phi0 = v(xdut.phi0)
let phi8 = v(xdut.phi8)
wrdata lock.txt ck phi0 phi8 v(rst_n) v(in_src) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) code
quit
.endc
