* One edge's energy, by a second deck written apart from yacrdl.characterise: crdl_xor2_1 precharged
* with every data rail low, CK falls at 10 ns, A rises at 20 ns and B at 30 ns in a 50 ps ramp (30 ps
* from 20 % to 80 %), 2 fF on each output. ngspice integrates the supply current over the 10 ns after
* B starts; the test takes off the static power and the charge of the output loads.

VDD vdd 0 {vdd}
VCK ck 0 PWL(0 {vdd} 10n {vdd} 10.0167n 0)
VA a 0 PWL(0 0 20n 0 20.0167n {vdd})
VB b 0 PWL(0 0 30n 0 30.05n {vdd})
VAN an 0 0
VBN bn 0 0
VEI ei 0 0
Xdut a an b bn ck ei eo x xn vdd 0 crdl_xor2_1
CX x 0 2f
CXN xn 0 2f
CEO eo 0 2f

.tran 1p 40n 0 5p
.meas tran q_vdd INTEG i(VDD) FROM=30n TO=40n
.meas tran i_tail AVG i(VDD) FROM=39n TO=40n
.meas tran x0 FIND v(x) AT=30n
.meas tran x1 FIND v(x) AT=40n
.meas tran xn0 FIND v(xn) AT=30n
.meas tran xn1 FIND v(xn) AT=40n
.meas tran eo0 FIND v(eo) AT=30n
.meas tran eo1 FIND v(eo) AT=40n
.end
