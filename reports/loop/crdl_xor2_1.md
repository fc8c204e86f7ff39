# crdl_xor2_1 sizing loop

The loop sized crdl_xor2_1 over the space of `cells/crdl_xor2/space.toml`: eight sizing groups, the
pair MP1/MP2 as a long sg13_lv_pmos (`lv_long`) or as sg13_hv_pmos (`hv`), and MP3/MP4 as
sg13_lv_pmos at 0.13 um (`lv`), a long sg13_lv_pmos (`lv_long`) or sg13_hv_pmos (`hv`). It chose the
hand point. Of the 60 drawn points and the hand point, only thick-oxide pairs with thick-oxide MP3/MP4
held every rule at both corners, and among those the hand point is the fastest, the cheapest and the
smallest, so it is the whole front.

The run of record is `yacrdl loop crdl_xor2_1 --commit --jobs 4` on commit bc49201 (seed 1, N 60,
K 12, CK phases 5 ns to 50 ns). Its records are `crdl_xor2_1.csv` and `crdl_xor2_1.pareto.csv` beside
this report, and it wrote `cells/crdl_xor2/chosen.toml`. It repeats the earlier run of record on commit
25a6348 (`--jobs 7`) in every column that run had, and adds the screening reasons, each phase end's
delays, the rising output at the end of CK low and the vectors where EI or EO never crossed.

## Chosen point beside the kit

Made by `python3 -m yacrdl.report loop crdl_xor2_1` from the committed records. The kit cells' figures
come from their Liberty at 5 fF and 100 ps input slew (the bench's output load and input ramp), with
energy counted as the bench counts it: the internal energy, half of C V^2 for the load and half of
C V^2 for the switching input, averaged over the four single-input arcs.

| figure | hand point | chosen point (hand) | sg13g2_xor2_1 | sg13g2_xnor2_1 |
|---|---|---|---|---|
| stage delay, typ (ps) | 1619 | 1619 | 134 | 125 |
| CK to EO, typ (ps) | 1835 | 1835 | none | none |
| EI to EO, typ (ps) | 61.5 to 293 | 61.5 to 293 | none | none |
| energy per evaluation, typ (fJ) | 29.1 | 29.1 | 13.4 | 13.1 |
| stage delay, slow (ps) | 2751 | 2751 | 192 | 177 |
| CK to EO, slow (ps) | 3255 | 3255 | none | none |
| EI to EO, slow (ps) | 104 to 546 | 104 to 546 | none | none |
| energy per evaluation, slow (fJ) | 23.3 | 23.3 | 10.7 | 10.5 |
| area (um2) | 36.29 | 36.29 | 14.52 | 14.52 |
| CK phases held, both corners | 5 ns to 50 ns | 5 ns to 50 ns | static | static |

The stage delay is the worst over the four vectors and both phase ends. Energy per evaluation is taken
at the shortest phases. The CK phases held are those the point ran at in the record. CRDL needs both
polarities from one cell, so the fair kit figure for area and energy is the sum of the two kit cells
(29.0 um2, 26.6 fJ at typ).

## Aim

The aim is a chosen point within twice sg13g2_xor2_1's delay at typ (267 ps) that holds every row
from 2.5 ns phases up at slow. The chosen point misses both.

- Its stage delay at typ is 1619 ps, 12 times the kit's and 1352 ps over the aim. CK to the falling
  output is at most 585 ps (5 ns phases) and 609 ps (50 ns), and CK to the rising output at most
  1619 ps and 1520 ps (record columns `fall_ps_typ_1`, `fall_ps_typ_2`, `rise_ps_typ_1` and
  `rise_ps_typ_2`, printed by `python3 -m yacrdl.report ends crdl_xor2_1`). The rising output is
  restored only by the thick-oxide pair (W 0.5 um, L 0.45 um), so its current sets the delay. The
  falling output alone is over the aim, because in the chain state it follows the driver's falling
  rail, so it holds the driver's own evaluation.
- At 2.5 ns phases no point held at slow. The run `yacrdl loop crdl_xor2_1 --jobs 4 --high-ns 2.5 50
  --low-ns 2.5 50 --out build/loop_2p5` on commit bc49201 is kept as `crdl_xor2_1.aim_2p5ns.csv`, and
  `python3 -m yacrdl.report ends crdl_xor2_1 reports/loop/crdl_xor2_1.aim_2p5ns.csv` prints its
  delays. There the hand point's rising output ended a 2.5 ns CK low at slow as low as 764 mV (80 % of
  VDD is 864 mV), and its idle EO peaked at 11.1 % of VDD (row: 10 %). The five drawn thick-oxide
  points through layout ended it at 546 mV to 743 mV, with idle EO peaks of 10.4 % to 30.6 %. At the
  50 ns end their rising outputs, the hand point's among them, crossed 80 % 2519 ps to 3900 ps after
  CK at slow, so a 2.5 ns CK low is shorter than the stage itself.

