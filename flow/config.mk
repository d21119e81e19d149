# Converter logic on sky130hd

export DESIGN_NAME     = tdc_logic
export DESIGN_NICKNAME = tdc_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lap_counter.sv \
                       $(PROJECT_ROOT)/rtl/decoder.sv \
                       $(PROJECT_ROOT)/rtl/tdc_logic.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both library extremes
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Keep the core sparse so that pin access and detailed routing stay short
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.45
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
export SKIP_LAST_GASP    = 1

# Repair timing once, after the clock tree, with a bounded setup effort
export REMOVE_ABC_BUFFERS     = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export FLOW_CONSTRAINT        = $(SDC_FILE)

# Route on the access points found before global routing
# The detailed router would otherwise search them again, which costs about five
# CPU-minutes on this design. A route that has not converged by its last
# iteration leaves violations that the flow script reports.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 30 -drc_report_iter_step 5 -verbose 1

# Stay within two cores
export NUM_CORES = 2
