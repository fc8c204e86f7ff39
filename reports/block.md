# Routed block

The block of flow/block computes y = a ^ b ^ c on 8 bits through two ranks of crdl_xor2_1 between
sg13g2_dfrbp_1 registers, with sg13g2_nor2_1 gate pairs and the CRDL CK (ck) behind one
sg13g2_dlygate4sd3_1 (flow/README.md, section Routed block). Every figure below comes from one run
in a fresh clone of commit 350c3cd, with an empty HOME and pinned to two cores:

    make build/gds/crdl_xor2_1.gds build/lef/crdl_xor2_1.lef
    env HOME=EMPTY taskset -c 0,1 make block
    taskset -c 0,1 make block-sta
    taskset -c 0,1 signoff run signoff/yacrdl.toml --only routed

An earlier `make block` of the same flow files gave the same databases, by the hash that ORFS logs
for each step's odb, and `make block-sta` on it gave the same tables.

## Placement and routing

| figure | value |
|---|---|
| die | 126.78 um by 126.78 um |
| core | 91.20 um by 86.94 um, 23 rows of 190 CoreSite sites, 7928.9 um2 |
| cell area | 3311 um2, 42 % of the core (fill and decap cells aside) |
| wire length after detailed routing | 4131 um: Metal2 1707 um, Metal3 1995 um, Metal4 408 um, Metal5 20 um |
| vias | 922 |
| detailed-route violations left after 10 iterations | 25: 23 Metal2 shorts, 1 Metal2 minimum area, 1 recheck |

All 97 instances of the hand netlist reach the final netlist with their own names and masters. CTS
adds 22 sg13g2_buf_4 and 6 sg13g2_buf_1, the latter as dummy loads of ck's tree.

| master | instances | area (um2) |
|---|---|---|
| sg13g2_dfrbp_1 | 40 | 2104.70 |
| crdl_xor2_1 | 16 | 522.55 |
| sg13g2_nor2_1 | 32 | 232.24 |
| sg13g2_or2_1 | 8 | 72.58 |
| sg13g2_dlygate4sd3_1 | 1 | 16.33 |
| sg13g2_buf_4 (CTS) | 22 | 319.33 |
| sg13g2_buf_1 (CTS) | 6 | 43.55 |
| sg13g2_decap_8, sg13g2_decap_4, sg13g2_fill_2, sg13g2_fill_1 | 329, 32, 36, 42 | 4617.64 |

crdl_xor2_1 takes 32.66 um2 in the block, since its LEF is now 8.64 um wide, while the committed
Liberty still gives the 29.03 um2 of the layout before.

## Faults at crdl_xor2_1's pins

Every violation that the detailed router leaves, and every DRC violation that signoff's routed
check finds, lies inside a crdl_xor2_1 at its pin A or B. Pin access itself completes (639 pins, no
DRT-0073 or DRT-0085). Places are in the cell's own um, R0.

| place | pin | what is there |
|---|---|---|
| (5.28, 1.58) | B | the pin's Metal2 pad, 0.20 um by 0.29 um (0.058 um2), between X_N's Metal2 0.235 um below and X's 0.225 um above |
| (6.72, 1.10) | A | the pin's Metal2 pad, 0.20 um by 0.29 um, between X_N's Metal2 0.215 um below and B_N's 0.275 um above |

- The router runs each pad on in Metal2, the layer's preferred direction, into the neighbouring bar:
  10 shorts of B with X_N and 7 of B with X, 4 of A with X_N and 2 of A with B_N. By the router's own
  count of iterations it left 26 violations after iteration 3, 24 after 4, 27 after the stubborn-tile
  iteration 5 and 25 after iteration 10, skipping 6 to 9. Two earlier runs with ORFS's default of 64
  iterations stood at 24 to 27 from iteration 3 on and were stopped in iteration 10; their iteration
  5 took 6 and about 10 minutes.
- KLayout finds M2.d (0.144 um2) on 12 of the 32 pads. The others are merged with the router's
  Metal2 or with the bar they short to. The cell alone fails M2.d at the same two places (`signoff run
  signoff/yacrdl.toml --only drc`).
- With the shorted nets, LVS counts 1000 sg13_lv_nmos and 877 sg13_lv_pmos in the layout against 1365
  and 1237 in the schematic (parallel ones as one), and 932 nets against 1924.

Allowing vias in pins on Metal2 (VIA_IN_PIN_MIN_LAYER and VIA_IN_PIN_MAX_LAYER, Metal1 or Metal2 to
Metal2) left pin A of all 16 cells without an access point (DRT-0073), so the flow keeps the default.

