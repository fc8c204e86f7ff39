# Precharge study

A CRDL pair must stop its precharge near half of VDD, with X and X_N equal, for as long as CK stays
high, and EO must stay low while both outputs sit at that level. The pair's threshold can be raised
two ways: a long thin-oxide PMOS (`lv_long`) or the thick-oxide PMOS (`hv`). MP3/MP4 can be thin
oxide at 0.13 um (`lv`), long thin oxide (`lv_long`) or thick oxide (`hv`). Each table below gives,
for each option, the best point that the loop took through layout, in the chain state on Magic's
extraction, at both ends of the CK phases the cell claims. The locked rows are a split of at most
50 mV, a level between 30 % and 80 % of VDD, and an idle EO of at most 10 % of VDD.

## crdl_xor2_1

From the run of record of the "crdl_xor2_1 sizing loop" report (`yacrdl loop crdl_xor2_1 --commit
--jobs 7` on commit cd5e15d, seed 1), made by `python3 -m yacrdl.report options crdl_xor2_1` (its second
table) on this report's commit. The best point of an option is the kept one of least energy times
delay, else the dropped one with the fewest reasons. The VDD currents are those of the cell under test,
at the end of CK high and at the end of the idle CK low, where the data inputs stay at their precharge
level and EI stays low. The columns "inputs held" are the same cell with its data inputs and EI from
sources, held at the drivers' level through CK high (DR-24), where only the cell's own MN1 equalises
its outputs.

