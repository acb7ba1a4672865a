# ==============================================================================
# config.mk                 phase logic on the stock sky130hd flow
# ==============================================================================
KAZBO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KAZBO_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = kazbo_phase
export DESIGN_NICKNAME    = kazbo_phase
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(KAZBO_FLOW)/../rtl/kazbo_phase.sv
export SDC_FILE           = $(KAZBO_FLOW)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KAZBO_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KAZBO_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 10 10 50 50
export PLACE_DENSITY      = 0.5

# ------------------------------------------------------------------------------
# Run cost
# ------------------------------------------------------------------------------
export NUM_CORES          = 1

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Repair after the tree stops with ODB-0445 on the tree's non-default rule.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets -apply_ndr none
