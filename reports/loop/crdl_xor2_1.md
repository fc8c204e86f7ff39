# crdl_xor2_1 sizing loop

The loop sized crdl_xor2_1 over the space of `cells/crdl_xor2/space.toml`: eleven sizing groups; the
pair MP1/MP2 as a long sg13_lv_pmos (`lv_long`) or as sg13_hv_pmos (`hv`); MP3/MP4 as sg13_lv_pmos at
0.13 um (`lv`), a long sg13_lv_pmos (`lv_long`) or sg13_hv_pmos (`hv`); and the restore `none` (the
pair alone restores the rising output) or `gated` (the thin-oxide pair MP5/MP6 fed through the header
MP7A/MP7B, whose gate is CK), with MN8 emptying the header node S while CK is high (`s_clear` `nmos`)
or not (`none`). That is 18 combinations. It chose the committed point, whose sizes are those of d053
of the run before: hv pair, hv MP3/MP4, the gated restore without MN8. Every figure below is from the
extracted netlist of a drawn cell unless it says "before layout". The space has since gained a
twelfth option group, `eq_p` (`none`, or MP8 with its CK inverter MN9/MP9; section "Idle CK low"),
which the run of record did not have; its points read as `eq_p` `none`.

The run of record is `yacrdl loop crdl_xor2_1 --commit --jobs 6` on commit 562cd9c (seed 1, N 72,
K 18, CK phases 5 ns to 50 ns), the first on the denser fallback layout. Its records are
`crdl_xor2_1.csv` and `crdl_xor2_1.pareto.csv` beside this report, and it wrote
`cells/crdl_xor2/chosen.toml`. The hand point is the gated restore with MN8 at the hand CDL's sizes.
The committed point and d053 hold the same sizes and the same layout, which is the one `make` builds
(a layer-by-layer XOR of the two GDS is empty on commit 0ef73a8).

## Chosen point beside the kit

This section and the ones after it, up to section Pins, are the run of record's. Its chosen point, with
the thin-oxide restore, fails the precharge rows after an idle CK low, and the committed point is now
d070 with MP8 and its CK inverter (section "Idle CK low").

Made by `python3 -m yacrdl.report loop crdl_xor2_1` from the committed records. The kit cells' figures
come from their Liberty at 5 fF and 100 ps input slew (the bench's load on X and X_N, with 2 fF on EO,
and its input ramp), with energy counted as the bench counts it: the internal energy, half of C V^2
for the load and half of C V^2 for the switching input, averaged over the four single-input arcs. The
CK to EO and EI to EO figures hold for 2 fF on EO. The router refused the hand point (section Layout),
so its column is empty.

| figure | hand point | chosen point (committed) | sg13g2_xor2_1 | sg13g2_xnor2_1 |
|---|---|---|---|---|
| stage delay, typ (ps) | none | 472 | 134 | 125 |
| CK to EO, typ (ps) | none | 1206 | none | none |
| EI to EO, typ (ps) | none | -151 to 66.6 | none | none |
| energy per evaluation, typ (fJ) | none | 32.2 | 13.4 | 13.1 |
| drivers' crossing, typ (ps) | none | 327 | none | none |
| increment over the drivers' crossing, typ (ps) | none | 163 | none | none |
| stage delay with A a stage late, typ (ps) | none | 485 | none | none |
| stage delay, slow (ps) | none | 712 | 192 | 177 |
| CK to EO, slow (ps) | none | 2062 | none | none |
| EI to EO, slow (ps) | none | -301 to 81.2 | none | none |
| energy per evaluation, slow (fJ) | none | 25.6 | 10.7 | 10.5 |
| drivers' crossing, slow (ps) | none | 462 | none | none |
| increment over the drivers' crossing, slow (ps) | none | 274 | none | none |
| stage delay with A a stage late, slow (ps) | none | 720 | none | none |
| CK pin capacitance, typ (fF) | none | 5.43 | none | none |
| area (um2) | 29.03 | 29.03 | 14.52 | 14.52 |
| CK phases held, both corners | none (refused) | 5 ns to 50 ns | static | static |

The stage delay is CK falling to the later of the falling output through 20 % and the rising output
through 80 %, the worst over the four legal vectors and both phase ends. In the chain state the cell's
inputs come from driver stages on the same CK, so the stage delay holds the drivers' own evaluation:
the drivers' crossing is the later output of the later driver, and the increment (the stage delay
less it, the worst over the vectors) is what each further stage of a chain adds. The kit's figure is
one gate from its input edge. Energy per evaluation is taken at the shortest phases and counts every
pin. The CK pin capacitance is the charge into CK while it rises and is high, over VDD. CRDL gives both
polarities from one cell, so the fair kit figure for area and energy is the sum of the two kit cells
(29.0 um2, 26.6 fJ at typ).

Against d053 of the run before (commit cd5e15d, the same sizes on the old fallback layout) the denser
layout takes the area from 47.17 um2 to 29.03 um2, the energy at typ from 39.8 fJ to 32.2 fJ, the
stage delay at typ from 520 ps to 472 ps and CK to EO from 1709 ps to 1206 ps. Before layout the point
takes 23.05 fJ, so the wiring now adds 40 % to its energy, against 73 % before.

