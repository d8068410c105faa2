# -----------------------------------------------------------------------------
# config.mk -- sequencer design settings for the stock OpenROAD flow
# -----------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = mbaquad_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(abspath $(FLOW_DIR)../rtl/mbaquad_sequencer.sv)
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# Timing and repair at the slow and fast Liberty corners together; the
# typical view of the platform serves synthesis only.
LIBERTY                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# The flow reads the period for ABC from the SDC in ns but takes it as ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA           = 1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_report.tcl
