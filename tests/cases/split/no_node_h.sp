* split_hand: hand_cell.sp without node H (no MN6, MN7 or capacitor on H)
* X, X_N, S and EO rise from VSS to VDD while CK is low and are emptied while CK is high. X_N is filled
* from S only, through a restore device.
.subckt split_hand A A_N B B_N CK EI EO X X_N VDD VSS
* X
XMP1 X CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN1 X CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CX X VSS 50f

* S AND X_N
XMP7 S CK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNS S CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CS S VSS 50f
XMP6 X_N CK S VDD sg13_lv_pmos w=1u l=0.13u
XMNXN X_N CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CXN X_N VSS 50f

* EO
XMP3 EO CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN5 EO CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CEO EO VSS 10f

* T
XMN2 T VSS X VSS sg13_lv_nmos w=0.5u l=0.13u
XMN4 T CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CT T VSS 2f
.ends split_hand
