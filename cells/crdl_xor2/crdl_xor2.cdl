* crdl_xor2: charge-recycling differential XOR, X = A ^ B while CK is low.
* Written by hand: the authority on pins and topology.
*
* Topology (CRDL paper, Figure 1; plan, section 1):
*   pass     CPL pass network; every source is an input signal, never VSS (DR-3)
*   pair     MP1/MP2 cross-coupled PMOS with a raised threshold (sg13_hv_pmos, or a long sg13_lv_pmos),
*            so the precharge stops near VDD/2
*   restore  MP5/MP6 cross-coupled PMOS on X and X_N, fed from S: they restore the rising output while
*            CK is low (plan, section 1, gated restore; DR-20 to DR-24). In thin oxide they conduct at
*            the precharge level: in a CK low in which nothing evaluates they lift an output to VDD,
*            and the next precharge does not bring it back, so the chosen drive leaves them out and
*            the pair alone restores the rising output (DR-30)
*   header   MP7A/MP7B, VDD to S with gate CK, two devices that share S: the restore pair has current
*            only while CK is low, so it cannot regenerate during precharge (DR-15) and the level
*            stays the pair's; each device's W lies inside the PMOS row's window beside a
*            thick-oxide device (DR-21)
*   s_clear  MN8, S to VSS with gate CK: empties S while CK is high, so that MP5/MP6 hold no split
*            against MN1 through a short CK high (DR-24)
*   eq       MN1 equalises X and X_N while CK is high
*   eq_p     MP8, X to X_N with gate CKB, equalises beside MN1 while CK is high: after a CK low in which
*            nothing evaluates X and X_N sit well above half VDD, where MN1 has too little gate drive
*            to equalise them within a short CK high and a PMOS has the most
*   ck_inv   MN9/MP9, the inverter that makes CKB from CK for MP8 (groups ck_inv_n and ck_inv_p)
*   sense    MN2/MN3 cross-coupled NMOS sense pair
*   tail     MN4 on EI enables the sense pair
*   eo_p     MP3/MP4 pull EO up once X or X_N has fallen
*   eo_n     MN5 holds EO low while CK is high
*   eo_hold  MN6/MN7, in series from EO to VSS with gates X and X_N, hold EO low while both outputs
*            stay near the precharge level
*
* EO must not rise before evaluation (DR-1). Option and detector, both:
*   - MP3/MP4 are sg13_hv_pmos in the hand sizes. With sg13_lv_pmos (l 0.13 um) in their place, EO rose to 96 % of VDD during
*     an idle evaluation phase of 2.5 ns at typ ("First-cell probes", section dr1, pre-layout).
*   - the hold stack MN6/MN7 makes EO a NAND of X and X_N whose switching point lies below the precharge
*     level: while both outputs sit at the precharge level the stack conducts and holds EO low for as
*     long as CK stays low. Without it, an idle EO rose to 18.8 % of VDD at typ and 16.5 % at slow within
*     a 50 ns evaluation phase (same section).
* The hold stack turns off once the falling output is below the NMOS threshold, so EO rises only after
* one output has fallen.
* A is the late pair: it drives pass-transistor sources only, never gates, so an A that arrives a stage
* after B only delays the cell (DR-20). A B that arrives after A is a hazard: both outputs fall together.
* The restore, its header, MN8 and MP8 with its inverter are options of the loop (restore none or gated,
* s_clear none or nmos, eq_p none or lv); a sized CDL whose option is none leaves their devices out.
* These are the hand sizes, the loop's hand point. The loop (cells/crdl_xor2/space.toml) chooses the
* sizes and the device options of the pair and of MP3/MP4 that the drives take (chosen.toml), and each
* drive's CK phases are stated in ck_phases.toml.
*.PININFO A:I A_N:I B:I B_N:I CK:I EI:I EO:O X:O X_N:O VDD:P VSS:G
* group pass: XMNA XMNB XMNC XMND
* group pair: XMP1 XMP2
* group eq: XMN1
* group sense: XMN2 XMN3
* group tail: XMN4
* group eo_p: XMP3 XMP4
* group eo_n: XMN5
* group eo_hold: XMN6 XMN7
* group restore: XMP5 XMP6
* group header: XMP7A XMP7B
* group s_clear: XMN8
* group eq_p: XMP8
* group ck_inv_n: XMN9
* group ck_inv_p: XMP9
.SUBCKT crdl_xor2 A A_N B B_N CK EI EO X X_N VDD VSS
XMNA X B A_N VSS sg13_lv_nmos w=0.5u l=0.13u
XMNB X B_N A VSS sg13_lv_nmos w=0.5u l=0.13u
XMNC X_N B A VSS sg13_lv_nmos w=0.5u l=0.13u
XMND X_N B_N A_N VSS sg13_lv_nmos w=0.5u l=0.13u
XMP1 X X_N VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XMP2 X_N X VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XMN1 X CK X_N VSS sg13_lv_nmos w=0.5u l=0.13u
XMN2 X X_N T VSS sg13_lv_nmos w=0.5u l=0.13u
XMN3 X_N X T VSS sg13_lv_nmos w=0.5u l=0.13u
XMN4 T EI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP3 EO X VDD VDD sg13_hv_pmos w=0.3u l=0.45u
XMP4 EO X_N VDD VDD sg13_hv_pmos w=0.3u l=0.45u
XMN5 EO CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN6 EO X H VSS sg13_lv_nmos w=0.5u l=0.13u
XMN7 H X_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP5 X X_N S VDD sg13_lv_pmos w=0.5u l=0.13u
XMP6 X_N X S VDD sg13_lv_pmos w=0.5u l=0.13u
XMP7A S CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP7B S CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN8 S CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP8 X CKB X_N VDD sg13_lv_pmos w=0.3u l=0.13u
XMN9 CKB CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP9 CKB CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ENDS crdl_xor2
