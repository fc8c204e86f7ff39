* sg13g2_buf_1 driving pin A of crdl_xor2_1 in its worst state and plain capacitors, by a deck written apart from yacrdl.characterise
* Vector step 39 of signoff's cell entry: A rises while B_N is high, after steps 33 to 38 (A_N and B
* high, CK rising, A_N and B falling, CK falling, B_N rising) at 10 ns a step, with 16 fF on every
* output, the largest load of the grid. The same input ramp (the 0.03 ns slew) drives three more
* buffers into cpin, half of it and twice it. The test gives cpin and includes the kit's standard cells.
.param cpin=4.8f rs=50p re=16.7p

VVDD vdd 0 {vdd}
VCK ck 0 PWL(0 0 10n 0 {10n+re} {vdd} 40n {vdd} {40n+re} 0)
VAN an 0 PWL(0 {vdd} 20n {vdd} {20n+re} 0)
VB b 0 PWL(0 {vdd} 30n {vdd} {30n+re} 0)
VBN bn 0 PWL(0 0 50n 0 {50n+re} {vdd})
VEI ei 0 0
VDRIVE drive 0 PWL(0 0 60n 0 {60n+rs} {vdd})
Xpin a drive vdd 0 sg13g2_buf_1
Xdut a an b bn ck ei eo x xn vdd 0 crdl_xor2_1
CX x 0 16f
CXN xn 0 16f
CEO eo 0 16f

Xcap c1 drive vdd 0 sg13g2_buf_1
C1 c1 0 {cpin}
Xhalf c2 drive vdd 0 sg13g2_buf_1
C2 c2 0 {cpin/2}
Xdouble c3 drive vdd 0 sg13g2_buf_1
C3 c3 0 {2*cpin}

* Each delay runs from the buffer input's 80 % to its output's 80 %, both rising
.tran 1p 70n 0 10p
.meas tran d_pin TRIG v(drive) VAL={0.8*vdd} RISE=1 TD=60n TARG v(a) VAL={0.8*vdd} RISE=1 TD=60n
.meas tran d_cap TRIG v(drive) VAL={0.8*vdd} RISE=1 TD=60n TARG v(c1) VAL={0.8*vdd} RISE=1 TD=60n
.meas tran d_half TRIG v(drive) VAL={0.8*vdd} RISE=1 TD=60n TARG v(c2) VAL={0.8*vdd} RISE=1 TD=60n
.meas tran d_double TRIG v(drive) VAL={0.8*vdd} RISE=1 TD=60n TARG v(c3) VAL={0.8*vdd} RISE=1 TD=60n
.end
