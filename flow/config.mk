# ==============================================================================
# config.mk : OpenROAD flow settings of the logic block
# ==============================================================================
FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LIB_SOURCE  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = mixer_logic
export DESIGN_NICKNAME    = mixer_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/test_seq.sv \
                            $(FLOW_SOURCE)/../rtl/gain_decoder.sv \
                            $(FLOW_SOURCE)/../rtl/mixer_logic.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Liberty corners
# ------------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_SOURCE)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_SOURCE)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
export OR_SEED   = 17
export NUM_CORES ?= 2

# ------------------------------------------------------------------------------
# Step hooks
# ------------------------------------------------------------------------------
export PRE_DETAIL_PLACE_TCL  = $(FLOW_SOURCE)/tie_padding.tcl
export PRE_CTS_TCL           = $(FLOW_SOURCE)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(FLOW_SOURCE)/tie_padding.tcl

# The flow's own metrics give one worst slack over both corners, so each
# corner's is reported after the final report, on the routed parasitics.
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl
