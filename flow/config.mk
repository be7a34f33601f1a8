export DESIGN_NAME = turnip_cal
export DESIGN_NICKNAME = turnip_cal
export PLATFORM = ihp-sg13g2

TURNIP_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export TURNIP_RTL ?= $(TURNIP_FLOW)/../rtl/turnip_cal.sv
export VERILOG_FILES = $(TURNIP_RTL)
export SDC_FILE = $(TURNIP_FLOW)/turnip_cal.sdc
export ABC_CLOCK_PERIOD_IN_PS = 1600

# SDC_FILE is no longer set when POST_CTS_TCL runs
export TURNIP_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.02
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# Padding leaves room for pin access on Metal2 and halves the detailed routing time
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves as well. Timing repair
# after the tree is done in POST_CTS_TCL, which reads the SDC again with the tree built.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TURNIP_FLOW)/post_cts.tcl

# ROUTING
export MAKE_TRACKS = $(TURNIP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TURNIP_FLOW)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
