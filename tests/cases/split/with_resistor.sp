* split_hand: hand_cell.sp with X's capacitor behind a resistor, as an RC extraction would draw it
* X, X_N, S and EO rise from VSS to VDD while CK is low and are emptied while CK is high. X_N is filled
* from S only, through a restore device. T is fed through a device that never turns on.
.subckt split_hand A A_N B B_N CK EI EO X X_N VDD VSS
* X
XMP1 X CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN1 X CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CX X1 VSS 50f
RX X X1 10

* S AND X_N
XMP7 S CK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNS S CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CS S VSS 50f
XMP6 X_N CK S VDD sg13_lv_pmos w=1u l=0.13u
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
