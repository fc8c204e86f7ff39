# Test cases

The inputs that the project's tests read are written here by hand, a folder for each part under test.
A file's name says what is wrong with it. Files taken from elsewhere belong in tests/fixtures.

| folder | read by | holds |
|---|---|---|
| netlist | test_netlist.py, test_layout.py | small hand CDLs; `valid_cell.cdl` reads, and each other file is that cell with one fault |
| layout | test_layout.py | replacements for one file of a copy of crdl_xor2: `*.layout.toml` and `*.placement.toml` take the place of layout.toml and placement.toml, and `*.sizes.toml` gives W and L in um per device, from which the sized CDL is written by `yacrdl.netlist.sized_text` |
| lef | test_lef.py | synthetic cells for the LEF writer, each merged over `clean_cell.toml` and drawn by tests/layouts.py, one file of junk bytes, and `site_*.template.toml`, row sites in place of tech/template.toml's |
| template | test_template.py | bad kit inputs for tech/measure_template.py and a row template that is not TOML |
| bench | test_chain.py, test_precharge.py, test_bench.py, test_hand.py | measure listings of the chain-state deck, bad CK-phase claims and bench settings, and a switched-capacitor cell. `xor2_1_typ.txt` is taken from the ngspice log of a run of crdl_xor2_1 at commit 4f8692a (extracted netlist, typ corner, phase ends of 10 ns and 50 ns, three passes each) by `grep -E "^(chain: \|c[0-9]+_[a-z0-9_]+ +=\|\s*\.meas .*failed)" run.log`, which keeps its `chain:` marker lines, its measure lines and any failed-measure lines. Each other `.txt` is that listing with the one fault its name gives (`missing_first_delay.txt` lacks the first delay of the last pass of the first end, `missing_level.txt` a level of the last pass of the second end). `ck_phases_*.toml` and `settings_*.toml` are read by test_bench.py, and `cap_cell.sp` is the cell of the energy hand check in test_hand.py |
| kit | test_kit.py | a made-up Liberty library in ps, fF and nW with three cells; `valid.lib` reads, and each other `.lib` is that library with the one fault its name gives |
| eo_gate | test_eo_gate.py | faulty copies of crdl_xor2 for the EO-gate bench, each with its comment lines dropped (`no_eo_hold.cdl` lacks MN6, MN7 and their group, `eo_p_source_off_vdd.cdl` has the sources of MP3/MP4 on an unconnected net P, `hold_gate_on_ei.cdl` has MN7's gate on EI), and ngspice logs. `typ_600mv.txt` is the log of `python3 -m yacrdl.eo_gate cells/crdl_xor2/crdl_xor2.cdl typ 600`, and each other `.txt` but one is that log with the fault its name gives. `op_failed.txt` is the log of the same deck with a second source on VSS, so the operating point fails and nothing is printed |
| loop | test_loop.py, test_loop_picks.py | `valid_space.toml`, a copy of cells/crdl_xor2/space.toml with every range at the row's limit, and `*.space.toml`, each that file with the one fault its name gives (a range just past a row limit, loads unlike the bench's, an unknown choice rule, a missing reason, a missing or extra group, k over n, a reversed range, a model of the wrong kind or unknown, a seed that is no integer, no draws, broken TOML); `chosen.toml`, a chosen point of crdl_xor2_1, and `chosen_*.toml`, that file with one fault; `hand_typ_2p5_50.txt`, the measure listing of the chain-state bench on the hand sizes before layout at typ with 2.5 ns and 50 ns phases, cut from the log as `xor2_1_typ.txt` is. `python3 -m yacrdl.cli chain crdl_xor2_1 build/hand/crdl_xor2_1.cdl typ build/chain/hand_2p5/typ --phases 2.5 2.5 50 50` on commit d2026c5, after `python3 -m yacrdl.cli sized crdl_xor2_1 build/hand`, gives it line for line |
| report | test_report.py | `records.csv`, a hand-written excerpt of a loop record with the columns the option ranking reads, and `hand_point.csv`, the hand point's row copied whole from the committed record of crdl_xor2_1 for the option tables, whose levels the test replaces |

GDS is never committed, so a layout case is a TOML description of its boxes and labels in nm, and the
test draws the GDS into its own temporary folder. Values that a test sweeps, such as 10 mV either side
of a threshold, and the arguments of code that reads no file, such as the router's synthetic grids,
stay in the test.