## Static timing

OpenSTA in OpenROAD (`flow/block/sta.tcl`) reads the final database, the SDC and the SPEF that ORFS
extracts with the platform's OpenRCX rules. Both corners use that one extraction. The typ corner
reads the kit's sg13g2_stdcell_typ_1p20V_25C.lib with lib/yacrdl_typ_1p20V_25C.lib, and the slow
corner the kit's sg13g2_stdcell_slow_1p08V_125C.lib with lib/yacrdl_slow_1p08V_125C.lib. Clocks are
propagated through the built trees. The tables are the output of `python3 -m yacrdl.block sta` (make
block-sta). A max_slew or max_capacitance row gives the slew or load of the worst pin, and a data
check's row its path.

### typ_1p20V_25C

| check | worst slack (ns) | violations | worst path or pin |
|---|---|---|---|
| setup | 4.127 | 0 | ck_lag/X to bit_[6].reg_y_n/D |
| hold | 0.100 | 0 | bit_[0].reg_a/Q_N to bit_[0].reg_y_n/D |
| max_slew | -0.765 | 80 | 0.845 ns at bit_[7].rank_1/EO, limit 0.080 ns |
| max_capacitance |  | 0 |  |
| data check gate_pair_window | -0.314 | 32 | bit_[4].reg_b/Q_N to bit_[4].gate_b/B |
| data check sources_settled | 5.180 | 0 | bit_[5].reg_a/Q to bit_[5].rank_1/A |
| data check gates_after_ck | 0.066 | 0 | ck_lag/X to bit_[0].rank_2/CK |
| data check data_before_ei | 0.025 | 0 | ck_lag/X to bit_[7].rank_1/B_N |
| data check capture_lead | 0.153 | 0 | clk to bit_[3].reg_y/CLK |

### slow_1p08V_125C

| check | worst slack (ns) | violations | worst path or pin |
|---|---|---|---|
| setup | 3.549 | 0 | ck_lag/X to bit_[6].reg_y_n/D |
| hold | 0.162 | 0 | bit_[6].reg_a/Q_N to bit_[6].reg_y_n/D |
| max_slew | -1.424 | 99 | 1.504 ns at bit_[7].rank_1/EO, limit 0.080 ns |
| max_capacitance |  | 0 |  |
| data check gate_pair_window | -0.493 | 32 | bit_[4].reg_b/Q_N to bit_[4].gate_b/B |
| data check sources_settled | 5.289 | 0 | bit_[5].reg_a/Q to bit_[5].rank_1/A |
| data check gates_after_ck | 0.103 | 0 | ck_lag/X to bit_[0].rank_2/CK |
| data check data_before_ei | 0.049 | 0 | ck_lag/X to bit_[7].rank_1/B_N |
| data check capture_lead | 0.425 | 0 | clk to bit_[3].reg_y/CLK |

Each kind of violation is a row of signoff/pending:

- max_slew: every crdl_xor2_1 input pin has a max_transition of 80 ps, the slowest slew of its
  grid, while the cell's own outputs and the gate-pair NORs drive them with slower edges
  (`models:data_slew_range`). The worst pin is the first rank's EO, which drives the second rank's EI.
- gate_pair_window: each gate pair's data input changes 0.268 ns to 0.314 ns at typ (0.420 ns to
  0.493 ns at slow) before ck rises at its NOR. The input flip-flops launch on clk's tree (Q_N of
  bit_[4].reg_b at 0.439 ns after clk), while ck reaches the NOR through ck_lag and its own tree (at
  0.753 ns). The gate rail then follows the new data at the end of CK low, after the cell has
  evaluated and before it precharges. This is the netlist's clocking, which puts ck behind clk for
  the capture lead.

STA times the hold paths from the input registers through both ranks to the capture flip-flops
(0.100 ns at typ) on the Liberty arcs from A and A_N. They stand for a real race, since the input
registers change while CK is still low and the first rank still passes its sources.

## Wall times

| step | wall time |
|---|---|
| `make block`, from the block check to the copied GDS | 1317 s (21 min 57 s) |
| of which global routing, with its pin access | 213 s |
| of which detailed routing, with its pin access | 1035 s |
| `make block-sta`, both corners | 1.2 s |
| `signoff run signoff/yacrdl.toml --only routed` | 27.7 s |

The load average of the machine was 9 on its 8 cores when it was read during detailed routing, from
other work on the other six. An earlier `make block` of the same flow files, pinned the same way and
with an empty HOME, took 1003 s.
