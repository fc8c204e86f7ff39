* The driver's own crossing, by a second deck written apart from yacrdl.bench: one crdl_xor2_1 fed by
* ideal sources drives A and A_N of a second one, as the chain-state bench's A driver does in vector
* A B = 1 0 (its own inputs A = 1, B = 0), with the bench's loads and stimulus times. Three periods of
* 10 ns CK high and 10 ns CK low; the driver computes 1, 0, 1, and the third period is measured.
* The level lvl is given by the test: the chain-state bench's level of the drivers' inputs.
.param lvl=0.6 th=10n tl=10n per={th+tl}

VDD vdd 0 {vdd}
VCK ck 0 PULSE(0 {vdd} 0 30p 30p {th-30p} {per})
* W is 1 while the driver's inputs are at their rails: 50 ps after CK falls, a 100 ps ramp
VW w 0 PULSE(0 1 {th+50p} 100p 100p {tl-150p} {per})
* The driver's bit: 1, 0, 1, changing in the middle of CK high
VBIT bit 0 PWL(0 1 {per+th/2} 1 {per+th/2+1p} 0 {2*per+th/2} 0 {2*per+th/2+1p} 1)
BA da 0 v = lvl + (vdd*v(bit) - lvl)*v(w)
BAN dan 0 v = lvl + (vdd - vdd*v(bit) - lvl)*v(w)
BB db 0 v = lvl + (0 - lvl)*v(w)
BBN dbn 0 v = lvl + (vdd - lvl)*v(w)
* EI rises 150 ps after CK falls, in 30 ps
VEI dei 0 PULSE(0 {vdd} {th+150p} 30p 30p {tl-180p} {per})
Xdrv da dan db dbn ck dei deo a an vdd 0 crdl_xor2_1
Ca a 0 5f
Can an 0 5f
Cdeo deo 0 2f

* The load: a second cell on A and A_N with B = 0, as the cell under test of vector A B = 1 0
BCB cb 0 v = lvl + (0 - lvl)*v(w)
BCBN cbn 0 v = lvl + (vdd - lvl)*v(w)
Xcut a an cb cbn ck deo eo x xn vdd 0 crdl_xor2_1
Cx x 0 5f
Cxn xn 0 5f
Ceo eo 0 2f

* The driver computes 1 in the third period: A rises through 80 %, A_N falls through 20 %
.meas tran rise trig v(ck) val={vdd/2} fall=1 td={2*per} targ v(a) val={0.8*vdd} rise=1 td={2*per}
.meas tran fall trig v(ck) val={vdd/2} fall=1 td={2*per} targ v(an) val={0.2*vdd} fall=1 td={2*per}

.control
set num_threads=1
tran 10p 60n 0 20p
echo "hand: done"
.endc
.end
