* toy_dff_1, made up for the block check's tests
.subckt toy_dff_1 Q Q_N CLK D RESET_B VDD VSS
R0 D Q 1k
R1 CLK Q_N 1k
R2 RESET_B VSS 1k
.ends toy_dff_1
