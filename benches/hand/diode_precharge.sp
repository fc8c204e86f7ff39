* precharge of crdl_xor2 against a diode-connected sg13_hv_pmos charging X from 0.6 V for CK high
.param lvl=0.62

* CAPACITANCE OF X
* X and X_N are tied, as MN1 holds them while CK is high, and the data inputs sit at the precharge level.
VDD vdd 0 {vdd}
VCK ck 0 {vdd}
VDAT dat 0 {lvl}
VX x 0 DC {lvl} AC 1
Xcell dat dat dat dat ck 0 eo x x vdd 0 crdl_xor2
Ceo eo 0 2f

* lone diode at the same bias
VD d 0 DC {lvl} AC 1
XPD d d vdd vdd sg13_hv_pmos w=0.5u l=0.45u

* CHARGING
XPP pre pre vdd vdd sg13_hv_pmos w=0.5u l=0.45u
Cload pre 0 5f
Cown pre 0 1f
.ic v(pre)=0.6

.meas tran level find v(pre) at=10n

.control
set num_threads=1
ac lin 1 100meg 100meg
let cx = -imag(i(vx))/(2*pi*frequency)
let cdiode = -imag(i(vd))/(2*pi*frequency)

* The diode brings its own gate and drain, so the node adds half of the tied pair less one diode.
let cown = cx/2 - cdiode
alter cown = $&cown
echo "hand: cx $&cx cdiode $&cdiode cown $&cown"

tran 5p 10n
echo "hand: done"
.endc
.end
