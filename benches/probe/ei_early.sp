* ei_early: EI arrives while the B pair is still at its precharge level (second review, case 1), typ.
* Chain state (chain_state.inc) with per = 5 ns. Periods 0 and 1 warm-up: A B = va vb, then 1-va vb,
* so the precharge of period 2 starts from the opposite rails. Period 2: driver A evaluates A = va; EO
* raises EI; driver B either stays at its precharge level (bstop inside period 2's CK high: B held)
* or evaluates B = vb bshift late (bstop beyond the run: run.sh sets bshift, as tables.py computes
* it, so that B's falling rail crosses 20 % about 200 ps after EI crosses 80 %).
* Measures, period 2, times from CK falling through 50 %: X, X_N at the end of CK high (lx_1, lxn_1);
* EI through 80 % (d_ck_ei); X, X_N at that moment (x_ei, xn_ei); the first of X, X_N through 20 %
* (opt_d_ck_first) and X, X_N then (opt_x_first, opt_xn_first: the one at 20 % fell first); B's
* falling rail through 20 % (opt_d_ck_b); EO through 80 % (opt_d_ck_eo); EO's peak (eo_max); X,
* X_N, EO at the end of CK low (x_end, xn_end, eo_end). A measure named opt_* records an event that
* may not happen; tables.py accepts it as 'none' instead of failing the run.
* Run: bash benches/probe/run.sh ei_early
* run.sh writes params.inc (corner libraries, .temp, vdd, th = 2.5 ns, vp, va, vb, bshift, bstop)
* and substitutes CELL_NETLIST, CELL_NAME and DRIVER_NAME here and in chain_state.inc.
.include CELL_NETLIST
.include params.inc
.param per={2*th} astop=1
Vabit abit 0 PWL(0 {va} {per+th/2} {va} {per+th/2+1p} {1-va} {2*per+th/2} {1-va} {2*per+th/2+1p} {va})
Vbbit bbit 0 {vb}
.include chain_state.inc
Bxlow xlow 0 v = min(v(x), v(xn))
Bblow blow 0 v = min(v(b), v(bn))
.tran 1p {3*per} 0 2p
.meas tran lx_1 find v(x) at={2*per+th}
.meas tran lxn_1 find v(xn) at={2*per+th}
.meas tran d_ck_ei trig v(ck) val={vdd/2} fall=1 td={2*per} targ v(eic) val={0.8*vdd} rise=1 td={2*per+th}
.meas tran x_ei find v(x) when v(eic)={0.8*vdd} rise=1 td={2*per+th}
.meas tran xn_ei find v(xn) when v(eic)={0.8*vdd} rise=1 td={2*per+th}
.meas tran opt_d_ck_first trig v(ck) val={vdd/2} fall=1 td={2*per} targ v(xlow) val={0.2*vdd} fall=1 td={2*per+th}
.meas tran opt_x_first find v(x) when v(xlow)={0.2*vdd} fall=1 td={2*per+th}
.meas tran opt_xn_first find v(xn) when v(xlow)={0.2*vdd} fall=1 td={2*per+th}
.meas tran opt_d_ck_b trig v(ck) val={vdd/2} fall=1 td={2*per} targ v(blow) val={0.2*vdd} fall=1 td={2*per+th}
.meas tran opt_d_ck_eo trig v(ck) val={vdd/2} fall=1 td={2*per} targ v(eo) val={0.8*vdd} rise=1 td={2*per+th}
.meas tran eo_max max v(eo) from={2*per+th} to={3*per}
.meas tran x_end find v(x) at={3*per-1p}
.meas tran xn_end find v(xn) at={3*per-1p}
.meas tran eo_end find v(eo) at={3*per-1p}
.end
