* hand_cnode: small-signal capacitance of the cell's X and EO nodes, loads included, for the hand
* checks of "First-cell probes" (section "Hand checks"). Three copies of the cell, each pin held by an
* ideal source; the node under test is driven by a DC source with a 1 V AC part, and its capacitance
* is the imaginary part of that source's current over 2 pi f, at f = 100 MHz (read on a 1 ohm CCVS,
* as .meas ac reads voltages only).
* X1, X at the start of an evaluation of A B = 0 0: CK, EI, A, B at 0; A_N, B_N, X_N at vp; EO at 0;
*     X biased halfway between vp and 20 % of VDD; 5 fF load. c_x.
* X2, X and X_N in precharge: CK at VDD; data inputs at vp; EO at 0; X and X_N on one source at vp
*     with their two 5 fF loads. c_pre, half the charge of the pair: per node.
* X3, EO rising after X has fallen: CK, EI, A, B, X at 0; A_N, B_N, X_N at vp; EO biased at VDD/2;
*     2 fF load. c_eo.
* Run: bash benches/probe/run.sh hand
* run.sh writes params.inc (corner libraries, .temp, vdd, th, vp: the chain's settled vp at the
* corner) and substitutes CELL_NETLIST and CELL_NAME.
.include CELL_NETLIST
.include params.inc
VDDH vddh 0 {vdd}
VCKH ckh 0 {vdd}
VP p 0 {vp}
VX1 x1 0 DC {(vp+0.2*vdd)/2} AC 1
X1 0 p 0 p 0 0 0 x1 p vddh 0 CELL_NAME
CX1 x1 0 5f
VX2 x2 0 DC {vp} AC 1
X2 p p p p ckh 0 0 x2 x2 vddh 0 CELL_NAME
CX2 x2 0 10f
VE3 e3 0 DC {vdd/2} AC 1
X3 0 p 0 p 0 0 e3 0 p vddh 0 CELL_NAME
CE3 e3 0 2f
H1 h1 0 VX1 1
H2 h2 0 VX2 1
H3 h3 0 VE3 1
.save v(h1) v(h2) v(h3)
.ac lin 3 50meg 150meg
.meas ac im_x find vi(h1) at=100meg
.meas ac im_pre find vi(h2) at=100meg
.meas ac im_eo find vi(h3) at=100meg
.meas ac c_x param='-im_x/(2*3.14159265*1e8)'
.meas ac c_pre param='-im_pre/(4*3.14159265*1e8)'
.meas ac c_eo param='-im_eo/(2*3.14159265*1e8)'
.end
