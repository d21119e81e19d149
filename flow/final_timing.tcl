# Routed timing at one corner

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# Constrain as after the clock tree
set ::clock_tree_built 1
read_sdc $::env(FLOW_CONSTRAINT)
set_propagated_clock [all_clocks]

# Print the worst slack of a check
proc print_worst {name delay args} {
  set ends [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack {*}$args]
  if {[llength $ends] == 0} {
    error "no timed path for $name"
  }
  set slack [get_property [lindex $ends 0] slack]
  puts "timing $::env(FLOW_CORNER) $name $slack"
}

print_worst setup max
print_worst hold min
print_worst tap_setup max -to [get_clocks {x_tap y_tap *_octet*}]

# Keep the worst paths for the log
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay max -to [get_clocks {x_tap y_tap}] -format full_clock_expanded
