# rtl.mk: builds the controller's d_cosim library for the whole-circuit decks.
# Included by the top Makefile; run from the project root (also: make -f rtl/rtl.mk rtl).
#
#   build/rtl/dll_ctrl_cosim.so   dll_ctrl behind the d_cosim wrapper (Verilator)
#
# vlnggen (ngspice's Verilator script) names its output after the first source
# ending in ".v"; with .sv sources it writes "_obj_dir" and ".so" in the current
# directory, so the build runs in build/rtl/ and renames the library.
# The port tables it generates are checked against the wrapper's order
# (in_vec; status, out_hi, out_lo): a reordered port would scramble the VAR lines.
# No -march=native: gcc 12.2 miscompiles under it on some hosts.

# A fragment: it leaves the including Makefile's default goal as it was.
RTL_GOAL    := $(.DEFAULT_GOAL)

RTL_DIR     := rtl
RTL_BUILD   := build/rtl
RTL_SRC     := $(RTL_DIR)/dll_ctrl_cosim.sv $(RTL_DIR)/dll_ctrl.sv $(RTL_DIR)/clock_gate.sv
RTL_COSIM   := $(RTL_BUILD)/dll_ctrl_cosim.so
RTL_OBJ     := $(RTL_BUILD)/_obj_dir
RTL_VLFLAGS := --top-module dll_ctrl_cosim

.PHONY: rtl
rtl: $(RTL_COSIM)

$(RTL_COSIM): $(RTL_SRC) $(RTL_DIR)/rtl.mk
	rm -rf $(RTL_OBJ) $(RTL_BUILD)/.so $@
	mkdir -p $(RTL_BUILD)
	cd $(RTL_BUILD) && ngspice -b -- vlnggen $(RTL_VLFLAGS) $(abspath $(RTL_SRC)) > vlnggen.log 2>&1
	test -s $(RTL_BUILD)/.so || { echo "rtl: vlnggen failed, see $(RTL_BUILD)/vlnggen.log"; exit 1; }
	printf 'VL_DATA(16,in_vec,10,0)\nVL_DATA(8,status,6,0)\n' > $(RTL_BUILD)/ports.want
	printf 'VL_DATA(,out_hi,19,0)\nVL_DATA(,out_lo,19,0)\n' >> $(RTL_BUILD)/ports.want
	grep -h VL_DATA $(RTL_OBJ)/inputs.h $(RTL_OBJ)/outputs.h | tr -d ' ' > $(RTL_BUILD)/ports.got
	cmp -s $(RTL_BUILD)/ports.want $(RTL_BUILD)/ports.got || \
	  { echo "rtl: d_cosim port order changed, see $(RTL_BUILD)/ports.got"; exit 1; }
	mv $(RTL_BUILD)/.so $@

.DEFAULT_GOAL := $(RTL_GOAL)
