LP60_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# DESIGN
export DESIGN_NAME = lp60_selftest
export DESIGN_NICKNAME = lp60_selftest
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LP60_FLOW_DIR)/../rtl/lp60_selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LP60_FLOW_DIR)/lp60_selftest.sdc
export LP60_SDC_FILE = $(SDC_FILE)

# CORNERS
# Synthesis maps against the slow corner, which sets setup.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN
# The core's corner is placed on a whole number of sites (0.48 um) and rows (3.78 um),
# which keeps the tracks of make_tracks.tcl on the cells' pins and stops the floorplan
# from moving the core. 140 sites by 18 rows.
export DIE_AREA = 0 0 107.52 113.40
export CORE_AREA = 20.16 22.68 87.36 90.72
export MAKE_TRACKS = $(LP60_FLOW_DIR)/make_tracks.tcl

# PLACEMENT AND CLOCK TREE
# Hold is repaired to 0.1 ns, which covers the step from estimated to extracted wires.
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LP60_FLOW_DIR)/post_cts.tcl

# ROUTING
# Router and antenna repair stop after a fixed number of passes, so the run time is
# bounded by count and not by a clock.
export FASTROUTE_TCL = $(LP60_FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 30
export MAX_REPAIR_ANTENNAS_ITER_GRT = 5
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# Decap cells break M1.b in the kit's deck, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
