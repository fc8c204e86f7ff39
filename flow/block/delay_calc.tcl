# OpenSTA's default delay calculator drives the falling X and X_N of crdl_xor2_1, whose Liberty times
# from 20 % and 80 % of the swing, with waveforms of 1e13 ns and more, so the flow's own timing reports
# hold a critical path of 1e26 ns or an infinite one, and ORFS's metrics stop on the infinite one (a
# domain error at global routing on the cell with MP8). Arnoldi stays finite, as in sta.tcl. Sourced
# at the start of each step that reports timing (config.mk).
set_delay_calculator arnoldi
