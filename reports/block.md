# Routed block

The block of flow/block computes y = a ^ b ^ c on 8 bits through two ranks of crdl_xor2_1 between
sg13g2_dfrbp_1 registers, with sg13g2_nor3_1 gate pairs and the CRDL CK (ck) behind one
sg13g2_dlygate4sd3_1 (flow/README.md, section Routed block). Every figure of the first three sections
comes from one run on commit 7a59de9, with crdl_xor2_1 (d070 with MP8 and its CK inverter) drawn on 23
sites with seven Metal2 pin stubs:

    make block BLOCK_CORES=2
    make block-sta
    signoff run signoff/yacrdl.toml --only routed

## Placement and routing

| figure | value |
|---|---|
| die | 129.89 um by 129.89 um |
| core | 94.56 um by 90.72 um, 24 rows of 197 CoreSite sites, 8578.5 um2 |
| cell area | 3718 um2, 43 % of the core (fill and decap cells aside) |
| wire length after detailed routing | 5471 um: Metal2 2789 um, Metal3 1924 um, Metal4 757 um |
| vias | 1096 |
| detailed-route violations | 0 |
| signoff's routed check | passes: the block uses every row cell as drawn, and its GDS passes the kit's DRC and LVS |

All 97 instances of the hand netlist reach the final netlist with their own names and masters:

| master | instances |
|---|---|
| sg13g2_dfrbp_1 | 40 |
| sg13g2_nor3_1 | 32 |
| crdl_xor2_1 | 16 (41.73 um2 each) |
| sg13g2_or2_1 | 8 |
| sg13g2_dlygate4sd3_1 | 1 |
| CTS buffers and dummy loads (sg13g2_buf_4, sg13g2_buf_8, sg13g2_inv_1, sg13g2_inv_2, sg13g2_buf_1) | 22, 8, 4, 3, 2 |
| fill and decap cells | 461 |

The detailed router reaches every pin of every crdl_xor2_1. An 18-site cell with bare Metal2 via pads
on A and B left 23 Metal2 shorts at those pads, which LVS also saw: they were short of M2.d and walled
in by the cell's own Metal2, so the cell ends seven ports on a Metal2 stub of Mn.d area (report
"crdl_xor2_1 sizing loop", section Pins). The LEF's OBS holds every Via1 cut of the cell: without them
the router dropped its own Via1 onto two of the cell's, and the block's DRC failed V1.a, V1.b and M2.c1.

The first LVS of the block failed on its supplies. keep.tcl marks the hand netlist's instances
dont_touch, and OpenROAD's global_connect skips such an instance (ODB-0383), so no supply pin was
joined to VDD or VSS. keep.tcl now joins them with the platform's rules before it marks them.

## Static timing

OpenSTA in OpenROAD (`flow/block/sta.tcl`) reads the final database, the SDC and the SPEF that ORFS
extracts with the platform's OpenRCX rules. Both corners use that one extraction. The typ corner reads
the kit's sg13g2_stdcell_typ_1p20V_25C.lib with lib/yacrdl_typ_1p20V_25C.lib, and the slow corner the
kit's sg13g2_stdcell_slow_1p08V_125C.lib with lib/yacrdl_slow_1p08V_125C.lib. Clocks are propagated
through the built trees. The tables are the output of `python3 -m yacrdl.block sta` (make block-sta).
A max_slew or max_capacitance row gives the slew or load of the worst pin, and a data check's row its
path.

### typ_1p20V_25C

| check | worst slack (ns) | violations | worst path or pin |
|---|---|---|---|
| setup | 3.876 | 0 | ck_lag/X to bit_[2].reg_y_n/D |
| hold | 0.274 | 0 | bit_[7].reg_a/Q to bit_[7].reg_y_n/D |
| max_slew | -2.499 | 104 | 2.579 ns at bit_[3].rank_1/X_N, limit 0.080 ns |
| max_capacitance |  | 0 |  |
| data check gate_pair_window | 0.163 | 0 | bit_[0].reg_b/Q_N to bit_[0].gate_b/C |
| data check sources_settled | 5.281 | 0 | bit_[4].reg_a/Q to bit_[4].rank_1/A |
| data check gates_after_ck | 0.130 | 0 | ck_lag/X to bit_[0].rank_2/CK |
| data check data_before_ei | 0.023 | 0 | ck_lag/X to bit_[5].rank_1/B |
| data check capture_lead | 0.299 | 0 | clk to bit_[1].reg_y_n/CLK |