| option | point | corner | CK high/low (ns) | level (mV) | lowest / highest (% VDD) | split (mV) | EO idle peak (% VDD) | inputs held: split (mV), lowest / highest (% VDD), EO idle (% VDD) | VDD current, end of CK high (uA) | idle, end of CK low (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| pair lv_long | d063 | typ | 5/5 | 780 | 64.2 / 66 | 20.7 | 2.82 | 106, 61.5 / 70.4, 2.75 | 0.358 | 0.161 |
| pair lv_long | d063 | typ | 50/50 | 920 | 69.7 / 88 | 219 | 3.03 | 341, 67.4 / 95.8, 3 | 0.0525 | -0.00134 |
| pair lv_long | d063 | slow | 5/5 | 663 | 60 / 63.3 | 35.9 | 2.38 | 98, 58.1 / 67.2, 2.33 | 0.425 | 0.385 |
| pair lv_long | d063 | slow | 50/50 | 849 | 67.7 / 92.1 | 263 | 2.92 | 312, 66.2 / 95.1, 2.8 | 0.0639 | 0.00305 |
| pair hv | d053 | typ | 5/5 | 570 | 46.1 / 48.1 | 0.0267 | 0.566 | 0.0563, 49.2 / 50.6, 0.405 | 0.46 | 0.471 |
| pair hv | d053 | typ | 50/50 | 658 | 54.5 / 55.1 | 0.006 | 0.304 | 0.015, 55.2 / 55.9, 0.234 | 0.0909 | 0.00617 |
| pair hv | d053 | slow | 5/5 | 518 | 46.5 / 48.5 | 0.0903 | 0.605 | 0.26, 49.7 / 51, 0.453 | 0.319 | 0.552 |
| pair hv | d053 | slow | 50/50 | 616 | 56.5 / 57.3 | 0.0293 | 0.28 | 0.0736, 57.5 / 58.2, 0.216 | 0.0741 | 0.0063 |
| eo_p lv | d019 | typ | 5/5 | 810 | 65.2 / 70.4 | 63.2 | 2.44 | 156, 63.1 / 76.2, 2.04 | 0.953 | 0.924 |
| eo_p lv | d019 | typ | 50/50 | 961 | 71.2 / 95.4 | 291 | 0.358 | 346, 70.5 / 99.3, 0.341 | 0.148 | 0.589 |
| eo_p lv | d019 | slow | 5/5 | 705 | 62.2 / 69.4 | 77.6 | 3.44 | 138, 61 / 73.7, 2.95 | 0.881 | 0.946 |
| eo_p lv | d019 | slow | 50/50 | 877 | 70.9 / 95.2 | 262 | 0.32 | 303, 70.3 / 98.4, 0.302 | 0.111 | 0.305 |
| eo_p lv_long | d032 | typ | 5/5 | 580 | 47.4 / 49.2 | 0.0658 | 12.6 | 0.0498, 48.8 / 50.6, 9.73 | 6.35 | 1.53 |
| eo_p lv_long | d032 | typ | 50/50 | 695 | 57.8 / 58 | 0.0528 | 3.14 | 0.0254, 57.9 / 58.1, 2.96 | 2.08 | 0.235 |
| eo_p lv_long | d032 | slow | 5/5 | 513 | 46.2 / 48.7 | 0.179 | 15.2 | 0.252, 48 / 50.2, 11.8 | 3.72 | 1.66 |
| eo_p lv_long | d032 | slow | 50/50 | 642 | 59.2 / 59.6 | 0.244 | 2.71 | 0.106, 59.4 / 59.8, 2.51 | 0.948 | 0.219 |
| eo_p hv | d053 | typ | 5/5 | 570 | 46.1 / 48.1 | 0.0267 | 0.566 | 0.0563, 49.2 / 50.6, 0.405 | 0.46 | 0.471 |
| eo_p hv | d053 | typ | 50/50 | 658 | 54.5 / 55.1 | 0.006 | 0.304 | 0.015, 55.2 / 55.9, 0.234 | 0.0909 | 0.00617 |
| eo_p hv | d053 | slow | 5/5 | 518 | 46.5 / 48.5 | 0.0903 | 0.605 | 0.26, 49.7 / 51, 0.453 | 0.319 | 0.552 |
| eo_p hv | d053 | slow | 50/50 | 616 | 56.5 / 57.3 | 0.0293 | 0.28 | 0.0736, 57.5 / 58.2, 0.216 | 0.0741 | 0.0063 |
| restore none | committed | typ | 5/5 | 587 | 48.5 / 49.2 | 0.0189 | 2.24 | 0.0052, 50 / 50.7, 1.25 | 0.367 | 0.429 |
| restore none | committed | typ | 50/50 | 695 | 57.9 / 58 | 0.0171 | 0.204 | 0.0043, 58 / 58.1, 0.167 | 0.0398 | 0.0669 |
| restore none | committed | slow | 5/5 | 522 | 47.8 / 48.7 | 0.0437 | 3.65 | 0.0185, 49.7 / 50.5, 2.02 | 0.331 | 0.363 |
| restore none | committed | slow | 50/50 | 650 | 60 / 60.2 | 0.104 | 0.236 | 0.0263, 60.2 / 60.4, 0.196 | 0.0458 | 0.0454 |
| restore gated | d053 | typ | 5/5 | 570 | 46.1 / 48.1 | 0.0267 | 0.566 | 0.0563, 49.2 / 50.6, 0.405 | 0.46 | 0.471 |
| restore gated | d053 | typ | 50/50 | 658 | 54.5 / 55.1 | 0.006 | 0.304 | 0.015, 55.2 / 55.9, 0.234 | 0.0909 | 0.00617 |
| restore gated | d053 | slow | 5/5 | 518 | 46.5 / 48.5 | 0.0903 | 0.605 | 0.26, 49.7 / 51, 0.453 | 0.319 | 0.552 |
| restore gated | d053 | slow | 50/50 | 616 | 56.5 / 57.3 | 0.0293 | 0.28 | 0.0736, 57.5 / 58.2, 0.216 | 0.0741 | 0.0063 |
| s_clear none | d053 | typ | 5/5 | 570 | 46.1 / 48.1 | 0.0267 | 0.566 | 0.0563, 49.2 / 50.6, 0.405 | 0.46 | 0.471 |
| s_clear none | d053 | typ | 50/50 | 658 | 54.5 / 55.1 | 0.006 | 0.304 | 0.015, 55.2 / 55.9, 0.234 | 0.0909 | 0.00617 |
| s_clear none | d053 | slow | 5/5 | 518 | 46.5 / 48.5 | 0.0903 | 0.605 | 0.26, 49.7 / 51, 0.453 | 0.319 | 0.552 |
| s_clear none | d053 | slow | 50/50 | 616 | 56.5 / 57.3 | 0.0293 | 0.28 | 0.0736, 57.5 / 58.2, 0.216 | 0.0741 | 0.0063 |
| s_clear nmos | hand | typ | 5/5 | 568 | 46.8 / 47.8 | 0.0433 | 0.57 | 0.0507, 47.7 / 49, 0.456 | 0.512 | 0.366 |
| s_clear nmos | hand | typ | 50/50 | 692 | 57.6 / 57.7 | 0.0255 | 0.192 | 0.0339, 57.5 / 57.7, 0.171 | 0.0431 | 0.0213 |
| s_clear nmos | hand | slow | 5/5 | 500 | 45.4 / 47 | 0.0797 | 0.636 | 0.103, 46.7 / 48.4, 0.517 | 0.462 | 0.276 |
| s_clear nmos | hand | slow | 50/50 | 644 | 59.5 / 59.8 | 0.149 | 0.159 | 0.202, 59.4 / 59.7, 0.142 | 0.0507 | 0.0293 |

We read the table as follows:

- The thick-oxide pair holds the level at 46 % to 60 % of VDD with a split under 0.15 mV in the chain
  state and under 0.27 mV with held inputs, with the restore none or gated (committed point, d053,
  hand point). d053's levels sit 4 mV to 37 mV below the committed point's, and since the
  restore is off while CK is high, its split does not grow with CK-high time.
- MN8, which empties the restore's node S while CK is high, made no difference a row can see at
  these phases: the hand point with it split 0.10 mV at slow and 5 ns with held inputs, d053 without
  it 0.26 mV. At 2.5 ns d053 splits 18.4 mV with held inputs at slow (report "crdl_xor2_1 sizing
  loop", section Aim), still inside the 50 mV row.
- The long thin-oxide pair sits higher (60 % to 96 %) and its split grows with CK-high time, to
  263 mV at slow after 50 ns in the chain state and 341 mV at typ with held inputs. It keeps
  amplifying the leftover split while CK is high, so no single CK phase range can hold it (DR-15).
- The thin-oxide MP3/MP4 hold EO only above the level of a thin-oxide pair, and no drawn thin-oxide
  pair held its split. With a thick-oxide pair d032 (lv_long MP3/MP4) let an idle EO rise to 12.6 %
  at typ and 15.2 % at slow; every other such point failed eo_idle before layout.

The other cells' tables come with them.