## The restore options

Made by `python3 -m yacrdl.report restore crdl_xor2_1`: for each restore option and pair option the
best point through layout (a kept one by energy times delay, else the dropped one with the fewest
reasons), its energy against the hand point's on the same kind of netlist (extracted, typ, 5 ns
phases; DR-23), and its CK pin capacitance. The hand point did not route, so no ratio is given.

| restore | pair | point | status | stage typ / slow (ps) | increment typ / slow (ps) | energy typ (fJ) | energy / hand point's | CK pin (fF) | area (um2) | first reason |
|---|---|---|---|---|---|---|---|---|---|---|
| none | hv | d070 | front | 1455 / 2417 | 444 / 767 | 25.6 | none | 2.14 | 25.4 |  |
| none | lv_long | d019 | dropped | none / none | none / none | 53.2 | none | 2.81 | 36.29 | typ, CK 5/5 ns, inputs held: precharge_split 141.1 over 50 |
| gated | hv | committed | chosen | 472 / 712 | 163 / 274 | 32.2 | none | 5.43 | 29.03 |  |
| gated | lv_long | d044 | dropped | none / none | none / none | 38.2 | none | 5.17 | 34.47 | typ, CK 5/5 ns, inputs held: precharge_split 126.9 over 50 |

- **Gated against none, hv pair.** The gated restore cuts the stage delay from 1455 ps to 472 ps at
  typ (2417 ps to 712 ps at slow) and the increment from 444 ps to 163 ps, for 6.6 fJ more energy
  (32.2 fJ against 25.6 fJ) and 3.6 um2 more area. The front holds four points: d070 (none), the
  committed point and d053 (gated, no MN8), and d018 (gated, MN8). The committed point has the least
  energy times delay (15.2 pJ ps, against 19.5 for d018 and 37.2 for d070).
- **The energy of the gate.** The header's gates take the CK pin from 2.14 fF to 5.43 fF, 4.7 fJ more
  to the CK driver per cycle at 1.2 V. In CK low the cell takes 25.2 fJ against 20.1 fJ (record column
  `e_eval_fj_typ`): the header charges S and the restore pair drives the rising output to VDD while
  the pass network pulls the falling one down. The wiring adds 40 % to the committed point's energy
  before layout (23.05 fJ) and 21 % to d070's (21.1 fJ).
- **MN8 (DR-24).** With the denser layout MN8 matters for the held split: at slow with 5 ns phases and
  the data inputs held, d018 (MN8) splits 0.014 mV and the committed point (no MN8) 32.4 mV, inside
  the 50 mV row; at 2.5 ns phases the committed point splits 83.1 mV (section Aim). MN8 costs 2.2 fF
  more on CK and 11.4 fJ more energy a cycle (d018 against the committed point, whose other sizes
  differ too).
- **lv_long pair.** No lv_long point held the split row with its inputs held (113 mV to 180 mV at slow,
  section What limits each option).

## Aim

The aim is a chosen point with a stage delay at typ within twice sg13g2_xor2_1's (267 ps), an energy
per evaluation at or below sg13g2_xor2_1 with sg13g2_xnor2_1 counted the same way (26.6 fJ), and CK
phases from 2.5 ns at slow, all on the extraction. The committed point misses all three; the area now
equals the two kit cells'.

- **Stage delay: 472 ps, 205 ps over.** 327 ps of it is the drivers' own crossing. The increment,
  what a chain adds per stage, is 163 ps, 1.22 times sg13g2_xor2_1's 134 ps. The rising output, now
  the later one (472 ps against 318 ps for the falling one at typ, vector 00), is restored by MP5/MP6
  (W 0.36 um) through the header (2 x 0.51 um). Before layout MP5/MP6 at the row's 0.535 um cut the
  stage delay from 348 ps to 317 ps at typ for 0.5 fJ more energy (`python3 -m yacrdl.cli chain
  crdl_xor2_1 NETLIST typ DIR --phases 5 5 50 50` on the sized CDL with that one change, commit
  1c85b62). No device of the cell removes the drivers' evaluation from the figure, so the aim as
  stated on the stage delay is not met by a size change; on the increment it is met.
- **Energy: 32.2 fJ, 5.6 fJ over (1.21 times).** Section Energy by node splits it. The CK pin takes
  7.8 fJ, X and X_N 15.3 fJ, EO 7.2 fJ. Before layout the header at its least width (2 x 0.3 um) took
  22.2 fJ against 23.1 fJ at typ and the stage delay grew from 348 ps to 368 ps (same command and commit
  as above), about 1.3 fJ after extraction at the point's ratio, so the aim also needs a restore that
  does not fight the falling output; that change is not measured here. d070 (the restore none) meets
  the energy aim at 25.6 fJ, with a stage delay of 1455 ps.
