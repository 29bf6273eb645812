# ==== timing.tcl: the routed controller timed at one corner ====

foreach name {ODB SPEF LIB SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts "timing: $name is not set or not readable"
    exit 1
  }
}

# One Liberty, the routed parasitics, the committed SDC with the tree built
# The SPEF is read twice: first so that the SDC's mean clock arrival counts the routed wires, then again after the
# SDC, because OpenSTA times a load or driver set after the parasitics wrongly until they are read again.
read_db $::env(ODB)
read_liberty $::env(LIB)
read_spef $::env(SPEF)
set ::clock_tree_built 1
source $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Constraints as read
puts "check_setup: begin"
set clean [check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints -multiple_clock -no_clock \
             -loops -generated_clocks]
puts "check_setup: end"
puts "check_setup_clean = $clean"

# Slew, capacitance and fanout
puts "violators: begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "violators: end"
puts "max_slew_violators = [sta::max_slew_violation_count]"
puts "max_capacitance_violators = [sta::max_capacitance_violation_count]"
puts "max_fanout_violators = [sta::max_fanout_violation_count]"

# Worst paths, clocks expanded
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout input_pin} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout input_pin} -digits 4
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end

# Derate on the slowest cell arc of the worst path that has one: its timed delay over the delay calculator's
proc show_derate {side name} {
  foreach end [find_timing_paths -path_delay $side -sort_by_slack -group_path_count 10] {
    set points [get_property $end points]
    set calculated 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
      set from [lindex $points [expr {$i - 1}]]
      set to [lindex $points $i]
      if {![regexp {^\S+ \S+ ([v^])(?:max|min) } [$to tag] -> mark]} continue
      set transition [expr {$mark eq "^" ? "rise" : "fall"}]
      # One arc set only: a non-unate cell such as an XOR has two to each output edge
      set edges [get_timing_edges -from [get_property $from pin] -to [get_property $to pin]]
      if {[llength $edges] != 1 || [string match "* wire" [get_property $edges full_name]]} continue
      set delay [get_property $edges delay_${side}_$transition]
      if {$delay > $calculated} {
        set calculated $delay
        set timed [expr {[get_property $to arrival] - [get_property $from arrival]}]
        set arc [get_property $edges full_name]
      }
    }
    if {$calculated > 0.0} {
      puts [format "derate arc %s (path to %s): %.4f ns timed, %.4f ns calculated" $arc \
              [get_full_name [get_property $end endpoint]] $timed $calculated]
      puts [format "derate_%s = %.4f" $name [expr {$timed / $calculated}]]
      return
    }
  }
  puts "timing: no cell arc on the worst $side paths"
  exit 1
}
show_derate max late
show_derate min early

# Figures
puts "period_ns = [sta::format_time [[sta::find_clock clk] period] 4]"
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "timing: done"
exit 0
