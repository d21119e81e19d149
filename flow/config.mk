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

# Keep the stock detailed route
# Reusing the global router's access points (-no_pin_access) saves about seven
# CPU-minutes, but the reroute after antenna repair then stops on the new diodes
# with DRT-0218.

# Stay within two cores
export NUM_CORES = 2