Both shortfalls are rows of signoff/pending (`design:stage_delay`, `design:ck_phase_range`).

## What limits each option

Made by `python3 -m yacrdl.report options crdl_xor2_1` on commit d2026c5 with the records above. It
takes the best point of each option from the records (a kept one by energy times delay, else the
dropped one with the fewest reasons) and runs the EO gate's static bench (`yacrdl.eo_gate`) on its
sizes, pre-layout, at the lowest precharge level of that point at the corner. The energy is split into
CK high (VDD while CK is high and the CK driver) and CK low (VDD while CK is low and the EI driver), at
5 ns phases.

| option | point | status | stage typ / slow (ps) | energy typ (fJ) | CK high (fJ) | CK low (fJ) | data inputs (fJ) | EO gate at the lowest level, typ: mV, uA | slow: mV, uA | first reason |
|---|---|---|---|---|---|---|---|---|---|---|
| pair lv_long | d008 | dropped | 944 / none | 72.8 | 44.2 | 29 | -0.366 | 798: 4.06, 0.912 | 683: 12, 1.21 | slow, CK 5/5 ns: 00: EO crosses 80 % 6 ps before the falling output crosses 20 % |
| pair hv | hand | chosen | 1619 / 2751 | 29.1 | 8.72 | 20.5 | -0.138 | 585: 5.35, 0.187 | 520: 11.2, 0.156 |  |
| eo_p lv | d031 | dropped | none / none | 57.9 | 31.2 | 27 | -0.316 | 777: 4.63, 0.953 | 667: 8.39, 0.776 | typ, CK 5/5 ns: precharge_split 88.99 over 50 |
| eo_p lv_long | d008 | dropped | 944 / none | 72.8 | 44.2 | 29 | -0.366 | 798: 4.06, 0.912 | 683: 12, 1.21 | slow, CK 5/5 ns: 00: EO crosses 80 % 6 ps before the falling output crosses 20 % |
| eo_p hv | hand | chosen | 1619 / 2751 | 29.1 | 8.72 | 20.5 | -0.138 | 585: 5.35, 0.187 | 520: 11.2, 0.156 |  |

- **Pair hv.** The thick-oxide pair stops the precharge near half of VDD (48 % to 60 %) with a split
  under 0.11 mV at every end, and costs 8.7 fJ in CK high. Its restore current limits the rising
  output (above). Five drawn hv points were kept, all slower and larger than the hand point.
- **Pair lv_long.** d008 (W 0.4 um, L 0.43 um) evaluates in 944 ps at typ, but its pair regenerates
  while CK is high, as DR-15 found: the split grows from 5.4 mV at 5 ns to 45.9 mV at 50 ns (typ) and
  87 mV at slow, where one output ends CK high at 81.8 % of VDD. The pair and MN1 fight through CK high,
  so CK high costs 44 fJ, five times the hv pair's. Of the other 29 lv_long points, 27 failed the split
  row before layout (column `screen_reason`) and d020 never settled. Two of the 27 went through layout
  as the best of their combinations: d031 failed the split again on extraction and the router refused
  d051. d038 met every row before layout and the router refused it.
- **MP3/MP4 lv.** At the level of a thick-oxide pair the thin-oxide MP3/MP4 conduct and an idle EO rises
  to the rail. All ten lv points with a thick-oxide pair failed eo_idle before layout, and d052, taken
  through layout for its combination, reached 100 % of VDD at typ and its EO crossed 80 % as much as
  49 ps before the falling output (`eo_minus_fall_ps_typ`). At the lowest level of d031 (lv_long pair, 777 mV at typ) the EO gate
  holds EO at 4.6 mV, but that pair's split fails.
