# bittap: build, simulate and sign off.
#   make        build everything from source (the controller's d_cosim library and its cell netlist; the line's
#               netlist; the line's GDS)
#   make sim    the whole circuit at tt: lock from reset and conversion figures (signoff sim ... lock)
#   make test   build, pytest, then `signoff run` on each configuration in signoff/
#   make ctrl   the controller's bench around the model with each corner's parameters, and its reset test
#   make plot   docs/lock_tt.png from the lock bench's saved run at tt (run `make sim` first)
#   make model-records   the model's code density and double-shot records at four corners, docs/model_records.png
#   make line-plot       docs/line_delay.png from a `signoff run signoff/dline.toml`'s line runs
#   make docs/dline_layout.png   a picture of the drawn line, from its GDS (KLayout's LayoutView)
#   make ctrl-power      the controller's supply at tt by activity and by cell class (signoff/extra/ctrl_power.toml),
#               outside CI, recorded in docs/notes/power.md
#   make design lock from reset with a 45 % and a 55 % clock duty at ff_cold (signoff/extra/design.toml): outside
#               CI, whose time can't hold them; results recorded (the line at every code is in CI: signoff/dline.toml)
PYTHON  ?= python3
# KLayout's Python (klayout.db) for the layout script
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim test pytest signoff plot model-records line-plot design crossings dr13 latch1 ctrl ctrl-power \
        clean
all: build

include rtl/rtl.mk

build: rtl spice/dline.sp build/gds/dline.gds build/ctrl/dll_ctrl.sp

# The controller as the kit's cells, for the power bench: the stock flow to the routed block (about 2 CPU-minutes on
# two cores), then its netlist and routed wiring as one SPICE subcircuit. Port order as benches/ctrl_cells.inc's.
CTRL_PORTS := clk rst_n up half load load_code[5:0] var_line[39:0] locked code[5:0]
CTRL_ROUTED := build/ctrl/flow/results/sky130hd/dll_ctrl/base
build/ctrl/dll_ctrl.sp: rtl/dll_ctrl.sv $(wildcard flow/*) bittap/flow.py bittap/cell_netlist.py
	$(PYTHON) -m bittap.flow route build/ctrl/flow
	$(PYTHON) -m bittap.cell_netlist $(CTRL_ROUTED)/6_final.v $(CTRL_ROUTED)/6_final.spef "$(CTRL_PORTS)" $@

# The same routed block with its clock tree and gates, its flops and the rest each on its own supply (vclock,
# vflop, vlogic inside the subcircuit), for the power split
build/ctrl/dll_ctrl_split.sp: build/ctrl/dll_ctrl.sp
	$(PYTHON) -m bittap.cell_netlist --split clk $(CTRL_ROUTED)/6_final.v $(CTRL_ROUTED)/6_final.spef "$(CTRL_PORTS)" $@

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

ctrl:
	$(PYTHON) -m bittap.ctrl build/ctrl_bench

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

# The controller's supply at tt by activity and by cell class (benches/ctrl_power.sp), once, recorded
ctrl-power: build/ctrl/dll_ctrl.sp build/ctrl/dll_ctrl_split.sp
	signoff sim signoff/extra/ctrl_power.toml ctrl_power --corner tt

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

# The model's long records outside CI: code density and double-shot, four records of 50000 edges a corner with
# model/params/CORNER.sv, to docs/model_records.png and a table on stdout (recorded in docs/notes/model.md)
model-records:
	$(PYTHON) -m bittap.model_records build/model-records docs

# D(code) at four corners from the line bench's runs on the drawn line (signoff/dline.toml), to docs/line_delay.png
LINE_RUNS ?= build/signoff/dline/spec/line
line-plot:
	$(PYTHON) -m bittap.plot_line docs/line_delay.png $(foreach c,tt ss_hot ss_cold ff_cold,$(c)=$(LINE_RUNS)/$(c)/line.txt)

clean:
	rm -rf build
