# Test cases

The inputs that the project's tests read are written here by hand, a folder for each part under test.
A file's name says what is wrong with it. Files taken from elsewhere belong in tests/fixtures.

| folder | read by | holds |
|---|---|---|
| netlist | test_netlist.py, test_layout.py | small hand CDLs; `valid_cell.cdl` reads, and each other file is that cell with one fault |
| layout | test_layout.py | replacements for one file of a copy of crdl_xor2: `*.layout.toml` and `*.placement.toml` take the place of layout.toml and placement.toml (`thin_between_thick.placement.toml` puts the restore pair between thick-oxide devices, `unknown_device` names a device the cell lacks), and `*.sizes.toml` gives W and L in um per device, from which the sized CDL is written by `yacrdl.netlist.sized_text` (thick-oxide PMOS and the header at and just past the row's 0.535 um) |
| lef | test_lef.py | synthetic cells for the LEF writer, each merged over `clean_cell.toml` and drawn by tests/layouts.py, one file of junk bytes, and `site_*.template.toml`, row sites in place of tech/template.toml's |
| template | test_template.py | bad kit inputs for tech/measure_template.py and a row template that is not TOML. `density.cdl` and `density.lef` are a made-up kit library for the area per device (cells of 10, 12, 9 and no transistors, counted with their m), `garbled_line.cdl` is that CDL with a transistor line cut short inside its parameters, and `density_without_nine.lef` lacks the MACRO of the cell of 9 |
| bench | test_chain.py, test_precharge.py, test_bench.py, test_hand.py | measure listings of the chain-state deck, bad CK-phase claims and bench settings, and a switched-capacitor cell. `xor2_1_typ.txt` is taken from the ngspice log of `python3 -m yacrdl.cli chain crdl_xor2_1 build/extracted/crdl_xor2_1.spice typ DIR --phases 10 10 50 50` with the deck of the commit that added it, on the extraction by `signoff extract` of crdl_xor2_1 of the layout of commit bea652d (the gated restore, 21 sites), which does not hold its precharge through an idle CK low, so the reads after each idle CK low are the worst of the listing, by `grep -E "^(chain: |c[0-9]+_[a-z0-9_]+ +=|\s*\.meas .*failed)" run.log`, which keeps its `chain:` marker lines, its measure lines and any failed-measure lines (the passes before the last stop after the legal vectors, so their later measures fail; the last pass holds the short phases' measures and the hold run's). Each other `.txt` is that listing with the one fault its name gives, in the last pass: `failed_ei`, `failed_rise` (`c1_ei_2`, `c1_rise_3`) and `failed_level` (the hold run's `c1_lxn_lidle`) as failed measures; `missing_first_delay` (`c1_fall_1`), `missing_skewed` (`c1_fall_s1`), `missing_held` (`c1_hlxn_2`), `missing_driver` (`c1_drise1_2`) and `missing_hazard` (`c1_zx_1`) lack a line of the short phases, `missing_level` (`c1_lx_l2`) and `missing_measure` (`c1_rise_l2`) a line of the hold run; `garbled_number` (`c1_lxn_3`) and `garbled_skewed` (`c1_rise_s2`) have a letter O for a zero in a number; `truncated` stops before the hold run's `c1_fall_l3`, and `two_passes` lacks the last pass. `ck_phases_*.toml` and `settings_*.toml` are read by test_bench.py, and `cap_cell.sp` is the cell of the energy hand check in test_hand.py |
| kit | test_kit.py | a made-up Liberty library in ps, fF and nW with three cells; `valid.lib` reads, and each other `.lib` is that library with the one fault its name gives |
| eo_gate | test_eo_gate.py | faulty copies of crdl_xor2 for the EO-gate bench, each with its comment lines dropped (`no_eo_hold.cdl` lacks MN6, MN7 and their group, `eo_p_source_off_vdd.cdl` has the sources of MP3/MP4 on an unconnected net P, `hold_gate_on_ei.cdl` has MN7's gate on EI), and ngspice logs. `typ_600mv.txt` is the log of `python3 -m yacrdl.eo_gate cells/crdl_xor2/crdl_xor2.cdl typ 600`, and each other `.txt` but one is that log with the fault its name gives. `op_failed.txt` is the log of the same deck with a second source on VSS, so the operating point fails and nothing is printed |
| loop | test_loop.py, test_loop_picks.py | `valid_space.toml`, a copy of cells/crdl_xor2/space.toml with CK phases of 2.5 ns to 50 ns and every range at the row's limit (every PMOS at 0.535 um, the window beside a thick-oxide device), `thin_row_space.toml`, that file without its thick-oxide options, so the PMOS window is the thin-oxide row's 0.845 um, and `*.space.toml`, each one of these with the one fault its name gives (a range just past a row limit, the header's among them, loads unlike the bench's, an unknown choice rule, a missing reason, a missing or extra group, k over n, a reversed range, a model of the wrong kind or unknown, a seed that is no integer, no draws, broken TOML, an option none with a size, a group drawn with an unknown group or with one that has no option none, a group drawn with another whose own options lack none); `chosen.toml`, a chosen point of crdl_xor2_1 with the restore none and eq_p none, `chosen_gated.toml`, one with the restore gated, MN8 left out and MP8 with its CK inverter drawn, and `chosen_*.toml`, the first with one fault; `hand_typ_2p5_50.txt`, the measure listing of the chain-state bench on the hand sizes (the restore gated, MN8 drawn) before layout at typ with 2.5 ns phases and a hold run at 50 ns, cut from the log as `xor2_1_typ.txt` is: `python3 -m yacrdl.cli chain crdl_xor2_1 build/hand/crdl_xor2_1.cdl typ build/chain/hand_2p5/typ --phases 2.5 2.5 50 50` with the deck of the commit that added it, with build/hand/crdl_xor2_1.cdl written by `python3 -c "from yacrdl import netlist; print(netlist.sized_text('cells/crdl_xor2/crdl_xor2.cdl', 'crdl_xor2_1'), end='')"` |
| characterise | test_characterise.py | `no_grid.toml`, `falling_grid.toml`, `point_outside.toml` and `no_sources.toml`, each a cells/crdl_xor2/liberty.toml with small grids and the one fault its name gives (no slew grid, a slew grid that falls, a specify point past the grid, no table of source pins); `buffers.spice`, two made-up buffer subcircuits, one with a buffer's ports and one whose output is not named X; `small.lib`, a made-up Liberty cell with a rise and a fall table on one arc and a rise table on another, none with its transition table, for the specify block and the check that refuses a delay without its transition; `both_edges.lib`, one arc with all four tables |
| layout (dense) | test_dense.py | `layout/garbled_gate_pitch.toml`, the values the test puts in place of `[gate_pitch.thick] contacted_gap` in a copy of tech/template.toml (a quoted number, zero, 9 um, a boolean), each of which must fail with the key's name; the other tests of the file draw the committed sized CDL with the kit's rules or with one rule changed |
| route | test_route.py | `xor2_grid.json`, the router's inputs for crdl_xor2_1 as the committed sized CDL and placement draw it (grid lines, rules and fixed shapes in nm) with the blocked resources and conflict sets that the router of commit ae46e22, the last one with the x-binned shape index, builds from them. It is written by `PYTHONPATH=. python3 tests/cases/route/write_grid.py`, which takes that router from git, and a later commit can be given as its argument. Resources are numbered in sorted order. Each conflict set is kept as its size and the first 16 hex digits of the SHA-256 of its sorted numbers, because the sets hold 861614 entries in all. The garbled copies that the test reads are made from it in a temporary folder |
| report | test_report.py | `records.csv`, a hand-written excerpt of a loop record with the columns the option ranking reads, and `hand_point.csv`, the hand point's row copied whole from the committed record of crdl_xor2_1 for the option tables, whose levels the test replaces |
| split | test_split.py | `gated_restore.cdl`, the sized CDL of crdl_xor2_1 at commit bea652d (d053's sizes with the gated restore), copied whole, whose branches hold every role; `hand_cell.sp`, a cell with crdl_xor2's ports whose X, X_N, S and EO are CK inverters loaded with 50 fF, 50 fF, 50 fF and 10 fF (X_N is filled from S through a restore device), for the hand check of yacrdl.split; `no_node_h.sp`, that cell without H; `with_resistor.sp`, that cell with X's capacitor behind a resistor; `restore_none.sp`, that cell with no S and X_N filled from VDD; `hand_typ.txt`, the measure listing of `python3 -m yacrdl.cli split crdl_xor2_1 tests/cases/split/hand_cell.sp build/split/hand` with the deck of the commit that added it, cut from its log by `awk '/^chain: c1 .* pass 3 /{last=1} /^chain: done/{last=0} /^chain: /{print; next} last && /^(c[0-9]+_[a-z0-9_]+ *=\|[ \t]*\.meas .*failed)/' run.log`, which keeps every `chain:` marker line and the measure lines of the last pass. Its measure names can fill the 20 columns that ngspice gives them, so no space need come before the `=` |
| pin_access | test_pin_access.py | `cell.lef`, a made-up cell crdl_test_1, 1.44 um wide, with the signal pins A and X (X without a USE line) beside VDD and VSS; `valid.txt`, a report of flow/pin_access.tcl written by hand for it, four placements in R0 and MX whose counts differ between the two R0 placements in opposite order for A and X, the lesser at 1 access point; `reversed.txt`, the same report with the placements and the pin lines of each in reverse order; each other `.txt` but the logs is `valid.txt` with the one fault its name gives (`zero_access` puts A at 0, `missing_pin` drops a pin line of the MX placement, `unknown_pin` adds a pin Y, `garbled_count` has a letter O for a count, `garbled_line` lacks the space before a count, `truncated` stops before its end line, `end_count` counts one pin too many, `empty` is empty, `no_placement` has the header alone, `no_rows` lacks its rows line, `missing_lef` names a LEF that is not there); `log_clean.txt`, a short openroad log without errors, and `log_drt_0073.txt`, the same with a DRT-0073 line; `no_pattern.txt`, `zero_access.txt` with A at 3 in its second R0 placement and X without a valid access pattern in the first MX placement, and `log_drt_0085.txt`, a log whose DRT-0085 falls in that X's run; `xor2_16_sites.lef`, crdl_xor2_1's LEF of commit 60efcb8, before its ports reached Metal2, for the flow's own run |
| blocksim | test_blocksim.py | `cells.lib`, a made-up Liberty library in ps with an inverter, a buffer, a filler without pins, a cell with crdl_xor2's pins and two flip-flops whose hold tables hold their greatest value in the rise table at one related transition and in the fall table at the next (`toy_dff_2` gives the same tables with the axes swapped); `extracted/`, made-up subcircuits of three of those cells (none of the buffer), one with its ports on a continuation line; `valid.v`, a flat netlist of the cells in the form yosys and OpenROAD write (bus bits, escaped names, unconnected pins, an assign, two fillers), and each other `.v` is that netlist with the one fault its name gives (`garbled_line` lacks a closing parenthesis, `no_extraction` places the buffer, `unconnected_input` leaves RESET_B empty, `bit_outside_range` connects a bit its vector lacks); `settings.toml`, the block check's settings for that netlist with 2-bit words; `typ.txt` and `slow.txt`, the listings of `python3 -m yacrdl.blocksim run build/blocksim/flat.v` on the hand netlist with the deck of the commit that added them, cut from each corner's log by `grep -E '^(blocksim: \|(w[0-9]+_o[0-9]_b[0-9]+\|(tran\|lead\|level)[0-9]_[0-9]+\|cklead_[0-9]+\|hz_[a-z0-9_]+) +=\|\s*\.meas .*failed)' run.log`. The garbled and failing logs that the tests read are made from these two in a temporary folder |
| block | test_block.py | configurations of the block for `yacrdl.block check`, each the committed flow/block/config.mk cut down to the variables the check reads, with the one fault its name gives (`garbled_line` lacks the `=` of ADDITIONAL_LEFS, `function_call` sets PROJECT_HOME with `$(abspath ...)`, which the check does not expand, `no_gds` lacks ADDITIONAL_GDS, `extra_lef` names the LEF of a second cell that is not built); `typ_1p20V_25C.txt` and `slow_1p08V_125C.txt`, reports of flow/block/sta.tcl written by hand in OpenSTA's summary and check-type formats, the typ one with a hold slack of -0.001 ns beside one of 0.000 ns and the two corners with two max_slew and two gate_pair_window violations in opposite orders; `pending`, the pending rows those violations need, and `pending_*`, that list with the one fault its name gives (a missing row, an extra row, a key without its kind); each folder holds the two reports with the one fault its name gives in the typ one (`missing_section` lacks max_capacitance, `garbled_line` has a letter O for a zero in a slew slack, `cut_short` stops before its capture_lead section, `wrong_corner` is the slow report under the typ name) |

GDS is never committed, so a layout case is a TOML description of its boxes and labels in nm, and the
test draws the GDS into its own temporary folder. Values that a test sweeps, such as 10 mV either side
of a threshold, and the arguments of code that reads no file, such as the router's synthetic grids,
stay in the test.
