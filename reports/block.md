# Routed block

The block of flow/block computes y = a ^ b ^ c on 8 bits through two ranks of crdl_xor2_1 between
sg13g2_dfrbp_1 registers, with sg13g2_nor3_1 gate pairs and the CRDL CK (ck) behind one
sg13g2_dlygate4sd3_1 (flow/README.md, section Routed block). Every figure of the first three sections
comes from one run on commit ebd52fb, with crdl_xor2_1 drawn on 21 sites with its Metal2 pin stubs:

    make block BLOCK_CORES=2
    make block-sta
    signoff run signoff/yacrdl.toml --only routed

The block of an earlier run with the same flow files gave the same STA tables.

## Placement and routing

| figure | value |
|---|---|
| die | 129.02 um by 129.02 um |
| core | 93.60 um by 90.72 um, 24 rows of 195 CoreSite sites, 8491.4 um2 |
| cell area | 3720 um2, 44 % of the core (fill and decap cells aside) |
| wire length after detailed routing | 4932 um: Metal2 1978 um, Metal3 2527 um, Metal4 419 um, Metal5 7 um |
| vias | 1072 |
| detailed-route violations | 0 |
| signoff's routed check | passes: the block uses every row cell as drawn, and its GDS passes the kit's DRC and LVS |

All 97 instances of the hand netlist reach the final netlist with their own names and masters:

| master | instances |
|---|---|
| sg13g2_dfrbp_1 | 40 |
| sg13g2_nor3_1 | 32 |
| crdl_xor2_1 | 16 (38.10 um2 each) |
| sg13g2_or2_1 | 8 |
| sg13g2_dlygate4sd3_1 | 1 |
| CTS buffers and dummy loads (sg13g2_buf_4, sg13g2_buf_8, sg13g2_buf_1, sg13g2_inv_2, sg13g2_inv_1) | 22, 10, 7, 2, 1 |
| fill and decap cells | 454 |

The detailed router reaches every pin of every crdl_xor2_1. Before this run the cell was 18 sites wide
with bare Metal2 via pads on A and B, and the router left 23 Metal2 shorts at those pads, which LVS
also saw. Those pads were short of M2.d and walled in by the cell's own Metal2, so the cell now ends six
ports on a Metal2 stub of Mn.d area (report "crdl_xor2_1 sizing loop", section Pins).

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
| setup | 3.995 | 0 | ck_lag/X to bit_[6].reg_y/D |
| hold | 0.334 | 0 | bit_[1].reg_a/Q_N to bit_[1].reg_y/D |
| max_slew | -0.854 | 104 | 0.934 ns at bit_[7].rank_1/EO, limit 0.080 ns |
| max_capacitance |  | 0 |  |
| data check gate_pair_window | 0.150 | 0 | bit_[7].reg_c/Q_N to bit_[7].gate_c/C |
| data check sources_settled | 5.310 | 0 | bit_[2].reg_a/Q to bit_[2].rank_1/A |
| data check gates_after_ck | 0.127 | 0 | ck_lag/X to bit_[4].rank_2/CK |
| data check data_before_ei | 0.019 | 0 | ck_lag/X to bit_[4].rank_1/B |
| data check capture_lead | 0.296 | 0 | clk to bit_[4].reg_y/CLK |

### slow_1p08V_125C

| check | worst slack (ns) | violations | worst path or pin |
|---|---|---|---|
| setup | 3.364 | 0 | ck_lag/X to bit_[6].reg_y/D |
| hold | 0.564 | 0 | bit_[1].reg_a/Q_N to bit_[1].reg_y/D |
| max_slew | -1.597 | 114 | 1.677 ns at bit_[7].rank_1/EO, limit 0.080 ns |
| max_capacitance |  | 0 |  |
| data check gate_pair_window | 0.246 | 0 | bit_[7].reg_c/Q_N to bit_[7].gate_c/C |
| data check sources_settled | 5.492 | 0 | bit_[2].reg_a/Q to bit_[2].rank_1/A |
| data check gates_after_ck | 0.196 | 0 | ck_lag/X to bit_[4].rank_2/CK |
| data check data_before_ei | 0.042 | 0 | ck_lag/X to bit_[4].rank_1/B |
| data check capture_lead | 0.649 | 0 | clk to bit_[4].reg_y/CLK |

Every protocol check holds at both corners. The one kind of violation is max_slew, a row of
signoff/pending at each corner: every crdl_xor2_1 input pin has a max_transition of 80 ps, the slowest
slew of its grid, while the cell's own outputs drive the next rank, the capture flip-flops and EI with
slower edges (`models:data_slew_range`). The worst pin is the first rank's EO, which drives the second
rank's EI.

STA's hold paths run from the input registers through both ranks to the capture flip-flops. In
silicon those paths are closed at clk's rise, since the gate-pair NORs take every gate rail low before
a register changes, and STA, which does not know it, keeps them as a bound.

