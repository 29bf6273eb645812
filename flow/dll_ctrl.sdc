# ==== dll_ctrl.sdc: the controller's 250 MHz constraints ====

# Clock: CKC from the clock buffer
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {rst_n up half load load_code[*]}]
set_load 0.004 [get_ports {var_line[*] locked code[*]}]

# Port delays count from the mean clock arrival at the registers once the tree is built (signoff's helper)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# load and load_code come from the host's own clk flops: a quarter period for its clock-to-Q and wire
set_input_delay {*}$outside -max 1.0 [get_ports {load load_code[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {load load_code[*]}]

# up and half change on the falling CK edge, asynchronous to clk: each enters one synchroniser flop, so only a
# bound on the wire to it is kept, and no hold. The zero input delay on clk makes those flops timed endpoints; the
# max delay replaces its setup check.
set_input_delay -clock clk 0.0 [get_ports {up half}]
set_max_delay -ignore_clock_latency 1.0 -from [get_ports {up half}]
set_false_path -hold -from [get_ports {up half}]

# rst_n only clears the two-flop reset synchroniser, whose release is retimed to clk. Its zero input delay on clk
# only gives the port a clock; the max delay sets the bound.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 1.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The VAR lines must settle within half a period, before the line's next clean edge (DR-4)
set_output_delay {*}$outside -max 2.0 [get_ports {var_line[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {var_line[*]}]

# locked and code are read through the host's two-flop synchroniser, which the Gray code makes safe at any moment:
# each must settle within the period, so that a read one cycle after a step sees the new position
set_output_delay {*}$outside -max 0.0 [get_ports {locked code[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {locked code[*]}]
