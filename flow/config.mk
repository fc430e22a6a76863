# ------------------------------------------------------------------------------
# config.mk   stock flow settings of the phase logic
# ------------------------------------------------------------------------------

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = phases
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/phases.sv
export SDC_FILE           = $(FLOW_DIR)/phases.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The stock flow repairs the corners it is given, so both extremes go in.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and place
# ------------------------------------------------------------------------------

# The stock grid puts its TopMetal straps 13.6 um into the core, which must
# therefore be some 55 um wide. 12% gives 58 um.
export CORE_UTILIZATION = 12
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# The ports meet their neighbours over short wires, whose loads and drivers
# the SDC gives. With port buffers, the phases bench stopped with "timestep
# too small" at the power-on reset's release at typical.
export DONT_BUFFER_PORTS = 1

# Fill cells only. The decap cells would add devices to the netlist.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree and route
# ------------------------------------------------------------------------------

# Liberty limits every pin to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES = 1
export OR_SEED   = 1
