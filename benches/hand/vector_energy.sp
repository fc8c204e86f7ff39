* The CK-falling and B-rising energy entries of crdl_xor2_1, by a second deck written apart from yacrdl.characterise
* The vectors of signoff's cell entry are replayed once, 10 ns a step, after the last group's evaluation
* and precharge (B_N and A_N high, CK rising, A_N and B_N falling), so vector step k starts at 30 ns +
* k x 10 ns. CK falls and B rises in the ramp of the 0.03 ns slew (rs); every other edge takes re.
.param rs=50p re=16.7p
.csparam rail={vdd}

VVDD vdd 0 {vdd}
VCK ck 0 PULSE(0 {vdd} 10n {re} {rs} {30n-re} 60n)
VA a 0 PWL(0 0 50n 0 {50n+re} {vdd} 90n {vdd} {90n+re} 0
+ 170n 0 {170n+re} {vdd} 210n {vdd} {210n+re} 0 300n 0 {300n+re} {vdd} 320n {vdd} {320n+re} 0
+ 420n 0 {420n+re} {vdd} 440n {vdd} {440n+re} 0)
VAN an 0 PWL(0 {vdd} 20n {vdd} {20n+re} 0 110n 0 {110n+re} {vdd} 150n {vdd} {150n+re} 0
+ 230n 0 {230n+re} {vdd} 270n {vdd} {270n+re} 0 360n 0 {360n+re} {vdd} 380n {vdd} {380n+re} 0)
VB b 0 PWL(0 0 60n 0 {60n+rs} {vdd} 80n {vdd} {80n+re} 0 120n 0 {120n+rs} {vdd} 140n {vdd} {140n+re} 0
+ 290n 0 {290n+rs} {vdd} 330n {vdd} {330n+re} 0 350n 0 {350n+rs} {vdd} 390n {vdd} {390n+re} 0)
VBN bn 0 PWL(0 {vdd} 30n {vdd} {30n+re} 0 180n 0 {180n+re} {vdd} 200n {vdd} {200n+re} 0
+ 240n 0 {240n+re} {vdd} 260n {vdd} {260n+re} 0 410n 0 {410n+re} {vdd} 450n {vdd} {450n+re} 0)
VEI ei 0 0
Xdut a an b bn ck ei eo x xn vdd 0 crdl_xor2_1
CX x 0 2f
CXN xn 0 2f
CEO eo 0 2f

.control
tran 1p 470n 0 10p
let st = 10n
let cl = 2f

* EVENT ENERGY
* Each window opens at its edge and closes a step later: the eight CK falls, then the four B rises.
* The static power is the mean over the window's last nanosecond, and a load counts where its output
* ends the window higher.
set starts = ( 40n 100n 160n 220n 280n 340n 400n 460n 60n 120n 290n 350n )
let ck_fall = 0
let b_rise = 0
let k = 0
foreach ta $starts
  let tb = $ta + st
  let tc = tb - st/10
  meas tran q integ i(VVDD) from=$ta to=$&tb
  meas tran i_end avg i(VVDD) from=$&tc to=$&tb
  meas tran x0 find v(x) at=$ta
  meas tran x1 find v(x) at=$&tb
  meas tran xn0 find v(xn) at=$ta
  meas tran xn1 find v(xn) at=$&tb
  meas tran eo0 find v(eo) at=$ta
  meas tran eo1 find v(eo) at=$&tb
  let up = (x1 - x0)*((x1 - x0) gt 0) + (xn1 - xn0)*((xn1 - xn0) gt 0) + (eo1 - eo0)*((eo1 - eo0) gt 0)
  let energy = -rail*(q - i_end*st) - cl*rail*up
  if k lt 8
    let ck_fall = ck_fall + energy/8
    echo "event: ck_fall $ta $&energy"
  else
    let b_rise = b_rise + energy/4
    echo "event: b_rise $ta $&energy"
  end
  let k = k + 1
end
let ck_fall_fj = ck_fall*1e15
let b_rise_fj = b_rise*1e15
echo "entry: ck_fall_fj $&ck_fall_fj"
echo "entry: b_rise_fj $&b_rise_fj"
echo "entry: events $&k"
quit
.endc
.end
