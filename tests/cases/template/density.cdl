.SUBCKT ten_devices A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=4 w=640.00n l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=5 w=1.000u l=130.00n ng=1
.ENDS

.SUBCKT twelve_devices A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=6 w=640.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=6 w=1.000u l=130.00n ng=1
DD0 VSS A dantenna m=1 w=780n l=780n a=608.4f p=3.12u
.ENDS

.SUBCKT nine_devices A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n
MP0 Y A VDD VDD sg13_lv_pmos m=8 w=1.000u l=130.00n ng=1
.ENDS

.SUBCKT filler VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
