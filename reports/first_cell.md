# First-cell probes

Plain ngspice probes of the first cell, crdl_xor2, run on two netlists and kept apart. The chain-state
and precharge benches (report "Chain-state and precharge benches") have since replaced them, and the
probe decks, `run.sh` and `tables.py` were removed from benches/probe/. They can be read at commit
4416100 (`git show 4416100:benches/probe/run.sh`). The figures below are those runs' record. They
were committed with the probe decks in commit f8388a1 and have not been run again since.

| set | command | netlist | sha256 | what it is |
|---|---|---|---|---|
| pre-layout | `bash benches/probe/run.sh` | `cells/crdl_xor2/crdl_xor2.cdl`, subckt crdl_xor2 | `b1aa648940fd` | the hand CDL: pass devices MNA to MND and MN1 to MN7 sg13_lv_nmos W 0.5 um L 0.13 um; MP1/MP2 sg13_hv_pmos W 0.5 um L 0.45 um; MP3/MP4 sg13_hv_pmos W 0.3 um L 0.45 um |
| extracted | `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1` | `build/extracted/crdl_xor2_1.spice`, subckt crdl_xor2_1 | `bd078417691f` | Magic's extraction of build/gds/crdl_xor2_1.gds (sha256 `a854335177e3`, drawn from the sized CDL `cells/crdl_xor2/crdl_xor2_1.cdl`), written by `signoff extract signoff/yacrdl.toml crdl_xor2_1`: the same 15 devices and sizes with their junction areas, and 60 wiring capacitances (no resistance) |

Every table below names its command and netlist; the sha256 is that of the copy of the netlist that
`run.sh` takes when it starts and every run includes. Both commands ran ngspice 45, one thread a run
(`set num_threads=1` as well as OMP_NUM_THREADS=1), at most four runs at once, with the kit's
`mos_tt` and `mos_ss` sections; they write a folder a run and `tables.md` to build/probe/prelayout/
and build/probe/extracted/. `benches/probe/tables.py` judges every run and writes the tables. Both
commands exit 1; the reasons are in section 8. A figure an ngspice measure did not give reads
'failed', an event that did not happen 'none'; no number stands in for either.

After these runs the hand CDL's comment header was edited (it now states the CK limits of section 3);
its device lines are unchanged: the sha256 of its lines that are not comments is `deda48c4a474`
before and after (`grep -v '^\*' cells/crdl_xor2/crdl_xor2.cdl | sha256sum`).

## Set-up

| item | value |
|---|---|
| corners | typ: mos_tt, 25 C, 1.2 V; slow: mos_ss, 125 C, 1.08 V |
| CK | 5 ns period, 50 % duty, 30 ps edges; ck_width and dr1 also other CK-high times, CK low equal |
| loads | 5 fF on X and X_N, 2 fF on EO |
| delays | from CK falling through 50 %, or EI rising through 80 %, to a falling output through 20 % or a rising one through 80 % of VDD (the plan, section 4; DR-2) |
| energy | VDD times the integral of the cell's own VDD source current from CK rise to CK rise, mean over A B = 00, 01, 10, 11 in that order |
| time step | at most 2 ps |
| rules (tables.py) | a missing or 'failed' measure is an error, except opt_* measures, which record events that may not happen and may read 'none'; a delay outside its CK-low phase is an error, so a target before its trigger is one (DR-2); a run with X or X_N below 20 % of VDD at the CK edge is void, with its reason (DR-2); a chain-state run must settle vp within 1 mV; each hand check must fall inside its stated band |

**Chain state (DR-7)**, every section but rails: the cell under test takes A, A_N from driver A and
B, B_N from driver B, two copies of the cell on the same CK (in dr1, copies of the cell as drawn),
and its EI from driver A's EO. Each driver carries the loads above as well as the cell under test.
The drivers' own inputs are ideal sources that sit at a level vp while CK is high, leave it 50 ps
after CK starts to fall and reach the rails 100 ps later; each driver's EI rises 150 ps after CK
starts to fall. vp is the level a CRDL output sits at: `run.sh` runs the deck again with vp set to
the cell under test's mean precharge level until tables.py finds it within 1 mV (chain, typ: 600,
582 mV pre-layout and 600, 555, 553 mV extracted; slow: 540, 506, 505 mV and 540, 454, 451, 449 mV).
The cell under test has its own VDD source, and each of its input pins a 0 V ammeter. Two warm-up
periods come first; the first starts from the DC point, whose outputs sit higher than an evaluation
leaves them. In an idle period neither driver evaluates, so the data inputs stay at their precharge
level and EI stays low.

## Key figures

The key tables of this report (chain state, CK 5 ns) are replaced by the chain-state bench's figures
at the CK phases the cell then claimed, 10 ns and 50 ns, in the report "Chain-state and precharge
benches". The claim is 5 ns to 50 ns since the sizing loop.

## 1. dr1: EO in an idle evaluation phase, on the cell as drawn and two variants

