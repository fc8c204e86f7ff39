export DESIGN_NAME = crdl_block
export PLATFORM = ihp-sg13g2
PROJECT_HOME = $(DESIGN_DIR)/../..
ROW_CELLS = crdl_xor2_1 crdl_and2_1
export VERILOG_FILES = $(DESIGN_DIR)/crdl_block.v
export ADDITIONAL_LEFS = $(ROW_CELLS:%=$(PROJECT_HOME)/build/lef/%.lef)
export ADDITIONAL_LIBS = $(PROJECT_HOME)/lib/yacrdl_typ_1p20V_25C.lib
export ADDITIONAL_GDS = $(PROJECT_HOME)/build/gds/crdl_xor2_1.gds
