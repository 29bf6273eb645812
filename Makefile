# bittap: build, simulate and sign off.
#   make        build everything from source (the controller's d_cosim library; the line's netlist; the line's GDS)
#   make sim    the whole circuit at tt: lock from reset and conversion figures (signoff sim ... lock)
#   make test   build, pytest, then `signoff run` on each configuration in signoff/
#   make plot   docs/lock_tt.png from the lock bench's saved run at tt (run `make sim` first)
#   make docs/dline_layout.png   a picture of the drawn line, from its GDS (KLayout's LayoutView)
#   make design lock from reset with a 45 % and a 55 % clock duty at ff_cold (signoff/extra/design.toml): outside
#               CI, whose time can't hold them; results recorded (the line at every code is in CI: signoff/dline.toml)
PYTHON  ?= python3
# KLayout's Python (klayout.db) for the layout script
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim test pytest signoff plot design crossings dr13 latch1 clean
all: build

include rtl/rtl.mk

build: rtl spice/dline.sp build/gds/dline.gds

# The line's netlist is generated; the committed file must equal the generator's output (tests/test_netlists.py).
spice/dline.sp: spice/dline_gen.py
	$(PYTHON) spice/dline_gen.py $@

# The drawn line: every size comes from the generator, so the GDS follows a re-centring (never committed).
build/gds/dline.gds: layout/dline.py spice/dline_gen.py
	$(PYTHON_EXE) layout/dline.py $@

docs/dline_layout.png: build/gds/dline.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=build/gds/dline.gds -rd png=$@

sim: build
	signoff sim signoff/bittap.toml lock --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side (the longest whole-circuit run sets the wall time, and the drawn line's
# benches fill the cores meanwhile); each one's output is printed whole when all have ended, and any failure fails.
signoff: build
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; done; \
	status=0; for entry in $$pids; do pid=$${entry%%:*}; name=$${entry#*:}; \
	  if wait $$pid; then echo "== signoff run $$name: exit 0"; else echo "== signoff run $$name: FAILED"; status=1; fi; \
	  cat build/logs/signoff-$$name.log; done; exit $$status

test: build pytest signoff

design: build
	signoff run signoff/extra/design.toml

# The crossings (fast and hot at low supply; passives against transistors): line, bbpd and lock, once, recorded
crossings: build
	signoff run signoff/extra/crossings.toml

# DR-18: lock from reset with the phase detector's hold latch started at 1, at ss_cold and ff_cold, once, recorded
latch1: build
	signoff run signoff/extra/latch1.toml -j 2

# DR-13: the drawn line with its extracted capacitors x 1.14 at ss_cold and x 0.86 at ff_cold, once, recorded
dr13: build
	signoff extract signoff/dline.toml dline --to build/dr13
	$(PYTHON) layout/scale_caps.py build/dr13/dline.spice build/dr13/dline_hi.spice 1.14
	$(PYTHON) layout/scale_caps.py build/dr13/dline.spice build/dr13/dline_lo.spice 0.86
	signoff sim signoff/extra/dr13.toml line --corner ss_cold -D scale=hi --out build/signoff/dr13.hi
	signoff sim signoff/extra/dr13.toml line --corner ff_cold -D scale=lo --out build/signoff/dr13.lo

plot:
	$(PYTHON) -m bittap.plot_lock build/signoff/bittap.sim.lock/spec docs/lock_tt.png

clean:
	rm -rf build
