# crdl_xor2_1 sizing loop

The loop sized crdl_xor2_1 over the space of `cells/crdl_xor2/space.toml`: eleven sizing groups; the
pair MP1/MP2 as a long sg13_lv_pmos (`lv_long`) or as sg13_hv_pmos (`hv`); MP3/MP4 as sg13_lv_pmos at
0.13 um (`lv`), a long sg13_lv_pmos (`lv_long`) or sg13_hv_pmos (`hv`); and the restore `none` (the
pair alone restores the rising output) or `gated` (the thin-oxide pair MP5/MP6 fed through the header
MP7A/MP7B, whose gate is CK), with MN8 emptying the header node S while CK is high (`s_clear` `nmos`)
or not (`none`). That is 18 combinations. It chose d053: hv pair, hv MP3/MP4, the gated restore
without MN8. Every figure below is from the extracted netlist of a drawn cell unless it says "before
layout".

The run of record is `yacrdl loop crdl_xor2_1 --commit --jobs 7` on commit cd5e15d (seed 1, N 72,
K 18, CK phases 5 ns to 50 ns). Its records are `crdl_xor2_1.csv` and `crdl_xor2_1.pareto.csv` beside
this report, and it wrote `cells/crdl_xor2/chosen.toml`. The hand point is now the gated restore with
MN8 at the hand CDL's sizes. The committed point of the run before, the hand sizes with the restore
none, went through layout beside it as `committed`.

## Chosen point beside the kit

Made by `python3 -m yacrdl.report loop crdl_xor2_1` from the committed records. The kit cells' figures
come from their Liberty at 5 fF and 100 ps input slew (the bench's output load and input ramp), with
energy counted as the bench counts it: the internal energy, half of C V^2 for the load and half of
C V^2 for the switching input, averaged over the four single-input arcs.

| figure | hand point | chosen point (d053) | sg13g2_xor2_1 | sg13g2_xnor2_1 |
|---|---|---|---|---|
| stage delay, typ (ps) | 475 | 520 | 134 | 125 |
| CK to EO, typ (ps) | 1640 | 1709 | none | none |
| EI to EO, typ (ps) | -205 to 119 | -48.6 to 90.9 | none | none |
| energy per evaluation, typ (fJ) | 44.4 | 39.8 | 13.4 | 13.1 |
| drivers' crossing, typ (ps) | 303 | 350 | none | none |
| increment over the drivers' crossing, typ (ps) | 174 | 170 | none | none |
| stage delay with A a stage late, typ (ps) | 506 | 531 | none | none |
| stage delay, slow (ps) | 714 | 789 | 192 | 177 |
| CK to EO, slow (ps) | 2836 | 3001 | none | none |
| EI to EO, slow (ps) | -432 to 172 | -128 to 95.6 | none | none |
| energy per evaluation, slow (fJ) | 35.3 | 31.5 | 10.7 | 10.5 |
| drivers' crossing, slow (ps) | 421 | 496 | none | none |
| increment over the drivers' crossing, slow (ps) | 296 | 293 | none | none |
| stage delay with A a stage late, slow (ps) | 762 | 804 | none | none |
| CK pin capacitance, typ (fF) | 6.79 | 6.13 | none | none |
| area (um2) | 41.73 | 47.17 | 14.52 | 14.52 |
| CK phases held, both corners | 5 ns to 50 ns | 5 ns to 50 ns | static | static |

The stage delay is CK falling to the later of the falling output through 20 % and the rising output
through 80 %, the worst over the four legal vectors and both phase ends. In the chain state the cell's
inputs come from driver stages on the same CK, so the stage delay holds the drivers' own evaluation:
the drivers' crossing is the later output of the later driver, and the increment (the stage delay
less it, the worst over the vectors) is what each further stage of a chain adds. The kit's figure is
one gate from its input edge. Energy per evaluation is taken at the shortest phases and counts every
pin. The CK pin capacitance is the charge into CK while it rises and is high, over VDD. CRDL gives both
polarities from one cell, so the fair kit figure for area and energy is the sum of the two kit cells
(29.0 um2, 26.6 fJ at typ).

## The restore options

