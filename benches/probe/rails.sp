* rails: the issue's probe. Data inputs held at the rails as DC sources (va, vb from params.inc: one
* run per vector), EI held low, CK 5 ns, 50 % duty, 30 ps edges, typ.
* Measured in the second CK period (the first only settles the DC start): X and X_N at the end of CK
* high (lx, lxn), |X - X_N| (split), the cell's VDD current then (ivdd), EO's peak while CK is high
* from 0.5 ns after CK rises (eo_pre; before that EO is still coming down from the last evaluation),
* EO's peak while CK is low (eo_eval), CK falling through 50 % to EO rising through 80 % (d_ckeo), and
* X, X_N at the end of CK low (ex, exn). tables.py marks the run void (DR-2) if lx or lxn is below
* 20 % of VDD.
* With rail inputs two pass devices conduct during precharge and fight MN1 (nothing stops them).
* Run: bash benches/probe/run.sh rails
* run.sh writes params.inc (corner libraries, .temp, vdd, th = 2.5 ns, va, vb) and substitutes
* CELL_NETLIST and CELL_NAME.
.include CELL_NETLIST
.include params.inc
.param per={2*th}
VDDC vddc 0 {vdd}
VCK ck 0 PULSE(0 {vdd} 0 30p 30p {th-30p} {per})
VA a 0 {vdd*va}
VAN an 0 {vdd*(1-va)}
VB b 0 {vdd*vb}
VBN bn 0 {vdd*(1-vb)}
VEI ei 0 0
XC a an b bn ck ei eo x xn vddc 0 CELL_NAME
CX x 0 5f
CXN xn 0 5f
CEO eo 0 2f
.tran 1p {2*per} 0 2p
.meas tran lx find v(x) at={per+th}
.meas tran lxn find v(xn) at={per+th}
.meas tran split param='abs(lx-lxn)'
.meas tran ivdd find par('-i(VDDC)') at={per+th}
.meas tran eo_pre max v(eo) from={per+0.5n} to={per+th}
.meas tran eo_eval max v(eo) from={per+th} to={2*per}
.meas tran d_ckeo trig v(ck) val={vdd/2} fall=1 td={per} targ v(eo) val={0.8*vdd} rise=1 td={per+th}
.meas tran ex find v(x) at={2*per-1p}
.meas tran exn find v(xn) at={2*per-1p}
.end
