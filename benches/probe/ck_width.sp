* ck_width: precharge level, split and EO idle peak against the CK high time th (CK low equal),
* in the chain state (chain_state.inc), typ and slow; run.sh runs th = 0.5, 1, 2.5, 10 and 50 ns.
* Periods of per = 2*th: 0 and 1 warm-up (A B = 1 0, 1 1: the first starts from the DC point); 2 the
* measured vector A B = 0 1, whose precharge starts from the opposite rails; 3 idle (the drivers do
* not evaluate: data inputs stay at their precharge level, EI low).
* Measures: X, X_N at the end of CK high of period 2 (lx_1, lxn_1, split_1); at the end of its CK
* low, X_N (lo_1, should have fallen) and X (hi_1, should have risen), and EO's peak (eo_1): whether
* the cell evaluated at all in that time; X, X_N at the end of the idle CK high (lx_idle, lxn_idle,
* split_idle); the highest EO and EI (driver A's EO) while CK is low in the idle period (eo_idle,
* ei_idle); lvl, fed back by run.sh as vp until it moves less than 1 mV.
* Run: bash benches/probe/run.sh ck_width
* run.sh writes params.inc (corner libraries, .temp, vdd, th, vp) and substitutes CELL_NETLIST,
* CELL_NAME and DRIVER_NAME here and in chain_state.inc.
.include CELL_NETLIST
.include params.inc
.param per={2*th} bshift=0 astop={3*per+th/2} bstop={3*per+th/2}
Vabit abit 0 PWL(0 1 {2*per+th/2} 1 {2*per+th/2+1p} 0)
Vbbit bbit 0 PWL(0 0 {per+th/2} 0 {per+th/2+1p} 1)
.include chain_state.inc
.tran 1p {4*per} 0 2p
.meas tran lx_1 find v(x) at={2*per+th}
.meas tran lxn_1 find v(xn) at={2*per+th}
.meas tran split_1 param='abs(lx_1-lxn_1)'
.meas tran lvl param='(lx_1+lxn_1)/2'
.meas tran lo_1 find v(xn) at={3*per-1p}
.meas tran hi_1 find v(x) at={3*per-1p}
.meas tran eo_1 max v(eo) from={2*per+th} to={3*per}
.meas tran lx_idle find v(x) at={3*per+th}
.meas tran lxn_idle find v(xn) at={3*per+th}
.meas tran split_idle param='abs(lx_idle-lxn_idle)'
.meas tran eo_idle max v(eo) from={3*per+th} to={4*per}
.meas tran ei_idle max v(eic) from={3*per+th} to={4*per}
.end