Made by `python3 -m yacrdl.report restore crdl_xor2_1`: for each restore option and pair option the
best point through layout (a kept one by energy times delay, else the dropped one with the fewest
reasons), its energy against the hand point's on the same kind of netlist (extracted, typ, 5 ns
phases; DR-23), and its CK pin capacitance.

| restore | pair | point | status | stage typ / slow (ps) | increment typ / slow (ps) | energy typ (fJ) | energy / hand point's | CK pin (fF) | area (um2) | first reason |
|---|---|---|---|---|---|---|---|---|---|---|
| none | hv | committed | front | 1619 / 2751 | 581 / 1025 | 29.1 | 0.66 | 2.94 | 36.29 |  |
| none | lv_long | d007 | dropped | none / none | none / none | 36 | 0.81 | 3.82 | 47.17 | typ, CK 5/5 ns, inputs held: precharge_split 149.3 over 50 |
| gated | hv | d053 | chosen | 520 / 789 | 170 / 293 | 39.8 | 0.90 | 6.13 | 47.17 |  |
| gated | lv_long | d063 | dropped | none / none | none / none | 52.2 | 1.18 | 7.45 | 52.62 | typ, CK 5/5 ns, inputs held: precharge_split 106.3 over 50 |

- **Gated against none, hv pair.** The gated restore cuts the stage delay from 1619 ps to 520 ps at
  typ (2751 ps to 789 ps at slow) and the increment from 581 ps to 170 ps, for 10.7 fJ more energy
  (39.8 fJ against 29.1 fJ) and 10.9 um2 more area. The front holds three points: the committed
  point (none), the hand point (gated, MN8) and d053 (gated, no MN8). d053 has the least energy times
  delay (20.7 pJ ps, against 21.1 for the hand point and 47.1 for the committed point).
- **The energy of the gate.** The header's gates double the CK pin capacitance (6.13 fF against
  2.94 fF), which costs the CK driver 4.6 fJ more per cycle at 1.2 V. In CK low the cell takes
  29.2 fJ against 20.5 fJ (record columns `e_eval_fj_typ`): the header charges S and the restore
  pair drives the rising output to VDD while the pass network pulls the falling one down. Before
  layout d053 takes 23.1 fJ; the extraction adds 73 % to it, against 43 % for the committed point,
  whose layout is 2.9 um narrower.
- **MN8 (DR-24).** With MN8 the hand point held the split to 0.10 mV at slow with its inputs held
  (5 ns phases), and d053 without it to 0.26 mV; both are far inside the 50 mV row, and MN8 costs
  0.7 fF more on CK and empties S every cycle, so the loop chose none. At 2.5 ns phases, outside the
  claimed range, d053 without MN8 splits 18.4 mV at slow with held inputs and 7.45 mV in the chain
  state (run below, section Aim).
- **lv_long pair.** No lv_long point held the split row, in the chain state or with its inputs held
  (section What limits each option).

## Aim

The aim is a chosen point with a stage delay at typ within twice sg13g2_xor2_1's (267 ps), an energy
per evaluation at or below sg13g2_xor2_1 with sg13g2_xnor2_1 counted the same way (26.6 fJ), and CK
phases from 2.5 ns at slow, all on the extraction. d053 misses all three.

- **Stage delay: 520 ps, 253 ps over.** 350 ps of it is the drivers' own crossing: the falling output
  (339 ps) follows the driver's falling rail through the pass network. The increment, what a chain
  adds per stage, is 170 ps, 1.27 times sg13g2_xor2_1's 134 ps. The rising output is restored by
  MP5/MP6 (W 0.36 um) through the header (2 x 0.51 um). Before layout, MP5/MP6 at the row's
  0.535 um cut the stage delay of d053 from 348 ps to 317 ps at typ (9 %) for 0.5 fJ more energy
  (`python3 -m yacrdl.cli chain crdl_xor2_1 NETLIST typ DIR --phases 5 5 50 50` on the sized CDL of
  d053 with that one change, commit 1c85b62); at d053's extracted-to-pre-layout ratio (1.5) that is
  about 475 ps. No device of the cell removes the drivers' evaluation from the figure, so the aim as
  stated on the stage delay is not met by a size change; on the increment it is met.
