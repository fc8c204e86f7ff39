* split_hand: hand_cell.sp with the restore option none: no S, and X_N filled from VDD like X
* X, X_N and EO rise from VSS to VDD while CK is low and are emptied while CK is high. T is fed through
* a device that never turns on.
.subckt split_hand A A_N B B_N CK EI EO X X_N VDD VSS
* X
XMP1 X CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN1 X CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CX X VSS 50f

* X_N
XMP2 X_N CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMNXN X_N CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CXN X_N VSS 50f

* EO AND H
XMP3 EO CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN5 EO CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CEO EO VSS 10f
XMN6 H VDD EO VSS sg13_lv_nmos w=0.5u l=0.13u
XMN7 H CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CH H VSS 2f

* T
XMN2 T VSS X VSS sg13_lv_nmos w=0.5u l=0.13u
XMN4 T CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CT T VSS 2f
.ends split_hand
