* toy_crdl_1, made up for the block check's tests, its ports on two lines
.subckt toy_crdl_1 A A_N B B_N CK EI
+ EO X X_N VDD VSS
R0 A X 1k
R1 A_N X_N 1k
R2 EI EO 1k
.ends toy_crdl_1
