# Transmitter control logic on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = tx_control

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tx_control.sv
export SDC_FILE = $(FLOW_DIR)/tx_control.sdc

# Time both corners in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.4

# Put routing tracks on the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree on TRIM_WE only. The CLK pin drives its two registers directly,
# since a tree there would add about 0.24 ns to SEND.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size 8 -distance_between_buffers 100 -clk_nets TRIM_WE

# Buffer the inputs only, so that SEND leaves straight from its register
export BUFFER_PORTS_ARGS = -inputs

# Repair timing after the tree, against the propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TX_CONTROL_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report each corner at the end
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
