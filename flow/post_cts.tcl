# Timing repair after the clock tree

# Add the octet clocks
set ::clock_tree_built 1
read_sdc $::env(FLOW_CONSTRAINT)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Bound the setup repair
# The Johnson loops of the lap counters can't meet the tap period at the slow
# library with any flop of the library, so an unbounded repair runs for tens of
# minutes with little gain.
log_cmd repair_timing -setup -repair_tns $::env(TNS_END_PERCENT) -max_iterations 40 \
  -skip_last_gasp -match_cell_footprint -verbose

# Repair hold with margin
log_cmd repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -match_cell_footprint -verbose

# Legalize the new buffers
detailed_placement
check_placement -verbose
