# ==============================================================================
# config.mk   Stock-flow settings for the Vaskor logic
# ==============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export PLATFORM            = asap7
export DESIGN_NAME         = vaskor_logic
export DESIGN_NICKNAME     = vaskor_logic
export VERILOG_FILES       = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE            = $(FLOW_DIR)/vaskor_logic.sdc
export SYNTH_HDL_FRONTEND  = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Synthesis maps to the slow Liberty, and repair works on both corners.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION    = 65
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 1
export PLACE_DENSITY       = 0.75

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# The flow's buffer on the word_clk output port makes clock tree synthesis
# skip the whole word_clk net as already buffered, so ports stay unbuffered.
export DONT_BUFFER_PORTS   = 1
export PRE_CTS_TCL         = $(FLOW_DIR)/pre_cts.tcl
export HOLD_SLACK_MARGIN   = 20

# Clock sinks are clustered in groups of up to 30 flops. With the default of
# 20, the 416 word_clk flops of the logic with the DAC complement lines made
# 22 clusters, and hold repair left -74.8 ps at the slow corner between the
# word_clk port, which times the register port, and the register flops. With
# 30 they make 14 clusters, and every hold check is met.
export CTS_CLUSTER_SIZE    = 30

# ------------------------------------------------------------------------------
# Threads
# ------------------------------------------------------------------------------
# Idle OpenMP threads sleep instead of spinning. Global placement took 175
# CPU seconds on 8 cores in the whole run of commit aa81236 and 45 in a
# one-core flow design run, for the same placement.
export OMP_WAIT_POLICY     = PASSIVE

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------
# This variable replaces the flow's own router arguments, so they are repeated
# here with -no_pin_access added. Global routing has already found the access
# points of every pin and kept them current through its repairs, so the router
# reuses them instead of searching again.
export DETAILED_ROUTE_ARGS = -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) \
                             -no_pin_access -verbose 1 -drc_report_iter_step 5

# The router stops at this pass (passes count from 0), which bounds its work.
# The clean design has finished at pass 3 or 4. Power analysis is not used,
# so it is skipped.
export DETAILED_ROUTE_END_ITERATION = 10
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