### slow_1p08V_125C

| check | worst slack (ns) | violations | worst path or pin |
|---|---|---|---|
| setup | 3.010 | 0 | ck_lag/X to bit_[2].reg_y_n/D |
| hold | 0.452 | 0 | bit_[7].reg_a/Q_N to bit_[7].reg_y_n/D |
| max_slew | -4.156 | 139 | 4.236 ns at bit_[3].rank_1/X_N, limit 0.080 ns |
| max_capacitance |  | 0 |  |
| data check gate_pair_window | 0.266 | 0 | bit_[0].reg_b/Q_N to bit_[0].gate_b/C |
| data check sources_settled | 5.447 | 0 | bit_[4].reg_a/Q to bit_[4].rank_1/A |
| data check gates_after_ck | 0.202 | 0 | ck_lag/X to bit_[0].rank_2/CK |
| data check data_before_ei | 0.049 | 0 | ck_lag/X to bit_[5].rank_1/B |
| data check capture_lead | 0.650 | 0 | clk to bit_[7].reg_y_n/CLK |

Every protocol check holds at both corners. The one kind of violation is max_slew, a row of
signoff/pending at each corner: every crdl_xor2_1 input pin has a max_transition of 80 ps, the slowest
slew of its grid, while the cell's own outputs drive the next rank, the capture flip-flops and EI with
slower edges (`models:data_slew_range`). The worst pin is a first-rank X_N, which the thick-oxide pair
alone takes to VDD and which drives the second rank's A_N.

