bittap lock bench with the phase detector's hold latch started at 1 (DR-18)
* lock.inc starts the hold latch at 0 (h = 0, hb = vdd, by .ic); the later .ic here starts it at 1 instead (ngspice
* takes the last .ic of a node). Lock from reset must not depend on that start: run once at ss_cold and ff_cold,
* outside CI (make latch1, signoff/extra/latch1.toml), and recorded in docs/notes/outside-ci-runs.md.
.include lock.inc
.ic v(xdut.xpd.h)={vdd} v(xdut.xpd.hb)=0
.end
