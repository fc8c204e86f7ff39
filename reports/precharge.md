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
--jobs 4` on commit bc49201, seed 1), made by `python3 -m yacrdl.report options crdl_xor2_1` on commit
d2026c5. The
best point of an option is the kept one of least energy times delay, else the dropped one with the
fewest reasons. The VDD currents are those of the cell under test, at the end of CK high and at the end
of the idle CK low, where the data inputs stay at their precharge level and EI stays low.

| option | point | corner | CK high/low (ns) | level (mV) | lowest / highest (% VDD) | split (mV) | EO idle peak (% VDD) | VDD current, end of CK high (uA) | idle, end of CK low (uA) |
|---|---|---|---|---|---|---|---|---|---|
| pair lv_long | d008 | typ | 5/5 | 800 | 66.5 / 67 | 5.44 | 2.42 | 1.22 | 0.884 |
| pair lv_long | d008 | typ | 50/50 | 915 | 74.5 / 78.3 | 45.9 | 0.252 | 0.0714 | 0.149 |
| pair lv_long | d008 | slow | 5/5 | 688 | 63.3 / 64.6 | 14.9 | 4.96 | 1.53 | 1 |
| pair lv_long | d008 | slow | 50/50 | 835 | 73.7 / 81.8 | 87.3 | 0.315 | 0.109 | 0.205 |
| pair hv | hand | typ | 5/5 | 587 | 48.7 / 49.2 | 0.0189 | 2.06 | 0.367 | 0.417 |
| pair hv | hand | typ | 50/50 | 695 | 57.9 / 58 | 0.0171 | 0.201 | 0.0398 | 0.0664 |
| pair hv | hand | slow | 5/5 | 522 | 48.2 / 48.7 | 0.0437 | 3.32 | 0.331 | 0.352 |
| pair hv | hand | slow | 50/50 | 650 | 60.1 / 60.2 | 0.105 | 0.231 | 0.0458 | 0.045 |
| eo_p lv | d031 | typ | 5/5 | 818 | 64.8 / 72.2 | 89 | 0.858 | 0.88 | 1.18 |
| eo_p lv | d031 | typ | 50/50 | 990 | 70.1 / 99.6 | 354 | 0.151 | 0.132 | 0.483 |
| eo_p lv | d031 | slow | 5/5 | 710 | 61.8 / 70.6 | 95.8 | 1.3 | 0.826 | 0.913 |
| eo_p lv | d031 | slow | 50/50 | 905 | 69.8 / 99.2 | 318 | 0.146 | 0.106 | 0.228 |
| eo_p lv_long | d008 | typ | 5/5 | 800 | 66.5 / 67 | 5.44 | 2.42 | 1.22 | 0.884 |
| eo_p lv_long | d008 | typ | 50/50 | 915 | 74.5 / 78.3 | 45.9 | 0.252 | 0.0714 | 0.149 |
| eo_p lv_long | d008 | slow | 5/5 | 688 | 63.3 / 64.6 | 14.9 | 4.96 | 1.53 | 1 |
| eo_p lv_long | d008 | slow | 50/50 | 835 | 73.7 / 81.8 | 87.3 | 0.315 | 0.109 | 0.205 |
| eo_p hv | hand | typ | 5/5 | 587 | 48.7 / 49.2 | 0.0189 | 2.06 | 0.367 | 0.417 |
| eo_p hv | hand | typ | 50/50 | 695 | 57.9 / 58 | 0.0171 | 0.201 | 0.0398 | 0.0664 |
| eo_p hv | hand | slow | 5/5 | 522 | 48.2 / 48.7 | 0.0437 | 3.32 | 0.331 | 0.352 |
| eo_p hv | hand | slow | 50/50 | 650 | 60.1 / 60.2 | 0.105 | 0.231 | 0.0458 | 0.045 |

We read the table as follows:

- The thick-oxide pair holds the level at 49 % to 60 % of VDD with a split under 0.11 mV, and the level
  rises with CK-high time only by settling (587 mV at 5 ns, 695 mV at 50 ns, typ).
- The long thin-oxide pair sits higher (67 % to 82 %) and its split grows with CK-high time, to 46 mV
  at typ and 87 mV at slow after 50 ns. It keeps amplifying the leftover split while CK is high, so no
  single CK phase range can hold it (DR-15). At the end of CK high it also draws 1.8 to 4.6 times the hv
  pair's VDD current, depending on corner and phase end.
- The thin-oxide MP3/MP4 hold EO only above the level of a thin-oxide pair, and no drawn thin-oxide
  pair held its split. With a thick-oxide pair, every lv and lv_long MP3/MP4 point let an idle EO
  rise past 10 % before layout (record column `screen_reason`), and d052 did so again on its
  extraction (report "crdl_xor2_1 sizing loop").

The other cells' tables come with them.
