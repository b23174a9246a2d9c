export DESIGN_NAME = haltank_logic
export DESIGN_NICKNAME = haltank_logic
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/haltank_logic.sv \
                       $(PROJECT_DIR)/rtl/code_search.sv \
                       $(PROJECT_DIR)/rtl/fine_decoder.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Global placement on all eight threads of this machine spins for some 20 s a step, where four
# threads take half a second.
export NUM_CORES = 4

# SYNTHESIS
# Yosys' own reader cannot fold the real-valued NO_LO_COUNT into a constant, so slang reads the RTL.
# ABC maps for the LO clock, where the platform would take the SDC's first period (500 ns).
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 5850

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl

# CLOCK TREE
# The kit's fanout limit of 8 holds on the clock nets too. With 100 um between buffers the ref_clk
# root drove 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# FILL
# Decap cells are left out, so only fill goes in after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
