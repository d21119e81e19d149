# Converter logic constraints

current_design tdc_logic

# Frame clock, read on the rising edge
set period 20.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# Tap clocks
# The fastest lap is ring Y at ff_hot and -40 C, nine tap intervals of 123.18 ps
# (1.109 ns) from the rings testbench on the extracted pair. The tap clocks run about
# 10 % faster than that.
set lap 1.0
create_clock -name x_tap -period $lap [get_ports {xt[*]}]
create_clock -name y_tap -period $lap [get_ports {yt[*]}]

set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_uncertainty 0.05 [get_clocks {x_tap y_tap}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Read timing
# The later edge comes at least 4.5 ns before CLK rises. At ss_cold it reaches REQY in
# 0.15 ns (edge testbench) and DONE 3.14 ns after REQY (driver testbench, worst of its
# mismatch samples). The 3.6 ns used here keeps 0.3 ns of margin. The tap buffers hold
# every tap from DONE until the clear, but tap edges already inside them when the rings stop
# still arrive after DONE, and with the later edge at its latest the last one comes about
# 0.34 ns before CLK rises at ss_cold (convert bench). This bound does not cover them yet.
set edge_latest [expr {$period - 4.5}]
set edge_to_done 3.60
set read_max [expr {$edge_latest + $edge_to_done}]
set read_min [expr {$period / 2}]
set matrix [get_ports {sign done q[*]}]
set_input_delay -clock clk -max $read_max $matrix
set_input_delay -clock clk -min $read_min $matrix

# Count the last tap before DONE like the matrix
# The taps are held from DONE until the clear after CLK falls, so the crossing into clk
# has the same bound as the matrix and no hold check.
set_max_delay [expr {$period - $read_max}] \
  -from [get_clocks {x_tap y_tap}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {x_tap y_tap}] -to [get_clocks clk]

# Reset
# RSTB presets both rings too, so no tap rises near its release.
set_input_delay -clock clk -max 4.0 [get_ports rstb]
set_input_delay -clock clk -min 0.0 [get_ports rstb]
set_false_path -from [get_ports rstb] -to [get_clocks {x_tap y_tap}]

# Outputs to the clock-network logic
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Octet clocks, once the tree is built
# The last Johnson flop of every counter clocks its octet count once in eight laps. Its
# output also feeds the decoder as data, and the tree builder stalls walking that cone,
# so these clocks are created after the tree is built. They sit on the flop's output
# rather than on the octet clock pins, because with both corners loaded the flow then
# times the octet capture path at the slow corner's latency and repairs false hold misses.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  # Create one clock per counter
  foreach ring {x y} {
    for {set p 0} {$p < 9} {incr p} {
      set divider [get_pins -quiet "g_tap?${p}?.${ring}_counter.johnson?3?*/Q"]
      if {[llength $divider] != 1} {
        error "expected one octet clock source in the ${ring} counter of tap $p, found [llength $divider]"
      }
      create_generated_clock -name ${ring}_octet$p -source [get_ports "${ring}t\[$p\]"] \
        -divide_by 8 $divider
    }
  }

  set octets [get_clocks *_octet*]
  set_propagated_clock $octets
  set_clock_uncertainty 0.05 $octets

  # Bound the octet counts into clk like the taps
  # The octet counts stop with the held taps, so they share the read bound of the
  # constraint and have no hold check into clk.
  set_max_delay [expr {$period - $read_max}] -from $octets -to [get_clocks clk]
  set_false_path -hold -from $octets -to [get_clocks clk]
  set_false_path -from [get_ports rstb] -to $octets
}
