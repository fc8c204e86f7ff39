* pin_energy: energy per evaluation counted two ways (second review, case 3), typ, chain state
* (chain_state.inc), per = 5 ns. Periods 0 and 1 warm-up (A B = 1 0, 1 1); 2 to 5 the vectors 00,
* 01, 10, 11 (k = 1 to 4). Every window runs from CK rise to CK rise.
* (a) the plan's: VDD times the integral of the cell's own VDD current (ea_k).
* (b) the net energy into the cell through every pin: the integral of v times i for VDD, A, A_N, B,
* B_N, CK and EI (eb_k); each input pin's current is read on its 0 V ammeter. Per pin over the four
* vector periods together (tables.py divides by 4): e_vdd, e_a, e_an, e_b, e_bn, e_ck, e_ei, e_all;
* ea_avg, eb_avg the means per evaluation; ratio = (b)/(a).
* CK hand check, vector k = 1: the charge into the CK pin while CK rises and stays high (q_ckr), and
* the v*i integral over that half (e_ckr) and over the CK-low half (e_ckf). cgate.sp gives C_gate.
* Run: bash benches/probe/run.sh pin_energy
* run.sh writes params.inc (corner libraries, .temp, vdd, th = 2.5 ns, vp) and substitutes
* CELL_NETLIST, CELL_NAME and DRIVER_NAME here and in chain_state.inc.
.include CELL_NETLIST
.include params.inc
.param per={2*th} bshift=0 astop=1 bstop=1
Vabit abit 0 PULSE(1 0 {2*per+th/2} 1p 1p {2*per-1p} {4*per})
Vbbit bbit 0 PULSE(0 1 {per+th/2} 1p 1p {per-1p} {2*per})
.include chain_state.inc
Bwvdd pvdd 0 v = -v(vddc)*i(VDDC)
Bwa pwa 0 v = v(ac)*i(VIA)
Bwan pwan 0 v = v(anc)*i(VIAN)
Bwb pwb 0 v = v(bc)*i(VIB)
Bwbn pwbn 0 v = v(bnc)*i(VIBN)
Bwck pwck 0 v = v(ckc)*i(VICK)
Bwei pwei 0 v = v(eic)*i(VIEI)
Bwall pwall 0 v = v(pvdd)+v(pwa)+v(pwan)+v(pwb)+v(pwbn)+v(pwck)+v(pwei)
.tran 1p {6*per} 0 2p
.meas tran ea_1 integ v(pvdd) from={2*per} to={3*per}
.meas tran ea_2 integ v(pvdd) from={3*per} to={4*per}
.meas tran ea_3 integ v(pvdd) from={4*per} to={5*per}
.meas tran ea_4 integ v(pvdd) from={5*per} to={6*per}
.meas tran eb_1 integ v(pwall) from={2*per} to={3*per}
.meas tran eb_2 integ v(pwall) from={3*per} to={4*per}
.meas tran eb_3 integ v(pwall) from={4*per} to={5*per}
.meas tran eb_4 integ v(pwall) from={5*per} to={6*per}
.meas tran e_vdd integ v(pvdd) from={2*per} to={6*per}
.meas tran e_a integ v(pwa) from={2*per} to={6*per}
.meas tran e_an integ v(pwan) from={2*per} to={6*per}
.meas tran e_b integ v(pwb) from={2*per} to={6*per}
.meas tran e_bn integ v(pwbn) from={2*per} to={6*per}
.meas tran e_ck integ v(pwck) from={2*per} to={6*per}
.meas tran e_ei integ v(pwei) from={2*per} to={6*per}
.meas tran e_all integ v(pwall) from={2*per} to={6*per}
.meas tran ea_avg param='e_vdd/4'
.meas tran eb_avg param='e_all/4'
.meas tran ratio param='e_all/e_vdd'
.meas tran q_ckr integ i(VICK) from={2*per} to={2*per+th}
.meas tran e_ckr integ v(pwck) from={2*per} to={2*per+th}
.meas tran e_ckf integ v(pwck) from={2*per+th} to={3*per}
.end
