*.PININFO A:I A_N:I EI:I X:O VDD:P VSS:G
* group pass: XMNA
* group tail: XMN4
* group pair: XMP1
.SUBCKT crdl_t A A_N EI X VDD VSS
XMNA X A A_N VSS sg13_lv_nmosx w=0.5u l=0.13u
XMN4 X EI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP1 X A VDD VDD sg13_hv_pmos w=0.5u l=0.45u
.ENDS crdl_t