- **MP3/MP4 lv_long.** All ten points with a thick-oxide pair failed eo_idle before layout, as the lv
  ones did. d047, the best of them, was taken through layout for its combination and refused by the
  router. On d008 EO is fast enough (651 ps at typ) to cross 80 % 6 ps before the falling output at
  slow, so DR-17 drops it.
- **MP3/MP4 hv.** EO stays low at every level the pair gives (5.4 mV and 0.19 uA at typ), at the cost
  of a slow EO: CK to EO is 1835 ps at typ. EO is not part of the stage delay, so it does not limit it.

## Proposal

No option of the space meets the aim, because the rising output is restored by the thick-oxide pair
alone. We propose a second, thin-oxide pair for the restore that is enabled only while CK is low: MP5
and MP6 (sg13_lv_pmos, W 0.5 um, L 0.13 um) cross-coupled on X and X_N, fed from VDD through MP7
(sg13_lv_pmos, W 1 um, gate CK). While CK is high MP7 is off, so the thin-oxide pair cannot regenerate
during precharge (DR-15) and the thick-oxide pair still sets the level. The netlist is
`gated_restore.cdl` beside this report, pre-layout only. The figures below are from a fresh clone of
commit d2026c5:

    python3 -m yacrdl.cli chain crdl_xor2_1 reports/loop/gated_restore.cdl typ    # and slow

| figure, 5 ns and 50 ns phases | typ | slow |
|---|---|---|
| stage delay (ps) | 355 | 510 |
| CK to the falling output (ps) | 281 to 287 | 391 to 397 |
| CK to EO (ps) | 1083 to 1196 | 1841 to 2046 |
| EO less the falling output (ps) | 802 to 910 | 1450 to 1651 |
| energy per evaluation at 5 ns (fJ) | 24.1 | 19.1 |
| split, highest (mV) | 0.0002 | 0.53 |
| level, lowest to highest (% VDD) | 51.5 to 59.4 | 52.2 to 62.3 |
| EO idle peak, highest (% VDD) | 0.27 | 0.27 |

Against the hand point's 1172 ps at typ before layout (record column `screen_stage_ps`), the stage delay falls to
355 ps, 2.7 times sg13g2_xor2_1's, and every precharge row holds with a wide margin. Run with 2.5 ns and
50 ns phases on the same clone (`python3 -m yacrdl.cli chain crdl_xor2_1
reports/loop/gated_restore.cdl slow build/chain/gated_2p5/slow --phases 2.5 2.5 50 50`, and typ), it
held every rule at both corners with a stage delay of 355 ps (typ) and 521 ps (slow) and a split of
at most 10.1 mV (slow, 2.5 ns), which meets the 2.5 ns aim before layout. The remaining 88 ps over
267 ps is mostly the falling output (287 ps), which follows the driver's own evaluation. The change
adds three PMOS and a net to the topology, so it needs the design review before it enters the hand
CDL and the space.

## Layout

The fallback generator shares diffusion only between neighbours of equal width, so every drawn point
breaks the rows into more pieces than the hand point does. Of the 60 drawn points 55 placed at 12.48 um
(47.17 um2) and 5 at 12.00 um, against 9.60 um for the hand point (record column `width_um`). Four of
the twelve drawn points taken through layout were refused by the router after 120 rounds: d018 (hv,
hv), d038 (lv_long, lv_long), d047 (hv, lv_long) and d051 (lv_long, hv). With 40 rounds, in the run
`yacrdl loop crdl_xor2_1 --commit --jobs 7` on commit 9e9fe58 (whose records the later runs of record
replaced), it refused two more, d008 and d031, so the lv_long pair was first judged on extraction with
120. A denser generator is the next layout issue; until then area ranks the hand point first on every
front.

## Run time

`timing.txt` of the run of record on this machine (8 cores, 4 workers): 2701 s in all, 1628 s of
screening 61 points before layout and 1073 s for 13 points through layout. The 2.5 ns run shared the
machine's other four cores for most of that time, and a CI run and four chain-state runs for part of
it. One point through layout took 289 s to 446 s of worker time: the layout and `signoff extract`
(most of it routing) and the chain-state bench at typ and slow, both phase ends. The run of record on
commit 25a6348 took 1464 s with 7 workers and nothing else running.
