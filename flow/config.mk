# comread readout logic in the stock flow

FLOW_FOLDER := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_FOLDER := $(patsubst %/,%,$(dir $(FLOW_FOLDER)))

export DESIGN_NAME = comread_readout
export DESIGN_NICKNAME = comread_readout
export PLATFORM = ihp-sg13g2

# sources and constraints
export VERILOG_FILES = $(PROJECT_FOLDER)/rtl/comread_readout.sv \
	$(PROJECT_FOLDER)/rtl/comread_seq.sv $(PROJECT_FOLDER)/rtl/comread_colscan.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = ROWS 512 GROUPS 160 COLUMN_CYCLES 4
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# The flow erases SDC_FILE before the CTS hooks run, so the post-tree
# script finds the constraints under this name instead.
export COMREAD_SDC = $(SDC_FILE)

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl

# Spread the cells and pad them apart. Detailed routing spends its time on
# Metal2 pin access between close cells, and this sparse placement roughly
# halves it.
export PLACE_DENSITY = 0.5
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Buffer the outputs only after the clock tree, in the post-tree script. A
# buffer on the scan_clock port made CTS skip the net that also clocks both
# chains, which the register then drove alone with a 6 ns slew.
export BUFFER_PORTS_ARGS = -inputs

# clock tree, with port budgets set again once it is built
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Fill without the decap cells. They are clean only when placed before
# detailed routing, and the fill comes after it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# worst slack of each corner for the reader
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/corner_slack.tcl
