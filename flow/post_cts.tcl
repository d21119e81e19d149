# Timing repair after the clock tree

# Bound the setup repair
# The decoder misses the read window by far more than sizing can recover, so an
# unbounded repair runs for tens of minutes with little gain.
log_cmd repair_timing -setup -repair_tns $::env(TNS_END_PERCENT) -max_iterations 60 \
  -skip_last_gasp -match_cell_footprint -verbose

# Repair hold with margin
log_cmd repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -match_cell_footprint -verbose

# Legalize the new buffers
detailed_placement
check_placement -verbose
report_metrics 4 "cts repaired"
