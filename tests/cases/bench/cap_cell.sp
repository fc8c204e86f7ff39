* cap_cell: switches and capacitors on the pins of crdl_xor2, for the energy check of the chain-state bench
* Both switch models turn on at 0.8 V of control, so the charge and discharge switches of a node never
* overlap on the CK edge.
.model cap_cell_sw sw vt=0.8 vh=0 ron=1k roff=1e12

.subckt cap_cell A A_N B B_N CK EI EO X X_N VDD VSS
* PRECHARGE while CK is low
SXU X VDD VDD CK cap_cell_sw
SXNU X_N VDD VDD CK cap_cell_sw
SEOU EO VDD VDD CK cap_cell_sw

* DISCHARGE while CK is high
SXD X VSS CK VSS cap_cell_sw
SXND X_N VSS CK VSS cap_cell_sw
SEOD EO VSS CK VSS cap_cell_sw

* OUTPUTS
CX X VSS 3f
CXN X_N VSS 4f
CEO EO VSS 1f

* INPUTS
CCK CK VSS 6f
CEI EI VSS 2f
CA A VSS 1.5f
CAN A_N VSS 1.5f
CB B VSS 1.5f
CBN B_N VSS 1.5f
.ends cap_cell
