# duiker_bist on the stock ORFS flow

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = duiker_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../logic/duiker_bist.sv
export SDC_FILE = $(FLOW_SOURCE)/duiker_bist.sdc
export SYNTH_HDL_FRONTEND = slang

# kit Liberty at both corners, typical for synthesis only
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
# The power ring needs a core of about 100 um and 20 um between core and die.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 21
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cell grid, so route on the cells' pitch.
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with the port budgets taken from it, so skip the
# stock repair and run it again in the post-CTS script.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export DUIKER_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.15
export HOLD_SLACK_MARGIN = 0.15

# Keep the delay cells out of hold repair. Each adds 0.15 to 0.32 ns at the
# fast corner but 0.33 to 0.71 ns at the slow one, so a small hold fix with
# them takes most of the slow cycle, where buffers come in smaller steps.
export DONT_USE_CELLS += sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# filler without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1821
