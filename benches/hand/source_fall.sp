* crdl_xor2_1's pin A falling from half of VDD with B high, by a deck written apart from yacrdl.characterise
* Every data rail sits at half of VDD while CK is high and after it falls, as a CRDL driver holds it. B
* rises to VDD and B_N falls to 0 V 2 ns after CK falls; 8 ns later A falls to 0 V and A_N rises to VDD,
* each over 25 ps, the slope of a full swing whose 20 % to 80 % time is 30 ps. EI stays low and every
* output carries 2 fF. The test reads d_fall, from A through 20 % of VDD to X_N through 20 %, beside the
* Liberty's A to falling X_N at 0.03 ns and 2 fF.
.param half={vdd/2} tfall=25p re=16.7p

VVDD vdd 0 {vdd}
VCK ck 0 PWL(0 {vdd} 10n {vdd} {10n+re} 0)
VB b 0 PWL(0 {half} 12n {half} {12n+re} {vdd})
VBN bn 0 PWL(0 {half} 12n {half} {12n+re} 0)
VA a 0 PWL(0 {half} 20n {half} {20n+tfall} 0)
VAN an 0 PWL(0 {half} 20n {half} {20n+tfall} {vdd})
VEI ei 0 0
Xdut a an b bn ck ei eo x xn vdd 0 crdl_xor2_1
CX x 0 2f
CXN xn 0 2f
CEO eo 0 2f

.meas tran d_fall trig v(a) val={0.2*vdd} fall=1 td=19n targ v(xn) val={0.2*vdd} fall=1 td=19n
.meas tran xn_start find v(xn) at=20n

.control
set num_threads=1
tran 1p 30n 0 10p
.endc
.end