- **CK phases from 2.5 ns at slow: the held split.** `python3 -m yacrdl.cli chain crdl_xor2_1
  EXTRACTION slow DIR --phases 2.5 2.5 50 50` on the committed point's extraction (commit 0ef73a8):
  both outputs resolve (stage 668 ps to 738 ps), and EO now reaches 80 % within the 2.5 ns CK low (CK
  to EO 1837 ps to 2058 ps, against 3001 ps on the old layout at 5 ns), but the precharge split with
  the data inputs held is 83.1 mV against the 50 mV row (48.9 mV in the chain state). At typ every
  rule holds at 2.5 ns (held split 17 mV, stage 433 ps to 485 ps, CK to EO 1069 ps to 1202 ps). The
  header node S, which nothing empties while CK is high, feeds X and X_N through MP5/MP6 unequally.
  The same run on d018's extraction from the loop (the gated restore with MN8 emptying S) holds every
  row at slow: held split 1.12 mV, chain split 0.11 mV, lowest level 44.5 %, CK to EO 1957 ps to
  2141 ps and stage 623 ps to 698 ps, for 43.6 fJ against 32.2 fJ at typ with 5 ns phases.

Each shortfall is a row of signoff/pending (`design:stage_delay`, `design:energy`,
`design:ck_phase_range`).

## The late pair and the hazard (DR-20)

A drives only pass-transistor sources. In the skewed vectors (A B = 0 1 and 1 1, A's driver fed by a
third copy of the cell, so a stage late) every rule held on every kept point; the committed point's
stage delay there is 485 ps at typ and 720 ps at slow (record column `skew_stage_ps_typ`), 13 ps and
8 ps over the legal vectors'. In the hazard vector (A B = 1 0 with B's driver a stage late) every point
taken through layout ended CK low with the right value at both corners and phase ends (record columns
`hazard_typ` and `hazard_slow`): on the committed point, X at 1200 mV and X_N at 0 mV, with EO
through 80 % at 1245 ps and X at 1207 mV then. B one stage late reaches the gates before the pair can
latch; the case DR-20 found, B held at its precharge level through evaluation, is a B that never
arrives, and stays a rule of wiring (the late pair drives sources), not a bench figure.

## What limits each option

Made by `python3 -m yacrdl.report options crdl_xor2_1` on commit 0ef73a8 with the records above. It
takes the best point of each option and runs the EO gate's static bench (`yacrdl.eo_gate`) on its
sizes, before layout, at the lowest precharge level of that point at the corner. The energy is split
into CK high (VDD while CK is high and the CK driver) and CK low (VDD while CK is low and the EI
driver), at 5 ns phases.

| option | point | status | stage typ / slow (ps) | energy typ (fJ) | CK high (fJ) | CK low (fJ) | data inputs (fJ) | EO gate at the lowest level, typ: mV, uA | slow: mV, uA | first reason |
|---|---|---|---|---|---|---|---|---|---|---|
| pair lv_long | d044 | dropped | none / none | 38.2 | 11.7 | 27.2 | -0.667 | 786: 0.00888, 0.00211 | 671: 0.15, 0.0162 | typ, CK 5/5 ns, inputs held: precharge_split 126.9 over 50 |
| pair hv | committed | chosen | 472 / 712 | 32.2 | 7.43 | 25.2 | -0.415 | 610: 2.73, 0.162 | 560: 3.52, 0.109 |  |
| eo_p lv | d047 | dropped | 570 / 866 | 82.4 | 53.6 | 29.2 | -0.386 | 601: 605, 6.51 | 548: 371, 2.8 | typ, CK 5/5 ns: eo_idle 21.35 over 10 |
| eo_p lv_long | d022 | dropped | none / none | 42.3 | 21 | 21.5 | -0.264 | 773: 5.63, 0.625 | 658: 15.1, 0.684 | typ, CK 5/5 ns: precharge_split 68.14 over 50 |
| eo_p hv | committed | chosen | 472 / 712 | 32.2 | 7.43 | 25.2 | -0.415 | 610: 2.73, 0.162 | 560: 3.52, 0.109 |  |
| restore none | d070 | front | 1455 / 2417 | 25.6 | 5.58 | 20.1 | -0.096 | 592: 1.39, 0.0889 | 529: 3.35, 0.0946 |  |
| restore gated | committed | chosen | 472 / 712 | 32.2 | 7.43 | 25.2 | -0.415 | 610: 2.73, 0.162 | 560: 3.52, 0.109 |  |
| s_clear none | committed | chosen | 472 / 712 | 32.2 | 7.43 | 25.2 | -0.415 | 610: 2.73, 0.162 | 560: 3.52, 0.109 |  |
| s_clear nmos | d018 | front | 448 / 668 | 43.6 | 14.8 | 29.2 | -0.428 | 575: 3.84, 0.167 | 504: 11.7, 0.18 |  |

