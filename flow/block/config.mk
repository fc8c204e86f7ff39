export DESIGN_NAME = crdl_block
export PLATFORM = ihp-sg13g2

# ORFS sets DESIGN_DIR to this file's folder, so every path below follows the checkout.
PROJECT_HOME = $(DESIGN_DIR)/../..
ROW_CELLS = crdl_xor2_1

# NETLIST
# The hand netlist is only elaborated and flattened, so every instance reaches the floorplan as written.
export VERILOG_FILES = $(DESIGN_DIR)/crdl_block.v
export SYNTH_SCRIPT = $(DESIGN_DIR)/synth.tcl
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export POST_SYNTH_TCL = $(DESIGN_DIR)/keep.tcl

# ROW CELLS
export ADDITIONAL_LEFS = $(ROW_CELLS:%=$(PROJECT_HOME)/build/lef/%.lef)
export ADDITIONAL_LIBS = $(PROJECT_HOME)/lib/yacrdl_typ_1p20V_25C.lib
export ADDITIONAL_GDS = $(ROW_CELLS:%=$(PROJECT_HOME)/build/gds/%.gds)
# The ihp-sg13g2 platform builds LIB_FILES from ADDITIONAL_TYP_LIBS and never reads ADDITIONAL_LIBS.
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# TIMING IN THE FLOW
# Each step that reports timing uses the delay calculator of sta.tcl; CTS's is sourced by release.tcl.
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/delay_calc.tcl
export PRE_GLOBAL_PLACE_TCL = $(DESIGN_DIR)/delay_calc.tcl
export PRE_RESIZE_TCL = $(DESIGN_DIR)/delay_calc.tcl
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/delay_calc.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/delay_calc.tcl
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/delay_calc.tcl
export PRE_FINAL_REPORT_TCL = $(DESIGN_DIR)/delay_calc.tcl

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
# The ports stay off the left and right edges, where each Metal1 rail meets the core ring through a via
# stack: the placer once put b[2] beside one, and its Metal3 route broke M3.b against VDD there.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export PLACE_DENSITY = 0.60
export DONT_BUFFER_PORTS = 1

# CTS
# STA propagates ck through the gate pairs and the CRDL cells, so CTS is given clk and ck alone;
# without -clk_nets it takes the gate rails for clock nets.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {clk ck}
export PRE_CTS_TCL = $(DESIGN_DIR)/release.tcl
export POST_CTS_TCL = $(DESIGN_DIR)/keep.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# ROUTE
export SKIP_INCREMENTAL_REPAIR = 1
# A count keeps a failing run to minutes: on an earlier crdl_xor2_1 the router stood at 24 to 27
# violations from the fourth iteration on. The cell with its Metal2 pin stubs routes clean.
export DETAILED_ROUTE_END_ITERATION = 10
