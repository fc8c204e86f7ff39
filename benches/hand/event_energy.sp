* One edge's energy, by a second deck written apart from yacrdl.characterise: crdl_xor2_1 after the
* vectors' last evaluation (A_N and B_N high), CK rises at 10 ns, A_N falls at 20 ns and B_N at 30 ns,
* CK falls at 40 ns, A rises at 50 ns and B at 60 ns in a 50 ps ramp (30 ps from 20 % to 80 %), 2 fF on
* each output. ngspice integrates the supply current over the 10 ns after B starts; the test takes off
* the static power and the charge of the output loads.

VDD vdd 0 {vdd}
VCK ck 0 PWL(0 0 10n 0 10.0167n {vdd} 40n {vdd} 40.0167n 0)
VA a 0 PWL(0 0 50n 0 50.0167n {vdd})
VB b 0 PWL(0 0 60n 0 60.05n {vdd})
VAN an 0 PWL(0 {vdd} 20n {vdd} 20.0167n 0)
VBN bn 0 PWL(0 {vdd} 30n {vdd} 30.0167n 0)
VEI ei 0 0
Xdut a an b bn ck ei eo x xn vdd 0 crdl_xor2_1
CX x 0 2f
CXN xn 0 2f
CEO eo 0 2f

.tran 1p 70n 0 5p
.meas tran q_vdd INTEG i(VDD) FROM=60n TO=70n
.meas tran i_tail AVG i(VDD) FROM=69n TO=70n
.meas tran x0 FIND v(x) AT=60n
.meas tran x1 FIND v(x) AT=70n
.meas tran xn0 FIND v(xn) AT=60n
.meas tran xn1 FIND v(xn) AT=70n
.meas tran eo0 FIND v(eo) AT=60n
.meas tran eo1 FIND v(eo) AT=70n
.end
