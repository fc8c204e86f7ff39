* Two made-up buffers: good_buf has a buffer's ports, odd_buf names its output Y.
.subckt good_buf X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 X A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt odd_buf Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
