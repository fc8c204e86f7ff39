export DESIGN_NAME = crdl_block
export PLATFORM = ihp-sg13g2
PROJECT_HOME = $(DESIGN_DIR)/../..
export VERILOG_FILES = $(DESIGN_DIR)/crdl_block.v
export ADDITIONAL_LEFS = $(PROJECT_HOME)/build/lef/crdl_xor2_1.lef
export ADDITIONAL_LIBS = $(PROJECT_HOME)/lib/yacrdl_typ_1p20V_25C.lib