- **Energy: 39.8 fJ, 13.3 fJ over (1.50 times).** The CK driver's 8.8 fJ (6.13 fF) and the
  extraction's wiring (73 % over the pre-layout 23.1 fJ; signoff's extraction counts 17.3 fF of wiring
  on d053 in the CI run of commit 8ff9e7f) set it. Before layout the header at its
  least width (2 x 0.3 um) takes 22.2 fJ against 23.1 fJ at typ, and the stage delay grows from
  348 ps to 368 ps (same command and commit as above); a denser layout at the committed point's 43 % would
  put d053 near 33 fJ, still over the aim, so the aim needs both and a restore that does not fight
  the falling output; that change is not measured here.
- **CK phases from 2.5 ns at slow: EO is late.** `python3 -m yacrdl.cli chain crdl_xor2_1
  EXTRACTION slow DIR --phases 2.5 2.5 50 50` on d053's extraction from the run of record (commit
  1c85b62): both outputs resolve (stage 695 ps to 794 ps) and every precharge row holds (split
  7.45 mV, 18.4 mV with held inputs; levels 49 % to 53.5 %), but EO never reaches 80 % within the
  2.5 ns CK low (it takes 3001 ps at 5 ns phases). At typ every rule holds at 2.5 ns (stage 457 ps to
  522 ps, CK to EO 1584 ps to 1715 ps). MP3/MP4 (sg13_hv_pmos, W 0.3 um, L 0.41 um) limit it: at
  the row's 0.535 um they cut CK to EO at slow before layout from 1603 ps to 1815 ps to 1129 ps to
  1281 ps (2.5 ns phases, commit 1c85b62), which at d053's ratio of 1.65 between the extracted and
  the pre-layout CK to EO is about 2.1 ns, inside 2.5 ns.

Each shortfall is a row of signoff/pending (`design:stage_delay`, `design:energy`,
`design:ck_phase_range`).

## The late pair and the hazard (DR-20)