STA's hold paths run from the input registers, or from ck through the gate-pair NORs, through both
ranks to the capture flip-flops; the worst now takes the first rank's source falling from the
precharge level, an arc Liberty holds since commit a8ea897. In silicon those paths are closed at clk's rise,
since the gate-pair NORs take every gate rail low before a register changes, and STA, which does not
know it, keeps them as a bound. The late pair's falling edge is timed: `report_checks -through
bit_[0].rank_2/A -fall_to bit_[0].reg_y/D`, and the same through A_N, find a path at both corners,
with the arcs of falling A and A_N.

## Function at transistor level

We simulate the routed block's final netlist (build/block/6_final.v, 136 cells with the clock trees)
with every cell as the netlist that `signoff extract` writes for it, the kit's cells as well, in one
plain ngspice deck a corner with the project's model includes and options (`yacrdl.blocksim`). The
deck holds each cell's own extracted capacitance and no wiring of the block. Run: `make block-function`
on commit 7a59de9, both corners at once on two cores, 226 s.

### Stimulus and reading

- rst_n is low from the start and rises at 5 ns, in the clk low before clk's first rise at 10 ns.
- clk has a 10 ns period, 5 ns high and 5 ns low, the shortest CK phases crdl_xor2_1 claims. Every
  source has 100 ps edges.
- Eight words (a, b, c), drawn once with `random.Random(32)` and kept in the bench settings, change 1 ns
  after a clk rise, one a period.
- A word is captured two clk rises after it is applied, and y and y_n are read 4 ns after that rise. A
  bit below 20 % of VDD reads 0, one above 80 % reads 1, and one between fails its word. y must equal
  a ^ b ^ c and y_n its complement.

### Words

Every word matched at both corners. The table is the typ corner's, and the slow corner captured the same words.

| word | a | b | c | expected y | y | y_n | result |
|---|---|---|---|---|---|---|---|
| 1 | 00100111 | 01101101 | 01001010 | 00000000 | 00000000 | 11111111 | pass |
| 2 | 10011011 | 01111001 | 11111110 | 00011100 | 00011100 | 11100011 | pass |
| 3 | 00001100 | 00010011 | 00110011 | 00101100 | 00101100 | 11010011 | pass |
| 4 | 10100110 | 10101001 | 00011101 | 00010010 | 00010010 | 11101101 | pass |
| 5 | 11110000 | 10111101 | 00000000 | 01001101 | 01001101 | 10110010 | pass |
| 6 | 01000000 | 00000100 | 11111000 | 10111100 | 10111100 | 01000011 | pass |
| 7 | 01100111 | 10010011 | 01100111 | 10010011 | 10010011 | 01101100 | pass |
| 8 | 11100100 | 00101001 | 10101011 | 01100110 | 01100110 | 10011001 | pass |

### Lead of the capture

On bit 0 at each of the eight capture edges, from clk's 50 % point at the capture flip-flop's CLK pin:
to ck's 50 % point at the CK pin of rank 2, and to D of reg_y and reg_y_n leaving its evaluated level
by 10 % of VDD. The hold time is that of the hold_rising arc from CLK to D of sg13g2_dfrbp_1 in the
kit's Liberty at the corner, at the first related_pin_transition at or above the greatest CLK
transition seen (so the 516.4 ps column), the greater of rise_constraint and fall_constraint.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| clk to ck at rank 2, least of 8 edges | 548.6 ps | 873.9 ps |
| clk to D leaving its level, least of 16 | 583.5 ps | 932.7 ps |
| CLK transition, 20 % to 80 %, greatest | 34.0 ps | 48.3 ps |
| hold of sg13g2_dfrbp_1 at that table point (fall_constraint) | 69.6 ps | 99.6 ps |
| lead less hold | 513.9 ps | 833.1 ps |

D leaves its level 34.9 ps (typ) and 58.8 ps (slow) after ck reaches the cell, as MN1 and MP8 start
to equalise X and X_N, so the delay cell sets the lead. On the hand netlist with sg13g2_nor2_1 gate pairs
(commit 03988cb) a new word reached x2 174 ps after clk through rails that ck alone held, before ck
rose; the NOR3 of clk, ck and the register takes the rails low first.

### DR-26

One more extracted crdl_xor2_1, off the block, runs in the same deck from ideal sources. CK falls at
5 ns and rises 5 ns later. A_N and B_N stay at 0 V, and A is at 0 V while CK falls. B and EI rise
100 ps after CK starts to fall, and A rises 1 ns after B. X and X_N carry 5 fF and EO 2 fF.

| node | typ, A starts to rise | typ, end of CK low | slow, A starts to rise | slow, end of CK low |
|---|---|---|---|---|
| X | 0.007 V | 0.000 V | 0.006 V | 0.000 V |
| X_N | 0.007 V | 1.200 V | 0.005 V | 1.071 V |
| EO | 1.080 V | 1.200 V | 0.480 V | 1.080 V |

| crossing, from B's 50 % point | typ | slow |
|---|---|---|
| X to 20 % of VDD | 60 ps | 85 ps |
| X_N to 20 % of VDD | 57 ps | 80 ps |
| EO to 80 % of VDD | 828 ps | 1744 ps |

This is the hazard as DR-26 gives it. With the source pair at 0 V, B pulls both outputs low within
about 60 ps at typ and 85 ps at slow, and EO rises on the two low outputs, at typ before A arrives. The
outputs end CK low at the values A = B = 1 gives, but a stage enabled by this EO would evaluate while
both its sources are low. The figures are reported and never judged.

### Pending rows and failures

A mismatch fails the check unless signoff/pending holds `block:function:CORNER`, and a lead below the
hold time fails unless it holds `block:lead:CORNER`. A listed row under which nothing fails must go. A
missing corner, a missing, failed or garbled measure, an ngspice error line, a log without its end marker
or a transient that stopped short fails the check at once. A DR-26 crossing that never comes is printed
as such.
