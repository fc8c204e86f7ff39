* hand_ipass: DC current out of X through the pass network, for the hand check of CK to the falling
* output ("First-cell probes", section "Hand checks"). Two copies of the cell at the start of
* an evaluation of A B = 0 0, each pin held by an ideal source: CK, EI, EO, A, B at 0; A_N, X_N at vp.
* X discharges through MNB (gate B_N, source A); MP1 (gate X_N) pulls against it. In the chain B_N,
* driver B's rising output, starts at vp and rises while X falls:
*   X1: B_N at vp, the level it starts from; i_vp at X halfway from vp to 20 % of VDD;
*   X2: B_N at vg, the level it has in the chain when X is halfway (g of chain.sp); i_mid there, and
*       i_hi, i_lo at X = vp and 20 % of VDD.
* Run: bash benches/probe/run.sh hand
* run.sh writes params.inc (corner libraries, .temp, vdd, th, vp: the chain's settled vp at the
* corner, vg) and substitutes CELL_NETLIST and CELL_NAME.
.include CELL_NETLIST
.include params.inc
VDDH vddh 0 {vdd}
VP p 0 {vp}
VG g 0 {vg}
VX x 0 0
VM1 x x1 0
VM2 x x2 0
X1 0 p 0 p 0 0 0 x1 p vddh 0 CELL_NAME
X2 0 p 0 g 0 0 0 x2 p vddh 0 CELL_NAME
.dc VX 0 1.2 1m
.meas dc i_vp find i(VM1) at={(vp+0.2*vdd)/2}
.meas dc i_hi find i(VM2) at={vp}
.meas dc i_mid find i(VM2) at={(vp+0.2*vdd)/2}
.meas dc i_lo find i(VM2) at={0.2*vdd}
.end