A drives only pass-transistor sources. In the skewed vectors (A B = 0 1 and 1 1, A's driver fed by a
third copy of the cell, so a stage late) every rule held on every kept point; d053's stage delay there
is 531 ps at typ and 804 ps at slow (record column `skew_stage_ps_typ`), 11 ps and 15 ps over the
legal vectors', because the late driver's falling rail arrives about 40 ps later and the pass network
passes it at once. In the hazard vector (A B = 1 0 with B's driver a stage late) every point taken
through layout ended CK low with the right value at both corners and phase ends (record columns
`hazard_typ` and `hazard_slow`): on d053, X at 1200 mV and X_N at 0 mV, with EO through 80 % at
1711 ps and X at 1206 mV then. B one stage late reaches the gates within about 40 ps, before the pair
can latch; the case DR-20 found, B held at its precharge level through evaluation, is a B that never
arrives, and stays a rule of wiring (the late pair drives sources), not a bench figure.

## What limits each option

Made by `python3 -m yacrdl.report options crdl_xor2_1` on commit 1c85b62 with the records above. It
takes the best point of each option and runs the EO gate's static bench (`yacrdl.eo_gate`) on its
sizes, before layout, at the lowest precharge level of that point at the corner. The energy is split
into CK high (VDD while CK is high and the CK driver) and CK low (VDD while CK is low and the EI
driver), at 5 ns phases.

| option | point | status | stage typ / slow (ps) | energy typ (fJ) | CK high (fJ) | CK low (fJ) | data inputs (fJ) | EO gate at the lowest level, typ: mV, uA | slow: mV, uA | first reason |
|---|---|---|---|---|---|---|---|---|---|---|
| pair lv_long | d063 | dropped | none / none | 52.2 | 20.7 | 32.3 | -0.821 | 771: 0.0115, 0.00214 | 648: 0.277, 0.0213 | typ, CK 5/5 ns, inputs held: precharge_split 106.3 over 50 |
| pair hv | d053 | chosen | 520 / 789 | 39.8 | 11 | 29.2 | -0.425 | 554: 11.4, 0.368 | 502: 16, 0.227 |  |
| eo_p lv | d019 | dropped | none / none | 57.1 | 32.1 | 25.5 | -0.372 | 782: 4.58, 1.07 | 672: 8.4, 0.896 | typ, CK 5/5 ns: precharge_split 63.21 over 50 |
| eo_p lv_long | d032 | dropped | 680 / 1057 | 86.1 | 54 | 32.8 | -0.642 | 569: 1.09e+03, 4.1 | 498: 1.03e+03, 1.4 | typ, CK 5/5 ns: eo_idle 12.55 over 10 |
| eo_p hv | d053 | chosen | 520 / 789 | 39.8 | 11 | 29.2 | -0.425 | 554: 11.4, 0.368 | 502: 16, 0.227 |  |
| restore none | committed | front | 1619 / 2751 | 29.1 | 8.72 | 20.5 | -0.138 | 581: 5.79, 0.196 | 516: 12.6, 0.164 |  |
| restore gated | d053 | chosen | 520 / 789 | 39.8 | 11 | 29.2 | -0.425 | 554: 11.4, 0.368 | 502: 16, 0.227 |  |
| s_clear none | d053 | chosen | 520 / 789 | 39.8 | 11 | 29.2 | -0.425 | 554: 11.4, 0.368 | 502: 16, 0.227 |  |
| s_clear nmos | hand | front | 475 / 714 | 44.4 | 15.8 | 29.2 | -0.61 | 561: 9.84, 0.263 | 490: 28, 0.223 |  |

- **Pair lv_long.** 35 of the 36 lv_long points failed the split row before layout (column
  `screen_reason`), in the chain state or with held inputs, and d042 never settled. Of the nine taken
  through layout for their combinations the router refused five, and the four extracted (d007, d019,
  d022, d063) failed the split again, by up to 351 mV at 50 ns. The pair regenerates while CK is high
  (DR-15), whether or not the restore is powered.
- **MP3/MP4 lv and lv_long.** With the hv pair 23 of these 24 points failed eo_idle before layout;
  d032 (lv_long MP3/MP4, gated) met it before layout and failed it after extraction, at 12.6 % (typ)
  and 15.2 % (slow). At the level of a thick-oxide pair the thin-oxide MP3/MP4 conduct: the EO gate
  shows 1.09 V on d032's EO at the lowest level at typ. The gated restore makes the outputs fall
  faster but does not change the level.
- **MP3/MP4 hv.** EO stays low at every level (11.4 mV at typ, 16 mV at slow on d053), at the cost of
  a slow EO, which sets the 2.5 ns limit above.

The sized points of each row and their per-end figures are in the records; `python3 -m yacrdl.report
ends crdl_xor2_1` prints the delays of each phase end.

## Layout

The fallback generator shares diffusion only between neighbours of equal width, and the gated restore
adds five thin-oxide devices and the net S. Of the 18 drawn points taken through layout the router
refused 10 after 120 rounds (record column `reason`), d018 (hv, hv, gated, MN8) among them; the hand
point placed at 11.04 um, the committed point at 9.60 um and every other drawn point at 12.48 um or
13.92 um. Nine points of the hv pair with hv MP3/MP4 met every rule before layout but were not taken
(`not_taken`), since K gives each of the 18 combinations its best point first. The denser generator is
the next layout issue (`layout:loop_routing`).

## Run time

`timing.txt` of the run of record on this machine (8 cores, 7 workers): 4436 s in all, 2926 s of
screening 74 points before layout and 1510 s for 20 points through layout. Two chain-state runs and the
hand checks shared the machine for part of the screening. One point through layout took 455 s to
721 s of worker time: the layout and `signoff extract` (most of it routing) and the chain-state bench
at typ and slow, both phase ends. The bench now holds five copies of the cell (the late drivers'
driver, two drivers, the cell with held inputs and the cell under test) and ten periods in its last
pass, against three copies and seven periods before; in the loop's deck the passes before the last
stop after the legal vectors (signoff's precharge deck runs every pass whole).

The records of the run before this one (commit bc49201: 60 points of the six combinations without the
restore, and the 2.5 ns run kept as `crdl_xor2_1.aim_2p5ns.csv`) and the proposal's netlist
`gated_restore.cdl` are in the history at commit 26c4386; the gated restore is now in the hand CDL.
