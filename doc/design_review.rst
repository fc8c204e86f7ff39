Design review
=============

The plan ("yacrdl architecture") was reviewed before any cell was drawn, again after the first
cell, a third time on the CK-gated restore that the loop on crdl_xor2_1 proposed, and a fourth time
after that restore was drawn and characterised, by reviewers
who had no part in it. Their findings are DR-1 to DR-29 of "Design review of the yacrdl plan". Five further cases came from a reading of the plan and the
specification without simulation, and are numbered here as second-review cases 1 to 5. We keep one
row for each, with the test or run that covers it today. The figures of the failing-case column are
the reviewers' own, from that document's hand calculations and runs, and were not run again here. A
fix that is not built yet is a row of the pending list (signoff/pending), named below by its key.
The loop's run of record is on commit 562cd9c, the first on the denser fallback layout; a figure
that names commit cd5e15d is from the run before it, on the old layout, whose records are in the
history at commit e96c75f, and figures of the run on commit bc49201, before the restore option, are
in that run's records at commit 26c4386.

Severity is high when the cell or a check fails in use, medium when a figure is wrong or a limit holds
only under a stated condition, and low when the fault costs run time or convenience.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The hv pair precharges to 0.60 V. With sg13_lv_pmos MP3/MP4 the pair's level turns them on
       (15 uA against MN5), and EO reaches 0.6 V 159 ps after CK falls without any evaluation, so
       the next stage fires on offset.
     - high
     - MP3/MP4 are sg13_hv_pmos, and the hold stack MN6/MN7 holds EO low while X and X_N sit at the
       precharge level (crdl_xor2 CDL). The locked row eo_idle keeps an idle EO at most 10 % of VDD.
     - The loop applies eo_idle at both corners and both ends of the claimed CK phases to every point
       taken through layout (``tests/test_loop.py``: 10 % holds, 10.01 % drops). In the loop's run
       on commit bc49201 (before the restore option) all 20 points that put sg13_lv_pmos MP3/MP4 beside a thick-oxide
       pair failed it before layout (record column ``screen_reason``), and d052 again after layout
       at 100 % of VDD at typ. The EO gate's static bench shows why
       (``tests/test_eo_gate.py``; report "crdl_xor2_1 sizing loop"). Signoff's precharge bench holds
       the row on the chosen point, d053, at 5 ns and 50 ns: in the CI run of commit 8ff9e7f the idle
       EO peaked at 0.57 % of VDD at typ and 0.60 % at slow, both at 5 ns.
   * - DR-2
     - The hv pair precharges to 50 % of VDD, so a 50 % measure from CK to X finds the crossing of
       the period before (-5.00 ns at typ) or none at all.
     - medium
     - Falling outputs are timed at 20 % and rising outputs at 80 % of VDD in every bench and in
       Liberty. A run is void when an output is already past its threshold at the CK edge, and a
       target before its trigger is an error.
     - ``tests/test_chain.py`` on the chain-state bench: 10 mV either side of 20 % and of 80 % at the
       CK edge, a crossing before CK falls is an error, a delay past CK low is none. The loop drops a
       point with a void run, an error or an output unresolved in CK low (``tests/test_loop.py``). The
       characteriser's measure (``tests/test_characterise.py``): 10 mV either side of 20 % and 80 %
       for the output and the input, an output already past its threshold and a crossing before
       its trigger fail. Both Liberty files state 20 and 80 (``tests/test_liberty.py``), and
       signoff's arcs check, which times by them, passed the arcs from A and A_N at both corners.
   * - DR-3
     - G of crdl_mcc is driven at 0.60 V through precharge. Its generate and kill pull-downs take CO
       and CO_N to 0.23 V and 0.22 V in 2 ns, while the split stays near 10 mV and passes.
     - high
     - crdl_mcc is a CPL mux (CO = P ? CI : G) whose every source is a dual-rail signal. The locked
       rows precharge_level_low and precharge_level_high catch a collapsed level.
     - crdl_xor2's CDL has no device from an output to VSS. crdl_mcc is not drawn
       (``brief:cell:crdl_mcc_1``).
   * - DR-4
     - A CK-transparent crdl_d2s reads A precharged at 0.75 V as 1 and pulses Q in every cycle where
       A = 0. At 0.57 V its inverter draws crowbar current, and closing on CK rising races MN1, which
       moves the rail within 32 ps.
     - high
     - A set/reset latch opened by the falling rail, with thresholds below the precharge level less a
       margin at both corners, judged with a real CRDL driver on the same CK.
     - Not built (``brief:cell:crdl_d2s_1``).
   * - DR-5
     - If signoff's logic check cannot judge a precharged crdl_mcc, the logic item fails on the clean
       copy, and the G/P planted patch cannot turn a pass into a failure.
     - high
     - The logic check is settled on crdl_xor2_1 first (precharge, legal, x_function). Where it cannot
       serve, a 'tool:' row and a second fault entry whose command is the project's own stand-in
       bench.
     - Settled on crdl_xor2_1: with the entry's own vectors (data rails low while CK is high, one
       rail of each pair rising after CK falls) and X and X_N as x while CK is high or no B rail is
       high, signoff's logic check passed X, X_N and EO at both corners. crdl_mcc's fault comes with
       the cell (``brief:fault:mcc_generate_propagate_swapped``).
   * - DR-6
     - A chain entered as a library cell is sampled by the logic check at every corner over 36 inputs,
       at about 0.9 s per ns of transient.
     - low
     - The chains have their own analog configuration (signoff/chains.toml), judged by drc, lvs and
       the chains bench.
     - The library configuration lists row cells only. Chains are not built (``brief:chain:*``).
   * - DR-7
     - Every stimulus drives the data inputs from the rails, so the mcc collapse (DR-3) and the d2s
       glitch (DR-4) would first show in the release 0.2 chains.
     - high
     - The loop, precharge and rederive benches drive the data inputs through a driver stage on the
       same CK, and EI from that driver's EO.
     - The chain-state bench (``yacrdl/bench.py``) and signoff's precharge bench feed crdl_xor2_1 from
       two copies of itself on the same CK, whose own inputs settle at the cell's precharge level in
       three passes (``tests/test_bench.py``, report "Chain-state and precharge benches").
   * - DR-8
     - With rail inputs crdl_xor2_1 evaluates without EI, and EO is high before EI rises. EI to EO is
       then CK to EO less an offset, and nothing stops the loop shrinking MN2 to MN4.
     - medium
     - EI to EO is a figure of the two-stage chain state only. EO's Liberty function is in CK alone,
       and EI has only a capacitance.
     - The chain-state bench measures EI to EO with EI from a driver's EO, and reports it signed
       ("Chain-state and precharge benches"). In Liberty EI has a capacitance and no arc
       (``tests/test_liberty.py``). EO's function is ``!CK&(B|B_N)``, not CK alone, because under
       the vectors EO rises only once a B rail has opened the pass network.
   * - DR-9
     - Thick oxide near a side fails beside an hv cell (TGO.e, 0.86 um), beside a kit cell whose
       Activ lies 0.11 um in (TGO.b, 0.27 um), in a row flipped about VDD, with a wide finger (NW.c1),
       or with an hv gate two pitches from an lv gate (0.67 um against 0.68 um).
     - high
     - The limits, with the rules that set them, are in the row template, and the generator keeps to
       them. We measured two that differ from the plan: the hv finger is at most 0.64 um because
       TGO.c outweighs TGO.a, and sg13_hv_nmos needs Gat.a3 (0.45 um). The denser generator keeps
       every one of them: a thick-oxide chain still starts the side inset and TGO.a in from the cell's
       side, thin and thick chains stay TGO.a + TGO.b apart, and a thick chain's gates take the gaps
       measured in the kit's sg13g2_LevelUp (0.38 um with a contact) or Gat.b1 (0.25 um without).
       The PMOS row's limit stays 0.535 um, since a via on a gate contact above the row keeps M1.e
       below the VDD rail.
     - ``tests/test_template.py``, ``tests/test_layout.py`` (hv PMOS at 0.535 um placed, at 0.54 um
       refused, ThickGateOx apart from thin oxide), ``tests/test_dense.py``, and signoff's drc and
       abutment on crdl_xor2_1 in CI.
   * - DR-10
     - CI's small loop rewrites chosen.toml and reports/loop, so the proof compares against a record
       CI has just written. Two workers write one GDS, and an empty front leaves a stale chosen.toml.
     - high
     - Candidates live in build/loop/CELL/ID/. Committed files are written only with ``--commit``.
       CI runs the loop twice into build/loop_ci/ and compares. An empty front exits non-zero with its
       reasons.
     - ``make loop-ci`` (in CI) runs the loop twice into build/loop_ci/ and compares the records.
       ``tests/test_loop.py``: an empty front exits 1 with every reason and leaves cells/ untouched,
       ``--commit`` outside build/loop is refused, the front and the choice on dominated, equal,
       single, empty and NaN points. Every candidate runs in its own folder, extraction included.
   * - DR-11
     - Liberty at both corners in every CI run costs about 110 min on two cores before layout and
       signoff.
     - low
     - Liberty is committed and rebuilt by ``make lib``. CI's arcs check simulates it again.
     - CI runs no characterisation: ``make lib`` writes Liberty (548 runs a corner, fixed by the
       grids of ``cells/crdl_xor2/liberty.toml``), and CI's signoff arcs check and ``make
       lib-check`` simulate it again. ``make extracted-check`` compares two energy entries and A's
       capacitance with hand-written decks on the extraction. Its wall time is in README.
   * - DR-12
     - A non-converging lclayout runs 1,000 router iterations (about 17 min a cell) in every build
       before the fallback, and an hv cell that it finishes lacks ThickGateOx.
     - low
     - Each cell's path is committed with a counted router limit. A build runs that path only and
       fails if it does not reproduce.
     - cells/crdl_xor2/layout.toml, ``tests/test_layout.py`` (one router round fails, the full build
       reproduces the committed LEF) and the "Layout paths" report. The lclayout path is pending
       (``brief:layout:lclayout``).
   * - DR-13
     - Fault builds that redo the loop, Liberty or three blocks in their copies take 30 to 270 CPU-min.
     - low
     - The loop fault scores one committed point again before layout. The mcc faults rebuild
       crdl_mcc_1's GDS only.
     - No fault is built (``brief:fault:*``).
   * - DR-14
     - At about 3.6 s per operand pair and chain, an unbounded operand set over four chains and two
       corners passes signoff's 30-minute limit for one run.
     - low
     - 16 fixed-seed operand pairs and the worst-ripple pair, per-add rows at typ_1p20V_25C, and each
       run under 10 minutes.
     - Chains are not built (``brief:chain:*``).
   * - DR-15
     - An lv_long pair with MN1 at 0.5 um splits 221 mV at the end of a 2.5 ns CK high and 400 mV at
       10 ns. With MN1 at 1 um it holds at 2.5 ns but splits 68 mV at 10 ns.
     - high
     - Each cell states its shortest and longest CK-high and CK-low times. The loop and the precharge
       bench apply the locked rows at both ends, and a run is also void when the rising output is
       above 80 % at the CK edge.
     - The loop judges every point at both ends of the phases in space.toml, and writes the chosen
       point's range, 5 ns to 50 ns for crdl_xor2_1, into ``cells/crdl_xor2/ck_phases.toml``, which the
       precharge bench reads. Signoff's precharge bench passes the four rows at both ends, in the chain
       state and with held inputs. In the CI run of commit 8ff9e7f the worst split was 0.26 mV (slow,
       5 ns, held inputs) and the levels lay between 46.1 % (typ, 5 ns) and 58.2 % (slow, 50 ns, held
       inputs) of VDD. The 80 % void
       rule is tested in ``tests/test_chain.py``. In the loop's run on commit bc49201 the best lv_long pair split 87 mV
       after 50 ns at slow, and in the run of record on commit cd5e15d every lv_long point failed the
       split row (report "Precharge study"). The 2.5 ns aim is open (``design:ck_phase_range``).
   * - DR-16
     - A pin that only feeds gates returns its charge, so its net term is 0.3 fJ while the clock
       driver spends 2.7 fJ to 9.3 fJ. The energy on the front falls as MN1 grows.
     - medium
     - Energy per evaluation counts VDD, the net terms of the data inputs, and for CK and EI the
       supply voltage times the charge into the pin. The all-net figure is kept as a column.
     - The chain-state bench reports the sum with VDD-only and all-net columns. ``tests/test_hand.py``
       checks each term on a switched-capacitor cell (C V^2 within 2 %) and the CK term against the
       gate charge of MN1 and MN5.
   * - DR-17
     - With the hold stack, EO rises once the falling output turns MN6 or MN7 off, 94 ps to 126 ps
       before the rising output at typ. "EO follows both outputs" keeps only EOs slower than the
       pair's restore.
     - medium
     - EO must cross 80 % after the falling output crosses 20 %, in every vector at both corners. EO
       against the rising output is a recorded column.
     - The loop drops a point whose EO crosses 80 % at or before its falling output crosses 20 % in any
       vector, corner or phase end (``tests/test_loop.py``: 0.5 ps after holds, 0 ps and 3 ps before
       drop), and records EO less the rising output as a column. In the loop's run on commit bc49201 it dropped the
       sg13_lv_pmos MP3/MP4 point, whose EO led by 49 ps at typ (report "crdl_xor2_1 sizing loop").
   * - DR-18
     - The lv variant looked sound with ideal inputs but splits 221 mV in the chain state. The falling
       input rail is a third of CK to the falling output, so benches with different drivers disagree
       by more than 3 % on a clean copy.
     - medium
     - The chain-state bench and the precharge deck come before the loop. The loop, precharge and
       rederive benches share one driver, a copy of the cell under test from the same netlist.
     - The chain-state bench is built, and the precharge deck is the same deck less its delay and
       energy measures (``tests/test_bench.py``). The loop runs the chain-state deck with the bench's
       own loads, checked against space.toml (``tests/test_loop.py``), so its precharge rows are
       judged on signoff's circuit.
   * - DR-19
     - EI (the driver's EO) and EO race. EI to EO reads -26 ps to 117 ps at typ on the hand point, and
       at slow with MN4 at 2 um EI never reaches 80 %. The target-before-trigger error drops every
       such candidate.
     - medium
     - The error rule binds the CK-to-output delays only. EI to EO is a signed figure and never a drop
       reason, and a missing EI crossing is recorded with its reason.
     - ``tests/test_chain.py``: a negative EI to EO is kept with no error, and a failed EI crossing
       gives no figure and a reason. On the hand CDL at typ, A B = 1 1 reads -18 ps (report
       "Chain-state and precharge benches", commit 4f8692a).
   * - DR-20
     - A from an on-time driver while B still sits at its precharge level (0.62 V, typ): MNA and MND
       pull X and X_N toward A_N together to about 0.54 V, where the gated pair MP5/MP6 latches a
       value the data did not set, and EO rises at 2.45 ns. The hand cell ends with both outputs at
       0.135 V and EO high 1.09 ns after CK falls.
     - high
     - In every cell the pair that may arrive last drives pass-transistor sources only, never gates:
       A of crdl_xor2 (hand CDL, bench family ``late``). The chain-state bench runs the skewed
       vectors, A B = 0 1 and 1 1 with A's driver fed by a third copy of the cell, so a stage late,
       and every drop rule holds for them. The gate pair late (B, A B = 1 0) is run too and reported
       as a hazard, never a rule.
     - ``tests/test_chain.py``: the skewed vectors' figures read from the committed listing, a listing
       with one of their lines missing or garbled fails, an unresolved skewed output or an EO ahead
       of its falling output drops the point, a wrong hazard value drops nothing.
       In the loop's run of record (commit cd5e15d) the skewed vectors dropped ten points whose EO
       crossed 80 % up to 348 ps before their falling output, all with thin-oxide MP3/MP4 that failed
       eo_idle as well; d053, the chosen point, held every rule in them, with a stage delay of 531 ps
       at typ and 804 ps at slow (11 ps and 15 ps over the legal vectors'), and every point taken
       through layout ended the hazard vector with the right value (record columns
       ``skew_stage_ps_*`` and ``hazard_*``; report "crdl_xor2_1 sizing loop", section The late pair
       and the hazard). A B that never leaves its precharge level is a wiring rule, not a bench case.
       The datasheet that names the late pair is open (``brief:view:datasheets``).
   * - DR-21
     - The generator gives every PMOS of a row that holds a thick-oxide device a 0.535 um window,
       so the proposal's header at W 1 um cannot be placed.
     - medium
     - The header is the group ``header``: two devices, MP7A and MP7B, that share S, each inside the
       window. space.toml states every PMOS range inside 0.535 um wherever an option puts a
       thick-oxide device in the row; the generator draws the thin-oxide PMOS in the same row,
       TGO.a plus TGO.b from the thick-oxide Activ, and refuses a thin-oxide device that a merged
       ThickGateOx region would cover.
     - ``tests/test_loop.py``: a header range of 0.54 um is refused with ``group.header.w`` in the
       message, as are a thick-oxide range of 0.54 um and, in a space without thick oxide, a range
       of 0.85 um; ``tests/test_layout.py``: the header at 0.535 um is placed and at 0.54 um refused
       as XMP7A, thin-oxide Activ keeps TGO.a plus TGO.b from thick-oxide Activ with no ThickGateOx
       over it, and a thin-oxide device between thick-oxide regions that a wider TGO.e would merge is refused.
       In the run of record (commit 562cd9c) the generator placed the restore of every gated point in
       the PMOS row, at the kit's pitches; the chosen point passes signoff's DRC, LVS and abutment
       checks in CI at 16 sites. The router refused 5 of the 18 drawn points and the hand point
       (``layout:loop_routing``).
   * - DR-22
     - The hand point's extracted-to-pre-layout ratios put the proposal's 355 ps near 490 ps after
       extraction, and its slow CK to EO of 2046 ps near 2.8 ns, longer than a 2.5 ns CK low.
     - medium
     - Aims, kit ratios and the CK-phase claim are stated from extracted figures of a drawn cell;
       pre-layout figures are labelled as such.
     - Report "crdl_xor2_1 sizing loop" states the aims from the extraction of the chosen point only
       (472 ps, 32.2 fJ, the held split at 2.5 ns at slow; run of record on commit 562cd9c), and each
       pre-layout figure there is labelled "before layout". The proposal's 355 ps before layout became
       475 ps (hand point) and 520 ps (d053) after extraction on the old layout (commit cd5e15d), as
       DR-22 expected, and 472 ps for the same sizes on the denser one. The shortfalls are rows ``design:stage_delay``,
       ``design:energy`` and ``design:ck_phase_range``.
   * - DR-23
     - The header's gate puts about 2.9 fF on CK and costs about 3.2 fJ a cycle whatever the data; the
       proposal takes 24.1 fJ against 20.3 fJ for the hand point before layout, and near 34.5 fJ,
       1.3 times sg13g2_xor2_1 with sg13g2_xnor2_1, after extraction.
     - medium
     - The header width is a loop group; the report compares energy with the hand point on the same
       kind of netlist and gives each point's CK pin capacitance (charge into CK over the swing).
     - The header is the group ``header`` (W 0.3 um to 0.535 um a device). The report's table of
       restore options gives energy against the hand point on the extracted netlist of both and the
       CK pin capacitance: the chosen point takes 32.2 fJ with 5.43 fF on CK, d070 with the restore
       none 25.6 fJ with 2.14 fF (run of record, commit 562cd9c). ``tests/test_report.py`` checks
       the ratio and the ranking in both orders; ``tests/test_hand.py`` checks the CK pin
       capacitance against the CK driver's energy.
       The committed point, d070, has no header: Liberty gives CK 2.55 fF at typ, the charge of the
       CK ramp over the swing (``make lib``, report "Liberty of crdl_xor2_1");
       ``tests/test_liberty.py`` checks it against the gates' area and
       ``tests/extracted/test_ck_energy.py`` against the chain-state bench's CK charge on the same
       extraction.
       A and A_N, which drive pass-transistor sources, take the plain capacitor that gives
       sg13g2_buf_1 the delay the pin gives it in its worst state (a gate rail high, the grid's
       largest load, 16 fF, on every output): 10.33 fF and 10.24 fF at typ and 9.76 fF and 9.66 fF
       at slow (report "Liberty of crdl_xor2_1", section Pin capacitance).
       ``tests/extracted/test_source_pin.py`` drives the pin and that capacitor from sg13g2_buf_1 on
       the extraction at both corners, and the delays agree within 3 %, where half the capacitor
       moves the delay by 19 %. Signoff's charge over swing still fails A_N at both corners
       (``yacrdl:arcs:crdl_xor2_1/*/capacitance/A_N``).
   * - DR-24
     - One stage of the proposal with ideal data inputs held at the precharge level through CK high
       ends CK high split by 56 mV after 2.5 ns at slow (19.8 mV at 5 ns), because the header node S
       keeps its charge and MP5/MP6 stay a weak latch against MN1.
     - medium
     - The chain-state bench and signoff's precharge deck carry a fourth copy of the cell whose data
       inputs and EI come from sources at the drivers' level, and the four locked rows hold for it at
       both ends of the CK phases. MN8 (S to VSS, gate CK) is the option ``s_clear``, measured by the
       loop against a wider MN1.
     - ``tests/test_loop.py``: each row at its limit holds and just past it drops for the held cell;
       ``tests/test_chain.py``: the held cell's split, levels and idle EO from the listing, in both
       orders, and a listing without one of its levels fails; ``tests/test_precharge.py``: a held
       split larger than the chain state's is the one signoff's post script prints.
       In the run of record (commit 562cd9c), with held inputs at slow and 5 ns phases, the chosen
       point (no MN8) splits 32.4 mV and d018 (MN8) 0.014 mV; the loop chose no MN8, since both hold
       the 50 mV row. At 2.5 ns phases, outside the claimed range, the chosen point splits 83.1 mV at
       slow with held inputs and d018 1.12 mV (report "crdl_xor2_1 sizing loop", section Aim). Signoff's precharge bench holds the four rows for the cell with held inputs in CI.
   * - DR-25
     - When CK rises, MN1 pulls both outputs to the precharge level within about 32 ps and no Liberty
       arc shows it, so static timing gives a kit flip-flop on the same CK a whole CK high of hold
       slack while its input moves.
     - high
     - Until crdl_d2s takes the outputs, the capturing flip-flops are clocked from a branch that
       leads the CRDL cells' CK by a kit delay cell, a generated clock in the block's SDC.
     - The routed block (flow/block) clocks its capture flip-flops from clk, which leads the cells'
       CK by one sg13g2_dlygate4sd3_1. The SDC's ``capture_lead`` data check (CK rising at the cell
       at least 0.31 ns after the flip-flop's CLK) holds with 0.279 ns of slack at typ and 0.623 ns at
       slow (``make block-sta`` on commit 57624e7, report "Routed block"), and the transistor-level
       check measures the lead against the kit's hold time at both corners (same report, section
       Function at transistor level). The rule is in README and in the datasheet notes of crdl_xor2.
   * - DR-26
     - A source pair held at 0 V by kit gates while the gate pair rises pulls both outputs low, and
       EO rises before the data.
     - high
     - A kit gate that stands in for a CRDL driver makes only the gate pairs low while CK is high;
       the source pairs are static and settle before CK falls. The block's transistor-level check
       runs the case and reports it as the hazard it is.
     - The routed block drives every source pair from a flip-flop's Q and Q_N, and the SDC's
       ``sources_settled`` check holds with 5.266 ns of slack at typ and 5.427 ns at slow (``make
       block-sta`` on commit 57624e7). ``make block-function`` runs the case on one extracted
       crdl_xor2_1 at both corners: both outputs fall within about 56 ps (typ) and 79 ps (slow) of B,
       and EO rises before A at typ (report "Routed block", section Function at transistor level).
   * - DR-27
     - Eight crdl_mcc with P high form a series pass ladder whose delay grows about as n(n+1)/2,
       while static timing adds the stages linearly.
     - medium
     - The carry delay is measured for 2, 4 and 8 stages in the chain state, static timing is
       compared with the transistors on the routed block's worst ripple, and every output has a
       max_capacitance.
     - Not built (``brief:cell:crdl_mcc_1``).
   * - DR-28
     - A constraint checked at 30 % short of a negative or zero value lies on the safe side, so the
       check fails on a correct cell.
     - medium
     - Each constraint is checked at its value and at a signed step toward the failing side set in
       the characteriser's configuration, with a stated failure criterion.
     - Not built: Liberty holds no constraint yet (``review2:ei_before_late_input``).
   * - DR-29
     - The loop's candidate also runs the precharge deck; for crdl_fas that is about 270 s before
       layout, 2.2 times the 120 s budget.
     - low
     - The precharge rows are judged inside the chain-state deck's hold run, so one deck serves the
       loop and signoff's precharge bench, and each family's candidate cost is measured before CI's
       N and K are set.
     - The chain-state deck judges the longest phases in a hold run at the end of its last pass,
       and signoff's precharge deck is the same deck less its delay and energy measures
       (``tests/test_bench.py``). On d053's extraction it takes 91.1 s of one core at typ and 94.8 s
       at slow, against 312.6 s and 316.5 s for the deck of commit 835d9b9, with every record
       figure within 0.5 % but those named in report "Chain-state and precharge benches", section
       Cost. One crdl_xor2_1 candidate through layout, ``signoff extract`` and the bench at both
       corners took 133 s to 280 s of worker time in the loop's run of record on commit 562cd9c, over
       the 120 s aim; the committed point's layout takes 7.7 s of one core (1.5 s before MP8),
       against 67.7 s before the router's shape index, so the benches hold most of it
       (``benches:chain_state_time``, ``benches:candidate_time``).
   * - DR-30
     - Thin-oxide MP5/MP6 lift an output to VDD in a CK low without evaluation; the next precharge
       leaves it there.
     - high
     - The chosen drive leaves the restore out; both benches read the rows after every idle CK low.
     - signoff's precharge bench, both corners.
   * - DR-31
     - Liberty had no arc from a falling A or A_N, so static timing missed the late pair's falling
       edge.
     - high
     - Runs of their own: the source falls from the precharge level after a gate rail opened.
     - ``tests/test_liberty.py``; ``tests/extracted/test_source_fall.py``.
   * - DR-32
     - After a 50 ns idle CK low, MN1 leaves X and X_N split up to 127 mV at the end of a 5 ns CK
       high.
     - high
     - MP8, a PMOS equaliser on CKB from the inverter MN9/MP9.
     - signoff's precharge bench, both corners.
   * - case 1
     - crdl_fas takes A and B from crdl_s2d, CI from a carry chain and EI from A's driver. EI rises
       while CI is still at its precharge level, the sense pair latches on offset, and EO reports a
       sum that may be wrong.
     - high
     - Every data pair must split by a characterised margin before EI rises, EI comes from the EO of
       the latest driver, and Liberty carries a data-to-EI setup constraint that the chains check.
     - "First-cell probes", section ei_early: with B held at its precharge level both outputs of
       crdl_xor2_1 fall below 20 % and EO rises. Open (``review2:ei_before_late_input``).
   * - case 2
     - Liberty times only CK. Eight crdl_mcc with P = 1 ripple through seven stages, but static timing
       sees one CK-to-CO delay and the datapath is clocked too fast.
     - high
     - Liberty gains data-to-output and data-to-EO arcs measured with CK low and the inputs leaving
       the precharge level. Where signoff cannot judge them, a 'tool:' row and the chain-state bench
       stand in.
     - Liberty holds data arcs from every data input (report "Liberty of crdl_xor2_1"), and
       signoff's arcs check passed those from A and A_N at both corners. The arcs from B and B_N to
       a rising output and input slews past 80 ps are open (``review2:data_arcs``).
   * - case 3
     - The pass network charges X partly through the data inputs, and CK costs its driver energy.
       Neither is counted, so CRDL is favoured against kit cells and the loop can move charge out of
       the count.
     - medium
     - Every pin is counted (VDD, the data inputs, and for CK and EI what their drivers spend, as in
       DR-16), for kit cells the same way.
     - The chain-state bench counts every pin ("Chain-state and precharge benches"). The loop,
       rederive and comparison benches are pending (``review2:pin_energy``). Liberty's internal
       energy has its own convention, written in report "Liberty of crdl_xor2_1", section Energy:
       one vector step from the input edge, after the vectors' own history, less the static power
       and the charge of the output loads. ``tests/extracted/test_vector_energy.py`` compares the
       CK-falling and B-rising entries at the 0.03 ns slew with a hand-written deck
       (``benches/hand/vector_energy.sp``) at both corners: 0.992 to 0.996 of the Liberty, within
       the 10 % band that twice or half an entry leaves.
   * - case 4
     - The precharge level follows the CK-high time. A bench with 5 ns phases passes eo_idle where a
       user with 0.5 ns starts evaluation near 0.6 V and EO rises, and a clock stopped high lets
       leakage lift the outputs past 80 %.
     - medium
     - Each cell states its shortest and longest CK-high and CK-low times, the rows are run at both,
       and Liberty (min_pulse_width) and the datasheets publish them.
     - Signoff's precharge bench at both ends of crdl_xor2_1's CK phases, 5 ns and 50 ns, met all
       four rows at both corners, in the chain state and with held inputs, in the CI run of commit
       eac692c. Liberty states min_pulse_width_high and _low of 5 ns at both corners
       (``tests/test_liberty.py``); the longest phase waits for the datasheet
       (``review2:ck_width``).
   * - case 5
     - Q = 1 with A at 1.2 V on 5 fF and A_N at 0 V on 10 fF. MN1 shares both rails down to 0.4 V,
       below a 0.45 V threshold, so set and reset act together and Q can flip.
     - high
     - The thresholds lie below the lowest rail voltage during equalisation for a 2 to 1 load
       imbalance, and a bench checks that Q holds through CK rising for both values, both imbalances
       and both corners.
     - Not built (``review2:d2s_equalisation_dip``).

Rules for parts not built yet
-----------------------------

- **EI and late inputs (case 1).** Every data pair of a CRDL cell must have split by a characterised
  margin before EI rises. EI is wired from the EO of the driver whose data arrives last (in crdl_fas,
  the carry's). Liberty carries a data-to-EI setup constraint at both corners, and the chains bench
  checks it.
- **Data arcs (case 2).** Liberty carries data-to-output and data-to-EO arcs, measured with CK low and
  the inputs leaving their precharge level, beside the CK arcs.
- **Energy (case 3, DR-16).** Energy per evaluation is taken over one CK period. It counts the energy
  from VDD, the net energy through each data input, and for CK and EI the supply voltage times the
  charge into the pin while it rises and is high. The all-net count is kept as a column, and the kit
  cells of the comparison are counted the same way.
- **CK width (case 4, DR-15).** Each CRDL cell states its shortest and longest CK-high and CK-low
  times at both corners. The precharge bench runs the locked rows at both ends, and Liberty and the
  datasheets publish them.
- **crdl_d2s thresholds (case 5).** The set and reset thresholds lie below the lowest rail voltage
  during equalisation for a 2 to 1 load imbalance, not below the level at the end of precharge. A
  bench checks that Q holds through CK rising for both stored values and both imbalance directions at
  both corners.

Protocol of the routed block
----------------------------

The routed block relies on these rules besides DR-25 and DR-26. Each is checked by the block's SDC
as a data check between pins (flow/README.md, section Protocol rules in the SDC), with the slack of
``make block-sta`` on commit 57624e7 at typ and slow, and the transistor-level check of the block
runs eight words through them at both corners (report "Routed block").

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - rule
     - how the block keeps it
     - check and run
   * - the late pair drives sources
     - The second rank's sources are the first rank's X and X_N; its gate pair comes from a
       flip-flop through the gate-pair NORs.
     - The netlist; the SDC finds a source pair driven by a CRDL cell and leaves it out of
       ``sources_settled``. Every word matched in ``make block-function``.
   * - source pairs settle before CK falls
     - Flip-flops launch the source pairs on clk's rise, half a period before ck falls.
     - ``sources_settled``: 5.266 ns and 5.427 ns.
   * - gate rails rise only after CK has fallen at the cell
     - Each gate rail is NOR3 of clk, ck and the register's output: clk takes it low before the
       register changes, and ck keeps it low until it falls.
     - ``gates_after_ck``: 0.120 ns and 0.186 ns; ``gate_pair_window`` (the data input changes
       after clk has risen at the NOR): 0.170 ns and 0.274 ns.
   * - data before EI
     - The first rank's EI is OR of its own gate rails; the second rank's EI is the first rank's EO.
     - ``data_before_ei``: 0.024 ns and 0.052 ns.
   * - the capture lead
     - As DR-25.
     - ``capture_lead``: 0.279 ns and 0.623 ns.

crdl_xor2_1 CK limits
---------------------

CK high and CK low must each last 5 ns to 50 ns, as ``cells/crdl_xor2/ck_phases.toml`` states for the
benches. The committed point is d070 of the loop's run of record (commit 562cd9c) with MP8, a PMOS
equaliser on CKB, and its CK inverter MN9/MP9 (DR-32). On its layout (commit 7a59de9) signoff's
precharge bench holds the four locked rows at both ends, in the chain state and with held inputs,
after every idle CK low, the 50 ns ones that a 5 ns CK high follows among them: its worst split is
0.21 mV (slow, 5 ns, held inputs), its levels 48 % to 67 % of VDD and its idle EO at most 0.57 % of
VDD (the chain-state bench on commit 7a59de9, report "crdl_xor2_1 sizing loop", section Idle CK low).
At slow its EO crosses 80 % up to 3067 ps after CK falls, so 2.5 ns phases do not serve it
(``design:ck_phase_range``).
