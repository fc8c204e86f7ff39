* hand_diode: the plan's precharge probe (the plan, section 1: a diode-connected PMOS charging a node
* from 0.6 V), for the hand check of the precharge level ("First-cell probes", section "Hand checks").
* A diode-connected sg13_hv_pmos, W 0.5 um, L 0.45 um (MP1's size), source and bulk at VDD, gate and
* drain on a capacitor, the node starting at a set level (.ic: ngspice solves the start with the node
* held there, then lets it go):
*   n1: cx (the X node's capacitance in precharge, from hand_cnode.sp), from 0.6 V; lvl_06 at th,
*       the end of one CK-high phase;
*   n2: cx, from v0 (the level MN1 shares X and X_N to, sh of chain.sp); lvl_sh at th;
*   n3: 5 fF, from 0.6 V; lvl_plan at 5 ns, the plan's own probe (the plan gives no W).
* Run: bash benches/probe/run.sh hand
* run.sh writes params.inc (corner libraries, .temp, vdd, th = 2.5 ns, cx, v0).
.include params.inc
VDDH vddh 0 {vdd}
XM1 n1 n1 vddh vddh sg13_hv_pmos w=0.5u l=0.45u
C1 n1 0 {cx}
XM2 n2 n2 vddh vddh sg13_hv_pmos w=0.5u l=0.45u
C2 n2 0 {cx}
XM3 n3 n3 vddh vddh sg13_hv_pmos w=0.5u l=0.45u
C3 n3 0 5f
.ic v(n1)=0.6 v(n2)={v0} v(n3)=0.6
.tran 1p 5n 0 2p
.meas tran lvl_06 find v(n1) at={th}
.meas tran lvl_sh find v(n2) at={th}
.meas tran lvl_plan find v(n3) at=5n
.end
