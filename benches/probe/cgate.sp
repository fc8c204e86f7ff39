* cgate: charge into the cell's CK pin (the gates of MN1 and MN5, and any wiring on CK in an extracted
* netlist) with the other pins held by ideal sources, for the CK hand check of pin_energy.sp, typ.
* X1: CK 0 to vdd in 30 ps; X, X_N, the data inputs at vp, EO at 0, EI at 0. c_ck = charge over
* vdd, the C_gate of the hand check; e_cv2 = c_ck vdd^2.
* X2: the same CK edge while X goes 0 to vp, X_N vdd to vp and EO vdd to 0 (100 to 400 ps), as in the
* cell when CK rises after an evaluation. The gate charge depends only on the terminal voltages, so
* q_cycle is what CK delivers over its rise and high phase in the chain; e_cycle = vdd q_cycle.
* Run: bash benches/probe/run.sh pin_energy
* run.sh writes params.inc (corner libraries, .temp, vdd, th = 2.5 ns, vp) and substitutes CELL_NETLIST
* and CELL_NAME.
.include CELL_NETLIST
.include params.inc
VDDH vddh 0 {vdd}
VIN in 0 {vp}
VCK1 ck1 0 PULSE(0 {vdd} 100p 30p 30p 2n 5n)
VX1 x1 0 {vp}
X1 in in in in ck1 0 0 x1 x1 vddh 0 CELL_NAME
VCK2 ck2 0 PULSE(0 {vdd} 100p 30p 30p 2n 5n)
VX2 x2 0 PWL(0 0 100p 0 400p {vp})
VXN2 xn2 0 PWL(0 {vdd} 100p {vdd} 400p {vp})
VEO2 eo2 0 PWL(0 {vdd} 100p {vdd} 400p 0)
X2 in in in in ck2 0 eo2 x2 xn2 vddh 0 CELL_NAME
.tran 1p 2n 0 2p
.meas tran q_ck integ par('-i(VCK1)') from=100p to=1.1n
.meas tran c_ck param='q_ck/vdd'
.meas tran e_cv2 param='c_ck*vdd*vdd'
.meas tran q_cycle integ par('-i(VCK2)') from=100p to=1.1n
.meas tran e_cycle param='q_cycle*vdd'
.end
