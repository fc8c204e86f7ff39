* chain: the cell under test in the chain state (DR-7), typ and slow.
* Periods of per = 2*th: 0 and 1 warm-up (A B = 1 0, 1 1: the first starts from the DC point, whose
* outputs sit higher than a CRDL evaluation leaves them); 2 to 5 the vectors A B = 00, 01, 10, 11,
* counted k = 1 to 4, in that fixed order; 6 idle (the drivers do not evaluate: the data inputs stay
* at their precharge level, EI stays low).
* Vector k: X, X_N at the end of CK high (lx_k, lxn_k), |X - X_N| (split_k); from CK falling through
* 50 % to the falling output through 20 % (d_fall_k), to the other output rising through 80 %
* (d_rise_k; hi_k is that output at the end of CK low, lo_k the falling one) and to EO rising through
* 80 % (d_ckeo_k); EI (driver A's EO) rising through 80 % to EO rising through 80 % (d_eieo_k);
* energy of the cell's own VDD source, VDD times the integral of its current from CK rise to CK rise
* (e_k; e_avg the mean).
* Idle period: X, X_N at the end of CK high; the highest EO, EI (driver A's EO) and driver B's EO
* while CK is low; the cell's VDD current at the end of CK high (i_pre) and of CK low (i_eval).
* lvl, the mean of lx_k and lxn_k, is what run.sh feeds back as vp until it moves less than 1 mV.
* sh_k, the mean of X and X_N at the end of the CK-low phase before the precharge of lx_k (the level
* MN1 would share them to if nothing else moved), and sh, their mean, start the hand probe of
* hand_diode.sp. For the hand check of the falling output: CK falling through 50 % to the falling
* input rail through 20 % (d_in_k: the source of the pass device that discharges the output), and the
* gate of that device (the rising B rail) when the output is halfway from vp to 20 % of VDD (g_k);
* d_in and g are their means.
* Run: bash benches/probe/run.sh chain
* run.sh writes params.inc (corner libraries, .temp, vdd, th = 2.5 ns, vp) and substitutes
* CELL_NETLIST, CELL_NAME and DRIVER_NAME here and in chain_state.inc.
.include CELL_NETLIST
.include params.inc
.param per={2*th} bshift=0 astop={6*per+th/2} bstop={6*per+th/2}
Vabit abit 0 PULSE(1 0 {2*per+th/2} 1p 1p {2*per-1p} {4*per})
Vbbit bbit 0 PULSE(0 1 {per+th/2} 1p 1p {per-1p} {2*per})
.include chain_state.inc
.tran 1p {7*per} 0 2p
.meas tran lx_1 find v(x) at={2*per+th}
.meas tran lxn_1 find v(xn) at={2*per+th}
.meas tran split_1 param='abs(lx_1-lxn_1)'
.meas tran d_fall_1 trig v(ck) val={vdd/2} fall=1 td={2*per} targ v(x) val={0.2*vdd} fall=1 td={2*per+th}
.meas tran d_rise_1 trig v(ck) val={vdd/2} fall=1 td={2*per} targ v(xn) val={0.8*vdd} rise=1 td={2*per+th}
.meas tran hi_1 find v(xn) at={3*per}
.meas tran lo_1 find v(x) at={3*per}
.meas tran sh_1 find par('(v(x)+v(xn))/2') at={2*per-1p}
.meas tran d_in_1 trig v(ck) val={vdd/2} fall=1 td={2*per} targ v(a) val={0.2*vdd} fall=1 td={2*per+th}
.meas tran g_1 find v(bn) when v(x)={(vp+0.2*vdd)/2} fall=1 td={2*per+th}
.meas tran d_ckeo_1 trig v(ck) val={vdd/2} fall=1 td={2*per} targ v(eo) val={0.8*vdd} rise=1 td={2*per+th}
.meas tran d_eieo_1 trig v(eic) val={0.8*vdd} rise=1 td={2*per+th} targ v(eo) val={0.8*vdd} rise=1 td={2*per+th}
.meas tran q_1 integ i(VDDC) from={2*per} to={3*per}
.meas tran e_1 param='-vdd*q_1'
.meas tran lx_2 find v(x) at={3*per+th}
.meas tran lxn_2 find v(xn) at={3*per+th}
.meas tran split_2 param='abs(lx_2-lxn_2)'
.meas tran d_fall_2 trig v(ck) val={vdd/2} fall=1 td={3*per} targ v(xn) val={0.2*vdd} fall=1 td={3*per+th}
.meas tran d_rise_2 trig v(ck) val={vdd/2} fall=1 td={3*per} targ v(x) val={0.8*vdd} rise=1 td={3*per+th}
.meas tran hi_2 find v(x) at={4*per}
.meas tran lo_2 find v(xn) at={4*per}
.meas tran sh_2 find par('(v(x)+v(xn))/2') at={3*per-1p}
.meas tran d_in_2 trig v(ck) val={vdd/2} fall=1 td={3*per} targ v(a) val={0.2*vdd} fall=1 td={3*per+th}
.meas tran g_2 find v(b) when v(xn)={(vp+0.2*vdd)/2} fall=1 td={3*per+th}
.meas tran d_ckeo_2 trig v(ck) val={vdd/2} fall=1 td={3*per} targ v(eo) val={0.8*vdd} rise=1 td={3*per+th}
.meas tran d_eieo_2 trig v(eic) val={0.8*vdd} rise=1 td={3*per+th} targ v(eo) val={0.8*vdd} rise=1 td={3*per+th}
.meas tran q_2 integ i(VDDC) from={3*per} to={4*per}
.meas tran e_2 param='-vdd*q_2'
.meas tran lx_3 find v(x) at={4*per+th}
.meas tran lxn_3 find v(xn) at={4*per+th}
.meas tran split_3 param='abs(lx_3-lxn_3)'
.meas tran d_fall_3 trig v(ck) val={vdd/2} fall=1 td={4*per} targ v(xn) val={0.2*vdd} fall=1 td={4*per+th}
.meas tran d_rise_3 trig v(ck) val={vdd/2} fall=1 td={4*per} targ v(x) val={0.8*vdd} rise=1 td={4*per+th}
.meas tran hi_3 find v(x) at={5*per}
.meas tran lo_3 find v(xn) at={5*per}
.meas tran sh_3 find par('(v(x)+v(xn))/2') at={4*per-1p}
.meas tran d_in_3 trig v(ck) val={vdd/2} fall=1 td={4*per} targ v(an) val={0.2*vdd} fall=1 td={4*per+th}
.meas tran g_3 find v(bn) when v(xn)={(vp+0.2*vdd)/2} fall=1 td={4*per+th}
.meas tran d_ckeo_3 trig v(ck) val={vdd/2} fall=1 td={4*per} targ v(eo) val={0.8*vdd} rise=1 td={4*per+th}
.meas tran d_eieo_3 trig v(eic) val={0.8*vdd} rise=1 td={4*per+th} targ v(eo) val={0.8*vdd} rise=1 td={4*per+th}
.meas tran q_3 integ i(VDDC) from={4*per} to={5*per}
.meas tran e_3 param='-vdd*q_3'
.meas tran lx_4 find v(x) at={5*per+th}
.meas tran lxn_4 find v(xn) at={5*per+th}
.meas tran split_4 param='abs(lx_4-lxn_4)'
.meas tran d_fall_4 trig v(ck) val={vdd/2} fall=1 td={5*per} targ v(x) val={0.2*vdd} fall=1 td={5*per+th}
.meas tran d_rise_4 trig v(ck) val={vdd/2} fall=1 td={5*per} targ v(xn) val={0.8*vdd} rise=1 td={5*per+th}
.meas tran hi_4 find v(xn) at={6*per}
.meas tran lo_4 find v(x) at={6*per}
.meas tran sh_4 find par('(v(x)+v(xn))/2') at={5*per-1p}
.meas tran d_in_4 trig v(ck) val={vdd/2} fall=1 td={5*per} targ v(an) val={0.2*vdd} fall=1 td={5*per+th}
.meas tran g_4 find v(b) when v(x)={(vp+0.2*vdd)/2} fall=1 td={5*per+th}
.meas tran d_ckeo_4 trig v(ck) val={vdd/2} fall=1 td={5*per} targ v(eo) val={0.8*vdd} rise=1 td={5*per+th}
.meas tran d_eieo_4 trig v(eic) val={0.8*vdd} rise=1 td={5*per+th} targ v(eo) val={0.8*vdd} rise=1 td={5*per+th}
.meas tran q_4 integ i(VDDC) from={5*per} to={6*per}
.meas tran e_4 param='-vdd*q_4'
.meas tran e_avg param='(e_1+e_2+e_3+e_4)/4'
.meas tran d_in param='(d_in_1+d_in_2+d_in_3+d_in_4)/4'
.meas tran g param='(g_1+g_2+g_3+g_4)/4'
.meas tran sh param='(sh_1+sh_2+sh_3+sh_4)/4'
.meas tran lvl param='(lx_1+lxn_1+lx_2+lxn_2+lx_3+lxn_3+lx_4+lxn_4)/8'
.meas tran lx_idle find v(x) at={6*per+th}
.meas tran lxn_idle find v(xn) at={6*per+th}
.meas tran split_idle param='abs(lx_idle-lxn_idle)'
.meas tran eo_idle max v(eo) from={6*per+th} to={7*per}
.meas tran ei_idle max v(eic) from={6*per+th} to={7*per}
.meas tran eob_idle max v(eob) from={6*per+th} to={7*per}
.meas tran i_pre find par('-i(VDDC)') at={6*per+th}
.meas tran i_eval find par('-i(VDDC)') at={7*per-1p}
.end