| option | point | corner | CK high/low (ns) | level (mV) | lowest / highest (% VDD) | split (mV) | EO idle peak (% VDD) | inputs held: split (mV), lowest / highest (% VDD), EO idle (% VDD) | VDD current, end of CK high (uA) | idle, end of CK low (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| pair lv_long | d044 | typ | 5/5 | 797 | 65.5 / 67.7 | 26.8 | 0.149 | 127, 63.2 / 73.8, 0.0912 | 0.301 | 0.181 |
| pair lv_long | d044 | typ | 50/50 | 925 | 72.1 / 84.4 | 147 | 0.0181 | 309, 70.9 / 96.6, 0.014 | 0.0285 | 0.000898 |
| pair lv_long | d044 | slow | 5/5 | 689 | 62.1 / 66.1 | 42.2 | 0.23 | 113, 60.9 / 71.4, 0.158 | 0.327 | 0.272 |
| pair lv_long | d044 | slow | 50/50 | 841 | 71.8 / 85.6 | 150 | 0.0219 | 252, 70.6 / 93.9, 0.0181 | 0.0329 | 0.00339 |
| pair hv | committed | typ | 5/5 | 634 | 50.9 / 54.6 | 0.0497 | 0.798 | 1.44, 54.6 / 57.2, 0.488 | 0.173 | 0.471 |
| pair hv | committed | typ | 50/50 | 680 | 55.9 / 57.4 | 0.0311 | 0.566 | 0.0187, 57.5 / 59.1, 0.38 | 0.0619 | 0.0157 |
| pair hv | committed | slow | 5/5 | 581 | 51.8 / 55.8 | 8.7 | 0.807 | 32.4, 55.3 / 59.2, 0.462 | 0.141 | 0.311 |
| pair hv | committed | slow | 50/50 | 641 | 58.5 / 60.2 | 0.243 | 0.471 | 0.172, 60.3 / 61.5, 0.318 | 0.0503 | 0.0182 |
| eo_p lv | d047 | typ | 5/5 | 632 | 50.1 / 54.3 | 0.0228 | 21.4 | 4.96, 54.2 / 57.9, 8.7 | 7.82 | 1.77 |
| eo_p lv | d047 | typ | 50/50 | 690 | 56.8 / 58 | 0.0084 | 8.83 | 0.0186, 58.1 / 60, 5.51 | 3.46 | 0.225 |
| eo_p lv | d047 | slow | 5/5 | 576 | 50.7 / 55.4 | 9.33 | 16.5 | 46.8, 54.5 / 60.3, 7.37 | 3.09 | 0.9 |
| eo_p lv | d047 | slow | 50/50 | 646 | 59 / 60.4 | 0.0398 | 4.94 | 0.131, 60.5 / 62.1, 3.16 | 0.988 | 0.137 |
| eo_p lv_long | d022 | typ | 5/5 | 806 | 64.4 / 70.1 | 68.1 | 0.963 | 194, 62.1 / 78.2, 1.08 | 0.665 | 0.769 |
| eo_p lv_long | d022 | typ | 50/50 | 991 | 70.4 / 96.3 | 311 | 0.174 | 361, 69.5 / 99.6, 0.197 | 0.102 | 0.211 |
| eo_p lv_long | d022 | slow | 5/5 | 704 | 60.9 / 69.8 | 95.7 | 1.91 | 180, 59.4 / 76.1, 2.08 | 0.735 | 0.792 |
| eo_p lv_long | d022 | slow | 50/50 | 902 | 69.5 / 98 | 307 | 0.249 | 328, 68.9 / 99.3, 0.267 | 0.097 | 0.174 |
| eo_p hv | committed | typ | 5/5 | 634 | 50.9 / 54.6 | 0.0497 | 0.798 | 1.44, 54.6 / 57.2, 0.488 | 0.173 | 0.471 |
| eo_p hv | committed | typ | 50/50 | 680 | 55.9 / 57.4 | 0.0311 | 0.566 | 0.0187, 57.5 / 59.1, 0.38 | 0.0619 | 0.0157 |
| eo_p hv | committed | slow | 5/5 | 581 | 51.8 / 55.8 | 8.7 | 0.807 | 32.4, 55.3 / 59.2, 0.462 | 0.141 | 0.311 |
| eo_p hv | committed | slow | 50/50 | 641 | 58.5 / 60.2 | 0.243 | 0.471 | 0.172, 60.3 / 61.5, 0.318 | 0.0503 | 0.0182 |
| restore none | d070 | typ | 5/5 | 608 | 49.4 / 51.2 | 0.142 | 0.37 | 0.135, 52.3 / 53.5, 0.155 | 0.228 | 0.223 |
| restore none | d070 | typ | 50/50 | 702 | 58.3 / 58.6 | 0.117 | 0.0283 | 0.109, 58.8 / 59.2, 0.0202 | 0.0255 | 0.0188 |
| restore none | d070 | slow | 5/5 | 545 | 49 / 51.4 | 0.606 | 0.758 | 8, 51.8 / 54.1, 0.362 | 0.231 | 0.235 |
| restore none | d070 | slow | 50/50 | 659 | 60.6 / 61.2 | 0.839 | 0.0482 | 0.837, 61.2 / 61.8, 0.0369 | 0.0345 | 0.024 |
| restore gated | committed | typ | 5/5 | 634 | 50.9 / 54.6 | 0.0497 | 0.798 | 1.44, 54.6 / 57.2, 0.488 | 0.173 | 0.471 |
| restore gated | committed | typ | 50/50 | 680 | 55.9 / 57.4 | 0.0311 | 0.566 | 0.0187, 57.5 / 59.1, 0.38 | 0.0619 | 0.0157 |
| restore gated | committed | slow | 5/5 | 581 | 51.8 / 55.8 | 8.7 | 0.807 | 32.4, 55.3 / 59.2, 0.462 | 0.141 | 0.311 |
| restore gated | committed | slow | 50/50 | 641 | 58.5 / 60.2 | 0.243 | 0.471 | 0.172, 60.3 / 61.5, 0.318 | 0.0503 | 0.0182 |
| s_clear none | committed | typ | 5/5 | 634 | 50.9 / 54.6 | 0.0497 | 0.798 | 1.44, 54.6 / 57.2, 0.488 | 0.173 | 0.471 |
| s_clear none | committed | typ | 50/50 | 680 | 55.9 / 57.4 | 0.0311 | 0.566 | 0.0187, 57.5 / 59.1, 0.38 | 0.0619 | 0.0157 |
| s_clear none | committed | slow | 5/5 | 581 | 51.8 / 55.8 | 8.7 | 0.807 | 32.4, 55.3 / 59.2, 0.462 | 0.141 | 0.311 |
| s_clear none | committed | slow | 50/50 | 641 | 58.5 / 60.2 | 0.243 | 0.471 | 0.172, 60.3 / 61.5, 0.318 | 0.0503 | 0.0182 |
| s_clear nmos | d018 | typ | 5/5 | 585 | 47.9 / 49.3 | 0.0124 | 0.52 | 0.0046, 49.7 / 51.2, 0.399 | 0.405 | 0.437 |
| s_clear nmos | d018 | typ | 50/50 | 702 | 58.4 / 58.5 | 0.0127 | 0.177 | 0.0053, 58.5 / 58.7, 0.154 | 0.0314 | 0.00114 |
| s_clear nmos | d018 | slow | 5/5 | 516 | 46.7 / 48.6 | 0.0315 | 0.642 | 0.0141, 49.1 / 50.8, 0.489 | 0.386 | 0.529 |
| s_clear nmos | d018 | slow | 50/50 | 648 | 59.8 / 60.1 | 0.0733 | 0.172 | 0.0124, 60 / 60.4, 0.147 | 0.0466 | 0.00406 |

- **Pair lv_long.** Every extracted lv_long point failed the held split row (d044: 126.9 mV at typ,
  113 mV at slow, 5 ns phases, up to 309 mV at 50 ns); d005, d038 and d057 did not route. The pair
  regenerates while CK is high (DR-15), whether or not the restore is powered.
- **MP3/MP4 lv and lv_long.** With the hv pair these points failed eo_idle or the split: d047 (lv
  MP3/MP4, gated) idles EO at 21.4 % at typ, and the EO gate shows 605 mV on its EO at the lowest
  level; d022 (lv_long) splits 68 mV. At the level of a thick-oxide pair the thin-oxide MP3/MP4
  conduct.
- **MP3/MP4 hv.** EO stays low at every level (2.7 mV at typ, 3.5 mV at slow on the committed point),
  at the cost of a slow EO (1206 ps at typ).

The sized points of each row and their per-end figures are in the records; `python3 -m yacrdl.report
ends crdl_xor2_1` prints the delays of each phase end.

## Energy by node

Made by `python3 -m yacrdl.cli split crdl_xor2_1 build/extracted/crdl_xor2_1.spice DIR` on the
committed point's extraction (commit 0ef73a8, the layout of the run of record), at typ with 5 ns
phases. A copy of the netlist holds an ammeter on each PMOS's VDD terminal, on MP5/MP6 at S and on
MN2/MN3 and MN6 at X, X_N and EO; every figure is the mean over the four legal vectors, and the rows add
up to the bench's 32.18 fJ.

| node | taken through | charge (fC) | energy (fJ) | share (%) |
|---|---|---|---|---|
| X | MP1 from VDD, MP5 from S in CK low | 6.07 | 7.28 | 22.6 |
| X_N | MP2 from VDD, MP6 from S in CK low | 6.68 | 8.01 | 24.9 |
| EO | MP3, MP4 from VDD | 6.00 | 7.20 | 22.4 |
| S | MP7A, MP7B from VDD, less what the restore passes on | 0.64 | 0.77 | 2.4 |
| CK pin | the CK source while CK rises and is high | 6.52 | 7.83 | 24.3 |
| EI pin | the EI driver after CK falls | 1.26 | 1.51 | 4.7 |
| data pins, net | the drivers of A, A_N, B, B_N | -0.35 | -0.42 | -1.3 |
| T (inside X and X_N) | MN2, MN3 while CK is high | 1.72 | 2.06 | 6.4 |
| H (inside EO) | MN6 while CK is low | 0.57 | 0.69 | 2.1 |

Each node's charge was checked against its capacitance (wiring from the extraction, the bench's load
and the devices' own as ngspice reports them) times its swing in the same run: X 1.15, X_N 1.25, EO
1.12, S 0.86, H 1.05 and CK 1.09 times. The ammeters read more than C times the swing where current
runs straight through: while CK is high MP3/MP4 conduct against MN5 (0.70 fC of EO's row), and early
in CK low the restore feeds the output that the pass network is pulling down. T reads 2.9 times its
C times swing because MN4 conducts after CK rises until EI falls, so charge from X and X_N runs through
T to VSS. A CRDL stage spends all of this on every cycle, where the kit's gates spend only on a data
change, so the next design change aims at the CK pin (the header's gates and its wiring: 3.06 fF of
the pin's 5.43 fF is wiring), the EO crowbar while CK is high and the restore's fight with the falling
output.

## Layout

The fallback generator (`yacrdl/layout/fallback.py`) now places each diffusion chain at the kit's own
gate pitches (tech/template.toml, measured by `tech/measure_template.py`: 0.38 um between gate edges
with a contact, 0.18 um without, at thin oxide; 0.38 um and 0.25 um at thick oxide), contacts a
column only where its net leaves the chain (H between MN6 and MN7 is the one bare node of crdl_xor2),
shares one diffusion between unequal widths through a notch Act.c from the wider gate, and breaks a
chain only where no net is shared or the rules leave no room for the notch. The gate contacts lie in
one line above each row, moved along a long gate or onto a short GatPoly jog to keep GatPoly.b from
their neighbours and Metal1.b from the VDD columns. Metal1 runs over the devices and in one channel
track between the rows; vertical Metal2 keeps to the template's 0.48 um columns and horizontal Metal2
costs the router four times its length. With Metal2 vertical only, trial runs while the generator was
written (40 rounds, an earlier device order) left 306 conflicting steps at 16 sites, 261
at 8.64 um and 272 at 9.12 um, so the chosen point runs some Metal2 across the cell and 2 of its 26 vias lie off the columns
(`layout:metal2_grid`). The router builds its grid from a shape index (about 0.7 s on
this cell), and the whole layout of the committed point takes 6.6 s to 8.2 s of one core, about half
of it a second try that draws two contact columns long enough for M1.d. Where the kit's
pitch does not route, every contacted gap is widened by 100, 170 and 250 nm in turn.

Of the 20 points taken through layout 14 routed, at 6.72 um to 10.56 um (14 to 22 sites), against
12.48 um and 13.92 um for every drawn point of the run before. The committed point takes 16 sites
(7.68 um, 29.03 um2, 1.53 um2 a device against the kit's 1.50 um2 over its cells of ten devices or
more; report "Layout paths"). The router refused six, each after the four widths, with the nets that
stayed in conflict or walled in (record column `reason`):

| point | pair, MP3/MP4, restore, MN8 | nets at the kit's pitch | nets at the widest try |
|---|---|---|---|
| hand | hv, hv, gated, drawn | CK walled in (7.68 um) | X, X_N, T, CK, EO and others (10.08 um) |
| d005 | lv_long, lv_long, gated, none | X walled in (6.72 um) | EO, T, X, X_N (9.60 um) |
| d032 | hv, lv_long, gated, none | CK walled in (9.60 um) | EO, X, X_N (11.52 um) |
| d038 | lv_long, lv, gated, none | X walled in (6.72 um) | CK, T, X, X_N (9.60 um) |
| d051 | hv, lv_long, gated, drawn | CK walled in (9.60 um) | CK, S (11.52 um) |
| d057 | lv_long, lv, gated, drawn | X walled in (7.20 um) | CK, T, X, X_N (10.08 um) |

A walled-in terminal is a gate contact whose every way out keeps closer than the spacing to another
net's fixed Metal1; CK's are the header's thin-oxide gate contacts beside a VDD column. These refusals are the row `layout:loop_routing`.

OpenROAD's pin access finds an access point on X in every placement and on no other pin in most
(report "Layout paths", section Pin access; the rows `layout:pin_access:crdl_xor2_1/PIN`). Every
input is a contact column or a gate contact 0.16 um wide with another net's Metal1 at M1.b beside
it, so a Via1's 0.21 um Metal1 pad does not fit, and the cell's Metal2 runs over most of them. Two
ways were tried on the committed point and not kept, since neither fits 16 sites. A pin on Metal2 for
every port (each port's net routed to a Metal2 column) routed only with every contacted gap 170 nm
wider, at 9.12 um, and then missed M1.d, Mn.d and V1.b in a few places. A pin site on each port (a via's Metal1 pad
on one terminal, with the cell's Metal2 kept Mn.b from a via's Metal2 pad there) did not route at any
width up to 10.08 um. The block issue will need one of them, or pins that the router places as
terminals in their own right.

## Pins

Everything above is from the run of record, on the 16-site layout. That layout gave OpenROAD's
detailed router an access point on X alone, so crdl_xor2_1 could not be routed in a block. Since
commit 1d0668d the committed layout brings six ports (A, A_N, B, B_N, EI, EO) up to a Metal2 stub of
Mn.d area on a column, and the LEF gives each pin its labelled Metal1 and all the Metal2 its net
reaches, where a Via2 can land. The stubs routed only with every contacted gap 250 nm wider, so the
loop's chosen sizes took 21 sites (10.08 um, 38.10 um2, 2.01 um2 a device against the kit's 1.50 um2).
The committed point of section "Idle CK low" takes the same 21 sites with a seventh stub, on CK.
We looked for a narrower way and kept none of these:

- Reaching any Metal2 node (a bare via pad) routed at 8.64 um, and every pin had access in all 14
  placements of `make pin-access`, but two pads were walled in short of M2.d. Routing the block on
  that cell left 23 Metal2 shorts at those pads (report "Routed block" before this issue's last run).
- Reserving the pad's room and routing again from the routes so far left 18 to 27 conflicting steps
  at 8.64 um; routing again from scratch with the reservation routed at 10.08 um.
- A stub of 0.20 um by 0.72 um or 0.38 um square did not route at any width up to 10.08 um.
- The LEF with all of a net's Metal1 in its PIN gave OpenROAD no valid access pattern (DRT-0085) for
  X or X_N at some track offsets; the LEF with the labelled Metal1 and the net's Metal2 gave one
  everywhere but on B at 3 of 7 offsets in an MX row. On the layout of commit 57624e7 there was none in MX at
  offsets 2 to 4; on the 23-site layout with MP8 (commit 7a59de9) every pin has access points and the
  cell a valid pattern at all 7 offsets in both rows (`flow/pin_access.tcl` with PIN_ACCESS_PHASES=7,
  28 s of one core).

The chain-state bench on the extraction of commit 1d0668d (`python3 -m yacrdl.cli chain crdl_xor2_1
build/extracted/crdl_xor2_1.spice typ`, and `slow`) gives the cost of the wider cell against the
run of record's figures for the same sizes:

| figure | 16 sites, typ | 21 sites, typ | 16 sites, slow | 21 sites, slow |
|---|---|---|---|---|
| energy per evaluation | 32.2 fJ | 34.7 fJ | 25.6 fJ | 27.8 fJ |
| stage delay, worst of the four vectors | 472 ps | 509 ps | 712 ps | 775 ps |
| CK to EO | 1206 ps | 1177 to 1276 ps | 2062 ps | 2060 to 2218 ps |
| precharge split, held inputs, 5 ns phases | | 4.33 mV | 32.4 mV | 49 mV |
| area | 29.03 um2 | 38.10 um2 | | |

The held split at slow was 1 mV inside the 50 mV row. That layout took 25.8 s of one core, since the
router needed 155 of its 240 rounds at that width. The loop has not run on the generator with stubs.

## Idle CK low (DR-30, DR-32)

The chain-state and precharge benches read X and X_N at the end of the CK high that follows each CK low
in which nothing evaluates (EI low, every data input at the drivers' level): the short one, and, where
the cell claims a long end, a 50 ns one after a 5 ns CK high and a second one after the 5 ns CK high
that follows it. There the loop's chosen point, with the thin-oxide restore, fails both precharge
rows: MP5/MP6 conduct at the precharge level, lift one output to VDD while the other stays near the
level, and MN1 does not equalise them in the next CK high. On the 21-site layout of commit bea652d
the split after the short idle CK low is 489 mV at typ and 398 mV at slow, with X_N at 108 % and
103 % of VDD. A thick-oxide restore (MP5/MP6 sg13_hv_pmos, W 0.53 um to 0.535 um, L 0.4 um, through
the same header) held the rows on two of six layouts tried and split 78 mV to 278 mV after the 50 ns
idle CK low on the other four, for a stage delay near 1.0 ns at typ. Any PMOS pair that conducts at
the precharge level amplifies the split it starts the CK low with, and only the pair alone leaves
that gain small.

d070 of the run of record, its front point of least energy times delay with the restore none, holds
the rows after the short idle CK low, but not after a 50 ns one that a 5 ns CK high follows: on the
21-site layout of commit 25a35bd X and X_N split 88.2 mV (typ) and 67.3 mV (slow) after one, and
127.1 mV and 114.9 mV after two in a row. In the idle CK low both outputs float near the precharge
level and leakage lifts and parts them, to 0.74 V and 0.89 V at typ; when CK rises, MN1 has 0.32 V
to 0.46 V of gate drive over them and removes little of the split in 5 ns. Edited copies of that
extraction (`python3 -m yacrdl.cli chain` on each, before a new layout) gave:

| change | after one 50 ns idle CK low, typ / slow | after two | stage delay, typ |
|---|---|---|---|
| none | 88.2 / 67.3 mV | 127.1 / 114.9 mV | 1541 ps |
| MN1 at W 0.96 um | 102.4 / 76.1 mV | 132.3 / 122.8 mV | 1600 ps |
| a second NMOS of W 1.5 um beside MN1 | 147.2 / 87.3 mV | 200.8 / 143.6 mV | 1735 ps |
| MP8 (sg13_lv_pmos, W 0.3 um) on CKB, CKB from an inverter on CK | 0.0 / 0.0 mV | 0.0 / 0.0 mV | 1548 ps |

A wider MN1 couples more of CK's rise into X and X_N, so they sit higher still (up to 85 % of VDD)
and MN1's gate drive falls further. A PMOS on CKB has the most drive where the outputs sit high, and
CKB's fall pulls them down. The committed point is therefore d070 with MP8 and its CK inverter MN9 and
MP9 (each sg13_lv_pmos or sg13_lv_nmos at W 0.3 um, L 0.13 um; group `eq_p` `lv`,
cells/crdl_xor2/chosen.toml), drawn on 23 sites with stubs on A, A_N, B, B_N, CK, EI and EO
(11.04 um, 41.73 um2, 18 devices). The chain-state bench on its extraction
(`python3 -m yacrdl.cli chain crdl_xor2_1 build/extracted/crdl_xor2_1.spice typ`, and `slow`, with
the claimed 5 ns and 50 ns ends, on commit 7a59de9), against d070 without MP8 on its 21-site layout
(commit 25a35bd) and the kit's figures of section "Chosen point beside the kit":

| figure | typ | slow | without MP8, typ / slow | sg13g2_xor2_1, typ / slow |
|---|---|---|---|---|
| stage delay, worst of the four vectors, 5 ns phases | 1507 ps | 2515 ps | 1541 / 2580 ps | 134 / 192 ps |
| stage delay with A a stage late | 1521 ps | 2537 ps | 1571 / 2615 ps | |
| CK to the falling output through 20 % | 430 to 445 ps | 700 to 736 ps | 414 to 432 / 687 to 708 ps | |
| drivers' crossing | 1079 to 1109 ps | 1784 to 1815 ps | 1016 to 1075 / 1671 to 1765 ps | |
| CK to EO through 80 % | 1707 to 1763 ps | 2962 to 3067 ps | 1677 to 1822 / 2923 to 3180 ps | |
| energy per evaluation | 35.9 fJ | 29.3 fJ | 28.5 / 23.2 fJ | 26.6 fJ with sg13g2_xnor2_1, typ |
| CK driver's share of it | 8.0 to 8.4 fJ | | 4.0 to 4.3 fJ, typ | |
| worst precharge split, every read, chain state / inputs held | 0.08 / 0.05 mV | 0.19 / 0.21 mV | 127.1 / 114.9 mV | |
| highest precharge level | 63.2 % of VDD | 66.7 % of VDD | 73.8 / 76.0 % | |
| highest idle EO | 0.25 % of VDD | 0.57 % of VDD | 0.45 / 0.84 % | |

Twelve device orders were drawn for it (`yacrdl.layout.fallback.build` on a copy of placement.toml,
then `flow/pin_access.tcl` at 2 offsets). Eight routed at 23 sites, and five of those gave every pin
an access pattern (the other three left EI or B_N without one in some placement); four (the inverter
at either end of both rows, or MN9 between MN4 and MN5) took 24 sites. Four of the five were
extracted (`signoff extract` in a copy of the project) and run through the characteriser's decks of
every arc whose output leaves the precharge level, at 1 fF and 0.01 ns. Where CK's route runs beside
one output more than the other, CK's fall pulls that output further down than its complement, and the
complement starts those runs high: in the device order of the cell without MP8, with MN9 after MN7
and MP9 and MP8 after the thick-oxide devices, X takes 0.99 fF from CK and X_N 0.48 fF, and X_N starts at up to 67.9 % of VDD when B rises,
within 15 % of VDD of the 80 % threshold, so the characteriser leaves B to a rising X_N out. The
committed order (cells/crdl_xor2/placement.toml) couples the two alike (0.67 fF and 0.39 fF from CK,
0.45 fF and 0.20 fF from CKB), and no rising output starts above 58.7 %.

MP8 costs 7.4 fJ an evaluation at typ: CK's charge over its swing in the bench rises from 2.88 fF to
5.69 fF (the CK inverter's two gates and CK's longer route to them, 2.94 fF of extracted wiring against 1.60 fF), and CKB, with
1.60 fF of wiring and MP8's gate, swings every cycle (`design:energy`). Without the restore the rising
output is pulled up by the pass network to about VDD less an NMOS threshold and from there by the
thick-oxide pair MP1/MP2 alone, so it crosses 80 % of VDD about 1.1 ns after the falling output
crosses 20 % at typ (`design:stage_delay`).

## Run time

`timing.txt` of the run of record on this machine (8 cores, 6 workers, the pin-access check on a
seventh): 1678 s in all, 1094 s of screening 74 points before layout and 584 s for 20 points through
layout. One point through layout took 133 s to 280 s of worker time: the layout (7 s or so when the
kit's pitch routes, and about 35 s for each wider try that does not), `signoff extract` and the
chain-state bench at typ and slow, both phase ends. The run of record before it (commit cd5e15d, the
old generator and the old decks) took 4436 s with 7 workers.

The records of the runs before this one are in the history: commit cd5e15d's at commit 0ef73a8^,
the run of commit bc49201 and the proposal's netlist `gated_restore.cdl` at commit 26c4386.