The CDL header of crdl_xor2 makes two claims for DR-1: with sg13_lv_pmos MP3/MP4 EO rises during an
idle evaluation phase, and without the hold stack MN6/MN7 EO creeps up. The dr1 case of `run.sh`
(deck `benches/probe/dr1.sp`) tests both. It derives two variants of the netlist it is given by sed
and writes each into its run folder as `cell.sp` (the deck's header says how): (a) MP3/MP4, the
sg13_hv_pmos with EO as drain or source, become sg13_lv_pmos with l=0.13u, W kept; (b) MN6/MN7, the
sg13_lv_nmos from EO to an inner node with gate X or X_N and the one on that node, are deleted (in
the extraction the device lines X8 and X0, and the six wiring capacitances on their node h). run.sh
checks that exactly two device lines changed. The drivers stay the cell as drawn, so EI stays low
(EI idle peak column). Periods: two warm-up, one evaluation of A B = 0 1, then the idle period; CK
low equal to CK high, 2.5 ns (CK 5 ns) and 50 ns (as ck_width does). "X, end of idle CK high" is
the precharge level the idle period starts from.

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| cell under test | CK low (ns) | corner | vp (mV) | X, end of idle CK high (mV) | same (% VDD) | EO idle peak (mV) | EO idle peak (% VDD) | EO, end of idle CK low (mV) | CK to EO 10 % (ps) | EI idle peak (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| as drawn | 2.5 | typ | 593 | 570 | 47.5 | 16.3 | 1.35 | 7.61 | none | 6.00 |
| as drawn | 2.5 | slow | 513 | 499 | 46.2 | 27.4 | 2.54 | 21.0 | none | 10.5 |
| as drawn | 50 | typ | 708 | 706 | 58.9 | 0.701 | 0.0584 | 0.131 | none | 0.584 |
| as drawn | 50 | slow | 668 | 665 | 61.6 | 0.818 | 0.0757 | 0.192 | none | 0.702 |
| (a) MP3/MP4 sg13_lv_pmos, l 0.13 um | 2.5 | typ | 590 | 567 | 47.3 | 1150 | 96.0 | 1120 | 48.4 | 6.06 |
| (a) MP3/MP4 sg13_lv_pmos, l 0.13 um | 2.5 | slow | 508 | 494 | 45.7 | 1050 | 97.2 | 1040 | 87.2 | 10.8 |
| (a) MP3/MP4 sg13_lv_pmos, l 0.13 um | 50 | typ | 708 | 706 | 58.8 | 78.3 | 6.53 | 22.1 | none | 0.583 |
| (a) MP3/MP4 sg13_lv_pmos, l 0.13 um | 50 | slow | 667 | 664 | 61.5 | 28.6 | 2.65 | 6.40 | none | 0.701 |
| (b) no MN6/MN7 | 2.5 | typ | 595 | 594 | 49.5 | 89.0 | 7.42 | 89.0 | none | 5.67 |
| (b) no MN6/MN7 | 2.5 | slow | 524 | 520 | 48.1 | 60.4 | 5.59 | 60.3 | none | 9.98 |
| (b) no MN6/MN7 | 50 | typ | 713 | 713 | 59.4 | 226 | 18.8 | 226 | 26000 | 0.576 |
| (b) no MN6/MN7 | 50 | slow | 673 | 673 | 62.3 | 178 | 16.5 | 178 | 32200 | 0.693 |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| cell under test | CK low (ns) | corner | vp (mV) | X, end of idle CK high (mV) | same (% VDD) | EO idle peak (mV) | EO idle peak (% VDD) | EO, end of idle CK low (mV) | CK to EO 10 % (ps) | EI idle peak (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| as drawn | 2.5 | typ | 554 | 551 | 45.9 | 51.6 | 4.30 | 33.0 | none | 26.5 |
| as drawn | 2.5 | slow | 462 | 446 | 41.3 | 131 | 12.1 | 131 | 1900 | 40.6 |
| as drawn | 50 | typ | 695 | 695 | 57.9 | 2.44 | 0.203 | 0.484 | none | 2.07 |
| as drawn | 50 | slow | 650 | 649 | 60.1 | 2.53 | 0.234 | 0.491 | none | 2.23 |
| (a) MP3/MP4 sg13_lv_pmos, l 0.13 um | 2.5 | typ | 550 | 546 | 45.5 | 1140 | 94.7 | 1120 | 46.3 | 26.2 |
| (a) MP3/MP4 sg13_lv_pmos, l 0.13 um | 2.5 | slow | 442 | 427 | 39.5 | 1070 | 98.8 | 1060 | 56.6 | 43.2 |
| (a) MP3/MP4 sg13_lv_pmos, l 0.13 um | 50 | typ | 695 | 694 | 57.9 | 264 | 22.0 | 43.4 | 197 | 2.08 |
| (a) MP3/MP4 sg13_lv_pmos, l 0.13 um | 50 | slow | 649 | 649 | 60.1 | 98.5 | 9.12 | 16.1 | none | 2.22 |
| (b) no MN6/MN7 | 2.5 | typ | 557 | 564 | 47.0 | 169 | 14.1 | 169 | 1870 | 25.8 |
| (b) no MN6/MN7 | 2.5 | slow | 468 | 453 | 41.9 | 173 | 16.0 | 173 | 1710 | 40.0 |
| (b) no MN6/MN7 | 50 | typ | 698 | 699 | 58.2 | 407 | 33.9 | 407 | 12200 | 2.07 |
| (b) no MN6/MN7 | 50 | slow | 653 | 654 | 60.6 | 279 | 25.8 | 279 | 18400 | 2.22 |

- (a), lv MP3/MP4: with CK 5 ns EO rises to VDD during the idle evaluation on both netlists and at
  both corners: peak 96.0 % (typ) and 97.2 % (slow) of VDD pre-layout, 94.7 % and 98.8 % extracted,
  through 10 % of VDD 46.3 to 87.2 ps after CK falls. The first claim holds at CK 5 ns. With 50 ns
  phases, where the precharge level is 58 to 62 % of VDD, the same variant peaks at 6.53 % (typ)
  and 2.65 % (slow) pre-layout, and at 22.0 % and 9.12 % extracted.
- (b), no hold stack: EO creeps up and is still at its peak at the end of the idle CK-low phase.
  With CK 5 ns it reaches 7.42 % (typ) and 5.59 % (slow) pre-layout, 14.1 % and 16.0 % extracted;
  with 50 ns phases 18.8 % and 16.5 % pre-layout, through 10 % 26.0 and 32.2 ns after CK falls, and
  33.9 % and 25.8 % extracted (12.2 and 18.4 ns). The second claim (past 10 % of VDD within a 50 ns
  evaluation phase at slow) holds on both netlists.
- As drawn: with 50 ns phases EO stays at or below 0.234 % of VDD on both netlists. With CK 5 ns it
  peaks at 1.35 % (typ) and 2.54 % (slow) pre-layout and 4.30 % (typ) extracted, but at 12.1 % at
  slow on the extraction, through 10 % of VDD 1.90 ns after CK falls: there the hold stack does not
  hold EO below the `eo_idle` limit.
- Neither variant moves the precharge level by more than 25 mV from the cell as drawn.
- The as-drawn rows repeat the ck_width runs of section 3 at 2.5 and 50 ns, figure for figure. The
  chain's idle period (section 2) comes after four vectors instead of one and gives 0.851 % and
  2.05 % pre-layout, 4.06 % and 11.1 % extracted.

## 2. chain: the chain state

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| corner | A B | X, end of CK high (mV) | X_N (mV) | split (uV) | CK to falling output 20 % (ps) | CK to rising output 80 % (ps) | rising output, end of CK low (mV) | CK to EO 80 % (ps) | EI 80 % to EO 80 % (ps) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 0 | 593 | 593 | 0.221 | 444 | 1190 | 1200 | 1230 | 78.1 | 15.6 |
| typ | 0 1 | 593 | 593 | 0.216 | 425 | 1090 | 1200 | 1270 | 117 | 15.1 |
| typ | 1 0 | 569 | 569 | 0.305 | 435 | 1130 | 1200 | 1270 | 44.4 | 16.1 |
| typ | 1 1 | 571 | 571 | 0.292 | 416 | 1190 | 1200 | 1200 | -26.3 | 16.5 |
| slow | 0 0 | 512 | 512 | 1.10 | 709 | 1990 | 981 | 2120 | 141 | 11.9 |
| slow | 0 1 | 509 | 509 | 0.837 | 679 | 1840 | 1020 | 2200 | 224 | 11.9 |
| slow | 1 0 | 499 | 499 | 0.505 | 699 | 1880 | 1010 | 2220 | 85.4 | 12.2 |
| slow | 1 1 | 501 | 501 | 0.481 | 673 | 1970 | 983 | 2080 | -47.8 | 12.3 |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| corner | A B | X, end of CK high (mV) | X_N (mV) | split (uV) | CK to falling output 20 % (ps) | CK to rising output 80 % (ps) | rising output, end of CK low (mV) | CK to EO 80 % (ps) | EI 80 % to EO 80 % (ps) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 0 | 554 | 554 | 19.9 | 531 | 1580 | 1170 | 1650 | 142 | 22.3 |
| typ | 0 1 | 557 | 557 | 19.6 | 576 | 1650 | 1170 | 1730 | 226 | 23.0 |
| typ | 1 0 | 551 | 551 | 18.5 | 557 | 1640 | 1170 | 1720 | 123 | 23.2 |
| typ | 1 1 | 551 | 551 | 18.2 | 534 | 1560 | 1170 | 1640 | 46.5 | 21.9 |
| slow | 0 0 | 455 | 455 | 31.4 | 860 | failed | 805 | failed | failed | 14.5 |
| slow | 0 1 | 453 | 453 | 33.4 | 950 | failed | 764 | failed | failed | 14.8 |
| slow | 1 0 | 444 | 444 | 29.0 | 909 | failed | 767 | failed | failed | 15.2 |
| slow | 1 1 | 445 | 445 | 30.9 | 859 | failed | 812 | failed | failed | 14.7 |

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| corner | vp (mV) | energy, mean of 4 (fJ) | X, end of idle CK high (mV) | X_N (mV) | split (uV) | EO idle peak (mV) | EO idle peak (% VDD) | EI idle peak (mV) | driver B EO idle peak (mV) | cell VDD current, end of idle CK high (uA) | same, end of idle CK low (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 582 | 15.8 | 593 | 593 | 0.221 | 10.2 | 0.851 | 10.7 | 7.05 | 0.329 | 0.355 |
| slow | 505 | 12.1 | 510 | 510 | 0.934 | 22.1 | 2.05 | 15.1 | 11.6 | 0.385 | 0.368 |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| corner | vp (mV) | energy, mean of 4 (fJ) | X, end of idle CK high (mV) | X_N (mV) | split (uV) | EO idle peak (mV) | EO idle peak (% VDD) | EI idle peak (mV) | driver B EO idle peak (mV) | cell VDD current, end of idle CK high (uA) | same, end of idle CK low (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 553 | 22.6 | 554 | 554 | 19.9 | 48.7 | 4.06 | 27.7 | 23.0 | 0.586 | 0.733 |
| slow | 449 | 14.8 | 452 | 452 | 31.1 | 120 | 11.1 | 37.9 | 42.1 | 0.734 | 0.674 |

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| corner | worst split (mV), max 50 | lowest level (% VDD), min 30 | highest level (% VDD), max 80 | EO idle peak (% VDD), max 10 | limits |
|---|---|---|---|---|---|
| typ | 0.000305 | 47.4 | 49.4 | 0.851 | all met |
| slow | 0.00110 | 46.2 | 47.4 | 2.05 | all met |
| both | 0.00110 | 46.2 | 49.4 | 2.05 | all met |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| corner | worst split (mV), max 50 | lowest level (% VDD), min 30 | highest level (% VDD), max 80 | EO idle peak (% VDD), max 10 | limits |
|---|---|---|---|---|---|
| typ | 0.0199 | 45.9 | 46.5 | 4.06 | all met |
| slow | 0.0334 | 41.1 | 42.1 | 11.1 FAILS | not met |
| both | 0.0334 | 41.1 | 46.5 | 11.1 FAILS | not met |

- Precharge level: 569 to 593 mV at typ and 499 to 512 mV at slow pre-layout; 551 to 557 mV and
  444 to 455 mV extracted (45.9 to 46.5 % and 41.1 to 42.1 % of VDD). The split is below 1.1 uV
  pre-layout and below 34 uV on the extraction, whose X and X_N are not wired alike. No run is
  void.
- CK to the falling output: 416 to 444 ps (typ) and 673 to 709 ps (slow) pre-layout; 531 to 576 ps
  and 859 to 950 ps extracted.
- CK to the rising output: pre-layout it reaches 80 % within the 2.5 ns CK-low phase at both corners
  (1090 to 1190 ps typ, 1840 to 1990 ps slow; at slow it ends CK low at 981 to 1020 mV, 91 to 94 %
  of VDD). Extracted, 1560 to 1650 ps at typ; at slow it never reaches 80 % (864 mV) within CK low
  and ends at 764 to 812 mV, so d_rise is 'failed', and EO does not reach 80 % either (d_ckeo and
  d_eieo 'failed').
- EI arrives after the cell has evaluated: EI (driver A's EO) crosses 80 % 0.7 to 0.8 ns (typ) and
  1.3 to 1.5 ns (slow) after the falling output crosses 20 % pre-layout, and 0.9 to 1.1 ns at typ
  extracted.
  Pre-layout, for A B = 1 1 EO crosses 80 % 26.3 ps (typ) and 47.8 ps (slow) before EI: an error by
  DR-2 (a target before its trigger). Extracted at typ EO follows EI by 46.5 to 226 ps.
- Energy per evaluation of the cell alone: 15.8 fJ (typ) and 12.1 fJ (slow) pre-layout, 22.6 and
  14.8 fJ extracted.
- EO idle peak: 0.851 % (typ) and 2.05 % (slow) of VDD pre-layout, 4.06 % and 11.1 % extracted; the
  last is above the 10 % of the `eo_idle` row. The cell draws 0.329 to 0.734 uA from VDD at the ends
  of the idle phases.

## 3. ck_width: CK-high time (second review, case 4)

Chain state, CK low equal to CK high. Period 2 evaluates A B = 0 1 (X_N falls) from a precharge that
starts from the opposite rails; period 3 is idle. vp is iterated for each width and corner.

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| corner | CK high (ns) | vp (mV) | X, end of CK high (mV) | X_N (mV) | split (uV) | X_N (falls), end of CK low (mV) | X (rises), end of CK low (mV) | EO peak, CK low (mV) | X, end of idle CK high (mV) | split, idle (uV) | EO idle peak (mV) | EO idle peak (% VDD) | EI idle peak (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.5 | 403 | 403 | 403 | 1.10 | 111 | 429 | 181 | 380 | 1.30 | 157 | 13.0 | 55.5 |
| typ | 1 | 486 | 486 | 486 | 0.684 | 4.49 | 830 | 711 | 472 | 0.748 | 106 | 8.85 | 22.8 |
| typ | 2.5 | 593 | 593 | 593 | 0.220 | 0.0413 | 1200 | 1200 | 570 | 0.303 | 16.3 | 1.35 | 6.00 |
| typ | 10 | 641 | 641 | 641 | 0.0963 | 0.00141 | 1200 | 1200 | 632 | 0.114 | 4.43 | 0.370 | 2.60 |
| typ | 50 | 708 | 709 | 709 | 0.0255 | 0.000308 | 1200 | 1200 | 706 | 0.0266 | 0.701 | 0.0584 | 0.584 |
| slow | 0.5 | 505 | 505 | 504 | 1280 | 405 | 470 | -0.100 | 483 | 2960 | 0.0367 | 0.00340 | 20.2 |
| slow | 1 | 377 | 377 | 377 | 1.04 | 23.8 | 459 | 240 | 357 | 1.03 | 144 | 13.3 | 45.9 |
| slow | 2.5 | 513 | 512 | 512 | 1.13 | 1.15 | 1010 | 969 | 499 | 0.503 | 27.4 | 2.54 | 10.5 |
| slow | 10 | 583 | 584 | 584 | 0.360 | 0.00332 | 1080 | 1080 | 572 | 0.380 | 6.35 | 0.588 | 3.72 |
| slow | 50 | 668 | 668 | 668 | 0.219 | 0.000987 | 1080 | 1080 | 665 | 0.223 | 0.818 | 0.0757 | 0.702 |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| corner | CK high (ns) | vp (mV) | X, end of CK high (mV) | X_N (mV) | split (uV) | X_N (falls), end of CK low (mV) | X (rises), end of CK low (mV) | EO peak, CK low (mV) | X, end of idle CK high (mV) | split, idle (uV) | EO idle peak (mV) | EO idle peak (% VDD) | EI idle peak (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.5 | 507 | 507 | 507 | 298 | 337 | 418 | 10.4 | 464 | 18.9 | 50.3 | 4.19 | 39.5 |
| typ | 1 | 445 | 445 | 445 | 25.6 | 14.3 | 548 | 424 | 419 | 23.0 | 218 | 18.2 | 67.9 |
| typ | 2.5 | 554 | 554 | 554 | 19.9 | 0.550 | 1170 | 1190 | 551 | 18.4 | 51.6 | 4.30 | 26.5 |
| typ | 10 | 620 | 620 | 620 | 17.2 | 0.00130 | 1200 | 1200 | 619 | 16.3 | 13.1 | 1.09 | 9.56 |
| typ | 50 | 695 | 695 | 695 | 17.0 | 0.000271 | 1200 | 1200 | 695 | 16.5 | 2.44 | 0.203 | 2.07 |
| slow | 0.5 | 725 | 871 | 581 | 290000 | 501 | 779 | -0.547 | 850 | 279000 | -0.536 | -0.0497 | 0.740 |
| slow | 1 | 409 | 409 | 409 | 50.7 | 196 | 354 | 64.6 | 377 | 38.2 | 101 | 9.34 | 40.8 |
| slow | 2.5 | 462 | 462 | 462 | 32.4 | 5.02 | 767 | 664 | 446 | 28.8 | 131 | 12.1 | 40.6 |
| slow | 10 | 557 | 557 | 558 | 51.3 | 0.00341 | 1080 | 1080 | 556 | 48.2 | 18.2 | 1.69 | 13.3 |
| slow | 50 | 650 | 650 | 650 | 104 | 0.000926 | 1080 | 1080 | 649 | 101 | 2.53 | 0.234 | 2.23 |

- The precharge level (X at the end of CK high) rises with the CK-high time from 1 ns on: at typ
  403, 486, 593, 641 and 709 mV pre-layout and 507, 445, 554, 620 and 695 mV extracted for 0.5, 1,
  2.5, 10 and 50 ns; at slow 377, 512, 584 and 668 mV pre-layout and 409, 462, 557 and 650 mV
  extracted for 1 to 50 ns.
- At 0.5 ns the cell does not evaluate at slow on either netlist: pre-layout X_N ends CK low at
  405 mV and X at 470 mV, EO never rises, and the split is 1.28 mV; extracted X ends CK high at
  871 mV and X_N at 581 mV (a 290 mV split), and EO never rises. At typ 0.5 ns X_N falls to 111 mV
  (pre-layout) or only to 337 mV (extracted) while X reaches 429 or 418 mV.
- EO idle peak above 10 % of VDD: pre-layout at typ 0.5 ns (13.0 %) and slow 1 ns (13.3 %);
  extracted at typ 1 ns (18.2 %) and slow 2.5 ns (12.1 %). At 10 and 50 ns it is at most 1.69 % on
  either netlist.
- The split is at most 1.3 uV pre-layout except at slow 0.5 ns, and 16 to 104 uV extracted except at
  0.5 ns (298 uV at typ, 290 mV at slow).
- Over CK phases of 2.5 to 50 ns the pre-layout cell keeps the locked rows' figures at both corners
  (level 46.2 to 61.9 % of VDD at the end of CK high, split at most 1.13 uV, EO idle at most
  2.54 %). The extracted cell does at typ, but not at slow 2.5 ns, where EO's idle peak is 12.1 %.

## 4. rails: data inputs held at the rails

Inputs are DC sources at the rails, EI is 0; figures from the second CK period, typ. EO's peak while
CK is high is taken from 0.5 ns after CK rises. 'void': an output is below 20 % of VDD at the CK
edge (DR-2).

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| A B | X, end of CK high (mV) | X_N (mV) | abs(X - X_N) (mV) | cell VDD current then (uA) | EO peak, CK high (mV) | EO peak, CK low (mV) | CK to EO 80 % (ps) | X, end of CK low (mV) | X_N, end of CK low (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0 0 (void) | 120 | 288 | 168 | 11.4 | 6.78 | 1200 | 764 | 0.00748 | 1200 |
| 0 1 (void) | 288 | 120 | 168 | 11.4 | 6.79 | 1200 | 775 | 1200 | 0.0134 |
| 1 0 (void) | 288 | 120 | 168 | 11.4 | 6.79 | 1200 | 775 | 1200 | 0.0134 |
| 1 1 (void) | 120 | 288 | 168 | 11.4 | 6.78 | 1200 | 764 | 0.00748 | 1200 |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| A B | X, end of CK high (mV) | X_N (mV) | abs(X - X_N) (mV) | cell VDD current then (uA) | EO peak, CK high (mV) | EO peak, CK low (mV) | CK to EO 80 % (ps) | X, end of CK low (mV) | X_N, end of CK low (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0 0 (void) | 120 | 288 | 168 | 11.4 | 6.79 | 1200 | 1020 | 0.0523 | 1200 |
| 0 1 (void) | 288 | 120 | 168 | 11.4 | 6.79 | 1200 | 1060 | 1200 | 0.0540 |
| 1 0 (void) | 288 | 120 | 168 | 11.4 | 6.79 | 1200 | 1060 | 1200 | 0.0540 |
| 1 1 (void) | 120 | 288 | 168 | 11.4 | 6.79 | 1200 | 1020 | 0.0523 | 1200 |

With rail inputs there is no precharge: the two conducting pass devices fight MN1, one output sits at
120 mV and the other at 288 mV, 168 mV apart, with 11.4 uA from VDD, on both netlists. Every
rail-input run is void by DR-2. MN5 holds EO at or below 6.79 mV while CK is high. After CK falls the
cell evaluates without EI: EO reaches 80 % 764 to 775 ps after CK falls pre-layout and 1020 to
1060 ps extracted.

## 5. ei_early: EI before an input (second review, case 1)

Chain state, typ. The cell under test's B pair comes from driver B, which is either held (its inputs
stay at their precharge level and its EI low through the evaluation) or late (it evaluates with its
inputs and EI shifted so that B's falling rail crosses 20 % 200 ps after EI crosses 80 %; `run.sh`
corrects the shift, at most 4 runs, and the column shows what was reached). Driver A evaluates A on
time in both. Times are from CK falling through 50 %.

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| A B | B | B's falling rail 20 % after EI 80 % (ps) | first below 20 % | CK to EI 80 % (ps) | X at EI 80 % (mV) | X_N at EI 80 % (mV) | CK to the first below 20 % (ps) | CK to EO 80 % (ps) | EO peak (mV) | X, end of CK low (mV) | X_N, end (mV) | low at the end | low if correct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 0 | held | - | X_N | 1150 | 236 | 217 | 1000 | 1510 | 1200 | 188 | 151 | both | - |
| 0 0 | late | 200 | X_N | 1150 | 262 | 244 | 1180 | 1600 | 1200 | 1.52 | 891 | X | X |
| 0 1 | held | - | X_N | 1150 | 285 | 271 | 1380 | 1750 | 1200 | 231 | 159 | both | - |
| 0 1 | late | 200 | X_N | 1140 | 285 | 269 | 1330 | 1680 | 1190 | 972 | 1.62 | X_N | X_N |
| 1 0 | held | - | X_N | 1240 | 228 | 208 | 1020 | 1530 | 1200 | 187 | 153 | both | - |
| 1 0 | late | 200 | X_N | 1230 | 257 | 238 | 1210 | 1590 | 1190 | 908 | 1.93 | X_N | X_N |
| 1 1 | held | - | X_N | 1230 | 270 | 254 | 1340 | 1700 | 1200 | 226 | 163 | both | - |
| 1 1 | late | 200 | X_N | 1220 | 279 | 263 | 1420 | 1710 | 1200 | 1.58 | 855 | X | X |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| A B | B | B's falling rail 20 % after EI 80 % (ps) | first below 20 % | CK to EI 80 % (ps) | X at EI 80 % (mV) | X_N at EI 80 % (mV) | CK to the first below 20 % (ps) | CK to EO 80 % (ps) | EO peak (mV) | X, end of CK low (mV) | X_N, end (mV) | low at the end | low if correct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 0 | held | - | X | 1490 | 219 | 440 | 1380 | none | 914 | 55.6 | 576 | X | - |
| 0 0 | late | 200 | X | 1480 | 262 | 464 | 1610 | none | 952 | 5.65 | 780 | X | X |
| 0 1 | held | - | X | 1490 | 237 | 448 | 1480 | none | 858 | 57.0 | 581 | X | - |
| 0 1 | late | 200 | X | 1480 | 254 | 460 | 1570 | none | 911 | 419 | 18.1 | X_N | X_N |
| 1 0 | held | - | X_N | 1590 | 383 | 274 | 1810 | none | 762 | 462 | 129 | X_N | - |
| 1 0 | late | 200 | X_N | 1580 | 398 | 341 | 2010 | none | 750 | 601 | 10.1 | X_N | X_N |
| 1 1 | held | - | X_N | 1590 | 381 | 273 | 1800 | none | 773 | 461 | 129 | X_N | - |
| 1 1 | late | 200 | X | 1570 | 385 | 325 | 2140 | none | 814 | 18.5 | 448 | X | X |

- B held, pre-layout: both outputs are below 20 % at the end of CK low in all four vectors (151 to
  231 mV) and EO rises to VDD all the same (80 % at 1510 to 1750 ps). Extracted: one output ends low
  (X for A = 0, X_N for A = 1, at 55.6 to 129 mV), the other at 461 to 581 mV; EO peaks at 762 to
  914 mV and never reaches 80 % within CK low.
- B 200 ps late: the correct output ends low in all four vectors on both netlists (1.52 to 1.93 mV
  pre-layout, 5.65 to 18.5 mV extracted). But the wrong output is the first below 20 % in two vectors
  pre-layout (A B = 0 0 and 1 1: X_N, 1180 and 1420 ps after CK falls) and in one extracted (0 1: X,
  1570 ps). The other output recovers only to 855 to 972 mV pre-layout and 419 to 780 mV extracted
  by the end of CK low. Extracted, EO peaks at 750 to 952 mV and never reaches 80 %.

## 6. pin_energy: energy per evaluation counted two ways (second review, case 3)

Chain state, typ. (a) is the plan's figure, the cell's VDD source only; (b) is the net energy into
the cell through every pin, the integral of v times i for VDD, A, A_N, B, B_N, CK and EI, each read
on its own source or 0 V ammeter, over the same CK-rise-to-CK-rise windows.

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| A B | (a) cell VDD only (fJ) | (b) net, every pin (fJ) | (b)/(a) |
|---|---|---|---|
| 0 0 | 15.6 | 15.9 | 1.03 |
| 0 1 | 15.1 | 15.4 | 1.03 |
| 1 0 | 16.1 | 16.5 | 1.03 |
| 1 1 | 16.5 | 16.9 | 1.02 |
| mean | 15.8 | 16.2 | 1.02 |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| A B | (a) cell VDD only (fJ) | (b) net, every pin (fJ) | (b)/(a) |
|---|---|---|---|
| 0 0 | 22.3 | 22.6 | 1.01 |
| 0 1 | 23.0 | 23.2 | 1.01 |
| 1 0 | 23.2 | 24.1 | 1.04 |
| 1 1 | 21.9 | 22.7 | 1.04 |
| mean | 22.6 | 23.1 | 1.02 |

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| per evaluation (fJ), mean of 4 | VDD | A | A_N | B | B_N | CK | EI | sum |
|---|---|---|---|---|---|---|---|---|
| net integral of v times i | 15.8 | -0.0306 | -0.0217 | -0.0378 | -0.0352 | 0.513 | 0.00549 | 16.2 |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| per evaluation (fJ), mean of 4 | VDD | A | A_N | B | B_N | CK | EI | sum |
|---|---|---|---|---|---|---|---|---|
| net integral of v times i | 22.6 | -0.0377 | -0.0392 | -0.0287 | -0.0238 | 0.772 | -0.0952 | 23.1 |

CK hand check (deck `benches/probe/cgate.sp`). C_gate at CK is the charge into the CK pin of a
separate copy of the cell, CK stepped 0 to VDD with X, X_N and the data inputs held at vp and EO at 0,
over VDD (MN1 and MN5, and on the extraction the wiring on CK). The gate charge between the cycle's
end states moves X from 0 and X_N from VDD to vp and EO from VDD to 0 while CK rises, as in the cell
after an evaluation. The in-chain charge and the two v-times-i halves are for the first vector
(A B = 0 0); the net per period is the mean of the four.

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| C_gate at CK, MN1 + MN5 (fF) | C_gate VDD^2 (fJ) | VDD x gate charge between the cycle's end states (fJ) | VDD x charge into CK over rise and high, in the chain (fJ) | integral of v i at CK, rise and high (fJ) | same, CK low half (fJ) | net per period (fJ) |
|---|---|---|---|---|---|---|
| 1.51 | 2.18 | 2.58 | 2.57 | 1.61 | -1.10 | 0.513 |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| C_gate at CK, MN1 + MN5 (fF) | C_gate VDD^2 (fJ) | VDD x gate charge between the cycle's end states (fJ) | VDD x charge into CK over rise and high, in the chain (fJ) | integral of v i at CK, rise and high (fJ) | same, CK low half (fJ) | net per period (fJ) |
|---|---|---|---|---|---|---|
| 2.59 | 3.72 | 3.84 | 3.87 | 2.17 | -1.79 | 0.772 |

- Counting every pin adds 2 % to the plan's figure on both netlists (16.2 against 15.8 fJ
  pre-layout, 23.1 against 22.6 fJ extracted).
- The charge CK takes over its rise and high phase, times VDD, is 2.57 fJ pre-layout and 3.87 fJ
  extracted: 1.18 and 1.04 times C_gate VDD^2, and within 0.4 % and 0.8 % of the gate charge between
  the cycle's end states. A factor of 2 either way would show. A clock driver draws this from its own
  supply for the cell; neither (a) nor (b) holds it, as CK gives most of it back over the low half.

## 7. Hand checks

One hand estimate for each kind of figure above that signoff does not re-simulate, besides the CK
one of section 6. Each table gives the simulated figure over the estimate and the band it must fall
in; tables.py reports a ratio outside its band as an error. The bands were set from the pre-layout
run, before the extracted one.

Decks: `benches/probe/hand_cnode.sp` gives the node capacitances, loads included, from the imaginary
part of a 1 V AC source's current at 100 MHz: C_X in precharge (X and X_N tied at vp, CK high; per
node), C_X at the start of an evaluation of A B = 0 0 (X halfway from vp to 20 % of VDD) and C_EO (EO
at VDD/2, X at 0). `benches/probe/hand_ipass.sp` gives, in DC, the current X sinks through MNB (source
at 0 V) with its gate at vp and at g. `benches/probe/hand_diode.sp` runs the diode probe.
`benches/probe/chain.sp` gives, besides the chain figures, sh (the mean of X and X_N at the end of
the CK-low phase before each precharge: the level MN1 shares them to), d_in (CK to the falling input
rail, the pass device's source, through 20 %) and g (the rising input rail, the pass device's gate,
when the output is halfway).

**(i) Precharge level** against a diode-connected sg13_hv_pmos (W 0.5 um, L 0.45 um: MP1's size;
gate and drain tied, source and bulk at VDD) charging C_X in precharge for one CK-high phase,
2.5 ns, from 0.6 V (the plan's probe, section 1) and from sh. The cell also shares charge with its
drivers' outputs through the pass devices and is pulled down as EO falls, so it should sit a little
below the probe: bands 0.75 to 1.15 from 0.6 V and 0.85 to 1.1 from sh.

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| corner | C_X, precharge (fF) | sh: X, X_N shared (mV) | probe from 0.6 V (mV) | probe from sh (mV) | precharge level lvl (mV) | lvl / probe from 0.6 V (0.75 to 1.15) | lvl / probe from sh (0.85 to 1.1) | the plan's probe: 5 fF, from 0.6 V, 5 ns (mV) |
|---|---|---|---|---|---|---|---|---|
| typ | 9.03 | 599 | 618 | 617 | 581 | 0.942 | 0.943 | 645 |
| slow | 8.94 | 500 | 608 | 528 | 505 | 0.832 | 0.956 | 623 |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| corner | C_X, precharge (fF) | sh: X, X_N shared (mV) | probe from 0.6 V (mV) | probe from sh (mV) | precharge level lvl (mV) | lvl / probe from 0.6 V (0.75 to 1.15) | lvl / probe from sh (0.85 to 1.1) | the plan's probe: 5 fF, from 0.6 V, 5 ns (mV) |
|---|---|---|---|---|---|---|---|---|
| typ | 11.4 | 585 | 615 | 604 | 553 | 0.900 | 0.917 | 645 |
| slow | 11.4 | 397 | 606 | 459 | 449 | 0.741 OUTSIDE | 0.980 | 623 |

From sh the cell's level is 0.917 to 0.980 times the probe's on both netlists and at both corners.
From 0.6 V the ratio is inside its band at typ (0.942 pre-layout, 0.900 extracted) and at slow
pre-layout (0.832); at slow on the extraction it is 0.741, outside its band: there the cell starts
its precharge from 397 mV, not 0.6 V, because its rising output ended CK low at 764 to 812 mV
(section 2). The plan's own probe (5 fF, 5 ns, from 0.6 V) gives 645 mV with W 0.5 um against the
plan's 0.60 V; the plan does not give its W.

**(ii) CK to the falling output** against d_in + C_X (vp - 0.2 VDD) / I: the falling input rail must
come down first (d_in), then C_X discharges from the precharge level to 20 % of VDD through the pass
device. I is the DC current at the halfway point with the gate at g. In the chain the gate, driver
B's rising output, climbs 95 to 130 mV above vp while the output falls; with the gate held at vp the
current is 2.7 to 9.5 times smaller and the estimate would be that much too long. The current at the
halfway point is above the mean over the swing (the gate is lower before it), so the figure should
sit at or above the estimate: band 0.9 to 1.5. CK to the rising output is 2.7 to 2.9 times CK to
the falling one where both are measured, so a swapped edge, like a factor of 2, falls outside.

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| corner | C_X (fF) | vp (mV) | pass gate when halfway, g (mV) | I, gate at vp (uA) | I, gate at g (uA) | CK to falling input rail 20 %, d_in (ps) | estimate (ps) | CK to falling output, mean of 4 (ps) | ratio (0.9 to 1.5) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 9.90 | 582 | 679 | 5.64 | 15.1 | 140 | 364 | 430 | 1.18 |
| slow | 9.82 | 505 | 617 | 1.70 | 6.95 | 156 | 565 | 690 | 1.22 |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| corner | C_X (fF) | vp (mV) | pass gate when halfway, g (mV) | I, gate at vp (uA) | I, gate at g (uA) | CK to falling input rail 20 %, d_in (ps) | estimate (ps) | CK to falling output, mean of 4 (ps) | ratio (0.9 to 1.5) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 13.7 | 553 | 648 | 3.78 | 11.3 | 142 | 522 | 549 | 1.05 |
| slow | 13.7 | 449 | 579 | 0.462 | 4.38 | 160 | 890 | 895 | 1.00 |

**(iii) Energy per evaluation** against VDD (C_X (VDD - vp) + C_EO VDD): the charge VDD delivers to
restore the rising output from the precharge level to VDD and to lift EO from 0 to VDD. The figure
also holds the static current (0.33 to 0.73 uA at the ends of the idle phases, 2.0 to 4.4 fJ over
5 ns) and crossover currents, so it should not fall below the estimate while the rising output and
EO reach VDD: band 1.0 to 1.6.

Pre-layout: `bash benches/probe/run.sh`, netlist `cells/crdl_xor2/crdl_xor2.cdl` (sha256 `b1aa648940fd`)

| corner | C_X (fF) | C_EO (fF) | vp (mV) | estimate (fJ) | energy, mean of 4 (fJ) | ratio (1 to 1.6) |
|---|---|---|---|---|---|---|
| typ | 9.90 | 3.29 | 582 | 12.1 | 15.8 | 1.31 |
| slow | 9.82 | 3.35 | 505 | 10.0 | 12.1 | 1.21 |

Extracted: `bash benches/probe/run.sh --netlist build/extracted/crdl_xor2_1.spice --cell crdl_xor2_1`, netlist `build/extracted/crdl_xor2_1.spice` (sha256 `bd078417691f`)

| corner | C_X (fF) | C_EO (fF) | vp (mV) | estimate (fJ) | energy, mean of 4 (fJ) | ratio (1 to 1.6) |
|---|---|---|---|---|---|---|
| typ | 13.7 | 4.99 | 553 | 17.8 | 22.6 | 1.27 |
| slow | 13.7 | 5.04 | 449 | 15.2 | 14.8 | 0.972 OUTSIDE |

At slow on the extraction the ratio is 0.972, outside its band: there the rising output ends CK low at
764 to 812 mV and EO stays below 80 %, so the estimate's full swings overstate what VDD delivers.
With the rising output's measured end level (787 mV, the mean of the four) in place of VDD, by hand,
the estimate is 1.08 V x (13.7 fF x 0.338 V + 5.04 fF x 1.08 V) = 10.9 fJ and the ratio 1.36.

## 8. What holds and what does not

Holds, as measured:

- Pre-layout, chain state, CK 5 ns: all four locked precharge rows are met at both corners (split at
  most 1.10 uV, level 46.2 to 49.4 % of VDD, EO idle at most 2.05 %). With MP1/MP2 at W 0.5 um the
  rising output reaches 80 % within the CK-low phase at slow (1840 to 1990 ps).
- Extracted at typ: all four rows are met (split 19.9 uV, level 45.9 to 46.5 %, EO idle 4.06 %),
  every delay is measured, and EO follows EI by 46.5 to 226 ps.
- Both claims of the CDL header (section 1) hold on both netlists: lv MP3/MP4 lift an idle EO to
  95 to 99 % of VDD with CK 5 ns, and without MN6/MN7 an idle EO passes 10 % within a 50 ns
  evaluation phase at slow (16.5 % pre-layout, 25.8 % extracted).
- Hand checks (ii) and (i) from the shared level at both corners on both netlists; (i) from 0.6 V and (iii)
  everywhere but at slow on the extraction; the CK check of section 6 on both.
- Counting every pin's energy adds 2 % to the cell's VDD figure.

Does not hold:

- Extracted, slow, CK 5 ns: EO's idle peak is 11.1 % of VDD in the chain run (12.1 % in the ck_width
  and dr1 runs at 2.5 ns), above the `eo_idle` row's 10 %. The rising output is not restored within
  the 2.5 ns CK-low phase (764 to 812 mV against 864 mV), and EO does not reach 80 % within it, so
  CK to the rising output, CK to EO and EI to EO are 'failed' there. W 0.5 um MP1/MP2 restore the
  rising output at slow pre-layout only.
- Pre-layout, A B = 1 1: EO crosses 80 % before EI, by 26.3 ps (typ) and 47.8 ps (slow), an error by
  DR-2. In the chain state EI comes 0.7 to 1.5 ns after the falling output has crossed 20 %, so the
  sense pair is enabled after the cell has evaluated.
- EI early (section 5): with the B pair held at its precharge level the pre-layout cell leaves both
  outputs low with EO high; with B 200 ps late the wrong output falls through 20 % first in two
  vectors pre-layout and one extracted, and the other output does not recover to 80 % of VDD in seven
  of the eight late runs. On the extraction EO never reaches 80 % in any ei_early run.
- Short CK phases (section 3): at 0.5 ns the cell does not evaluate at slow on either netlist, and
  EO idle exceeds 10 % at 0.5 or 1 ns (pre-layout) and at 1 ns typ and 2.5 ns slow (extracted).
- Rail inputs collapse the precharge (120 and 288 mV with 11.4 uA from VDD): such runs are void by
  DR-2.
- Hand checks (i) from 0.6 V and (iii) fall outside their bands at slow on the extraction; both come
  from the rising output left short of VDD.
- The extraction moves every figure: C_X from 9.90 to 13.7 fF, C_EO from 3.29 to 4.99 fF, C_gate at
  CK from 1.51 to 2.59 fF; CK to the falling output up 28 % (typ) and 30 % (slow); energy per
  evaluation up 43 % and 22 %.

The CK limits the cell stated from these runs, before the sizing loop replaced them: CK high and CK low each 10 ns to 50 ns, where the
extracted cell meets the four rows at both corners in section 3 (at 10 ns, slow: level 557 mV, split
51.3 uV, EO idle 1.69 % of VDD, rising output at 1080 mV); 2.5 ns meets them at typ only.

Not measured here: the drivers are copies of the cell with ideal inputs, not crdl_s2d; the
extraction has no resistance; the hold stack's turning off below the NMOS threshold is not measured
directly (EO crosses 80 % 780 to 1520 ps after the falling output crosses 20 % wherever both are
measured); and these are probe figures, not signoff's. Signoff's precharge bench now judges the
four rows.
