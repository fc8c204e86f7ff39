* dr1: EO in an idle evaluation phase (DR-1), on the cell as drawn and on two variants of it, typ and
* slow, in the chain state (chain_state.inc) with CK low equal to CK high, th = 2.5 ns (CK 5 ns) and
* 50 ns. The variants back the two claims of the cell's CDL header:
*   lvp     MP3/MP4 as sg13_lv_pmos with l=0.13u (W kept);
*   nohold  the hold stack MN6/MN7 removed (its two device lines deleted; in an extracted netlist the
*           wiring capacitances on the stack's inner node go with them).
* run.sh derives each variant by sed from the netlist it is given, checks that exactly two device lines
* changed, and writes it to the run folder as cell.sp: an .include of the given netlist followed by the
* variant under the subckt name CELL_NAME. The drivers stay the cell as drawn (DRIVER_NAME), so EI,
* driver A's EO, stays low in the idle period whatever the variant does.
* Periods of per = 2*th: 0 and 1 warm-up (A B = 1 0, 1 1: the first starts from the DC point); 2
* evaluates A B = 0 1; 3 idle (the drivers do not evaluate: the data inputs stay at their precharge
* level, EI low).
* Measures: X, X_N at the end of CK high of period 2 (lx_1, lxn_1; lvl, their mean, fed back by run.sh
* as vp until it moves less than 1 mV); X, X_N at the end of the idle CK high (lx_idle, lxn_idle,
* split_idle); in the idle CK-low phase the highest EO (eo_idle), EO at its end (eo_idle_end), the
* highest EI (ei_idle), and CK falling through 50 % to EO rising through 10 % of VDD (opt_d_ck_eo10:
* 'none' when EO stays below).
* Run: bash benches/probe/run.sh dr1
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
.meas tran lvl param='(lx_1+lxn_1)/2'
.meas tran lx_idle find v(x) at={3*per+th}
.meas tran lxn_idle find v(xn) at={3*per+th}
.meas tran split_idle param='abs(lx_idle-lxn_idle)'
.meas tran eo_idle max v(eo) from={3*per+th} to={4*per}
.meas tran eo_idle_end find v(eo) at={4*per-1p}
.meas tran ei_idle max v(eic) from={3*per+th} to={4*per}
.meas tran opt_d_ck_eo10 trig v(ck) val={vdd/2} fall=1 td={3*per} targ v(eo) val={0.1*vdd} rise=1 td={3*per+th}
.end
