source $::env(SCRIPTS_DIR)/synth_preamble.tcl
read_checkpoint $::env(RESULTS_DIR)/1_1_yosys_canonicalize.rtlil

# ELABORATE AND FLATTEN
hierarchy -check -top $::env(DESIGN_NAME)
flatten
setattr -unset src

# The hand netlist instantiates only library cells, so nothing is mapped here.
tee -o $::env(REPORTS_DIR)/synth_stat.txt stat {*}$lib_args
check -assert -mapped
write_verilog -noattr -nohex -nodec $::env(RESULTS_DIR)/1_2_yosys.v
