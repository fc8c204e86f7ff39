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
--jobs 6` on commit 562cd9c, seed 1, the denser fallback layout), made by `python3 -m yacrdl.report
options crdl_xor2_1` (its second table) on commit 0ef73a8. The best point of an option is the kept one of least energy times
delay, else the dropped one with the fewest reasons. The VDD currents are those of the cell under test,
at the end of CK high and at the end of the idle CK low, where the data inputs stay at their precharge
level and EI stays low. The columns "inputs held" are the same cell with its data inputs and EI from
sources, held at the drivers' level through CK high (DR-24), where only the cell's own MN1 equalises
its outputs.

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

We read the table as follows:

- The thick-oxide pair holds the level at 47 % to 62 % of VDD with a split under 9 mV in the chain
  state, with the restore none or gated (d070, the committed point, d018). With held inputs the
  committed point, the gated restore without MN8, splits 32.4 mV at slow and 5 ns, inside the 50 mV
  row; on the old layout the same sizes split 0.26 mV (run of commit cd5e15d).
- MN8, which empties the restore's node S while CK is high, now shows in the rows: d018 with it
  splits 0.014 mV at slow and 5 ns with held inputs. At 2.5 ns the committed point splits 83.1 mV
  with held inputs at slow, past the row, and d018 1.12 mV (report "crdl_xor2_1 sizing loop", section
  Aim). S, charged through the header while CK is low, feeds X and X_N through MP5/MP6 unequally
  until MN1 equalises them.
- The long thin-oxide pair sits higher (62 % to 97 %) and its split grows with CK-high time, to
  150 mV at slow after 50 ns in the chain state and 309 mV at typ with held inputs (d044). It keeps
  amplifying the leftover split while CK is high, so no single CK phase range can hold it (DR-15).
- The thin-oxide MP3/MP4 hold EO only above the level of a thin-oxide pair, and no drawn thin-oxide
  pair held its split. With a thick-oxide pair d047 (lv MP3/MP4) let an idle EO rise to 21.4 % at
  typ and 16.5 % at slow.

These tables predate the reads after an idle CK low. There the gated restore fails both rows: on the
21-site layout of commit bea652d the committed point of this table split 489 mV at typ and 398 mV at
slow, with X_N at 108 % of VDD, because MP5/MP6 lift one output in the CK low and MN1 does not bring
it back. d070, the restore none, held the short idle CK low but split 88.2 mV (typ) and 67.3 mV
(slow) after a 50 ns idle CK low that a 5 ns CK high follows, and 127.1 mV and 114.9 mV after two in
a row, since MN1 has little gate drive over outputs that leakage has lifted to 0.74 V to 0.89 V (layout
of commit 25a35bd). The committed point is now d070 with MP8, a PMOS equaliser on CKB, and its CK
inverter, on 23 sites; over every read of both benches, after every idle CK low, it splits at most
0.08 mV at typ and 0.21 mV at slow, with its levels at 48 % to 67 % of VDD (commit 7a59de9, report
"crdl_xor2_1 sizing loop", section Idle CK low).

The other cells' tables come with them.
