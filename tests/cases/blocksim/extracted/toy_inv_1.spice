* toy_inv_1, made up for the block check's tests
.subckt toy_inv_1 Y A VDD VSS
R0 A Y 1k
.ends toy_inv_1
