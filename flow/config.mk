# ==== config.mk: dll_ctrl through the stock flow on sky130hd ====

FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = dll_ctrl
export DESIGN_NICKNAME = dll_ctrl
export PLATFORM        = sky130hd

# The kit's clock gate stands in for rtl/clock_gate.sv
export VERILOG_FILES = $(FLOW_ROOT)/../rtl/dll_ctrl.sv $(FLOW_ROOT)/clock_gate.v
export SDC_FILE      = $(FLOW_ROOT)/dll_ctrl.sdc

# Repair at both ends: ss -40 C 1.60 V is the kit's slowest Liberty, ff -40 C 1.95 V its fastest
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# Margins so that the corner-by-corner timing keeps some slack
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10

# Clock tree: no latency balancing and no dummy loads. Balanced, the tree delayed the seven ungated sinks by four
# delay buffers to match the gate's subtree (17 clkbuf_4, the controller 0.32 mW at tt); unbalanced, the few paths
# from ungated to gated flops take hold buffers, which switch rarely (8 clkbuf_2, 0.20 mW).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
                  -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2}

# Port budgets sourced again once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL          = $(FLOW_ROOT)/post_cts.tcl
export BITTAP_SDC            = $(SDC_FILE)

# Port buffers: the stock choice is the delay cell clkdlybuf4s15
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# No buffer above drive 8 in repair: the register groups' direction selects turn with UP, and a turn through a
# buf_12 charges the buffer's own gates and inner nodes on top of the load.
export DONT_USE_CELLS = sky130_fd_sc_hd__buf_12 sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__bufbuf_16 \
                        sky130_fd_sc_hd__clkbuf_16

# Pins on the top and bottom edges only, on met2: a met3 pin on a side edge, beside its port buffer, left a met3
# stub under the layer's minimum area (m3.6) in some routes
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
