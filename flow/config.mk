# qp_logic on the stock flow; PROJECT_ROOT and WORK_HOME come from flow/run.sh

export DESIGN_NAME = qp_logic
export DESIGN_NICKNAME = qp_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/qp_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/qp_logic.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this copy of the name
export QP_LOGIC_SDC = $(SDC_FILE)

# slow and fast corners, both repaired and both timed
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# floorplan: at 25% the core was too narrow for the stock grid's TopMetal straps (PDN-0185)
export CORE_UTILIZATION = 10
export PLACE_DENSITY = 0.6

# clock tree: Liberty allows a fanout of 8, the clock net included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# routing grid on the cells' pitch
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fillers go in before detailed routing, and no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl

export NUM_CORES = 2
