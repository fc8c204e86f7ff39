# Chain-state and precharge benches

A CRDL cell in a chain never sees rail inputs while CK is high. Its data inputs sit at the driving
stage's precharge level, they leave it only after CK falls, and EI is the driving stage's EO. The
chain-state bench (`yacrdl/bench.py`) puts the cell under test in exactly that state. Two drivers,
copies of the cell from the same netlist, make the A and B pairs, and driver A's EO is the cell's EI.
The loop judges its candidates with this bench, and signoff's precharge bench runs the same deck
with its delay and energy measures left out. Every run in this report was made at commit 4f8692a,
except the signoff table of commit eac459c, on the hand sizes with the restore none.

Since commit cd5e15d the bench also holds a third copy of the cell that feeds A's driver in two skewed
vectors (A a stage late) and B's driver in a hazard vector (B a stage late), and a fourth copy whose
data inputs and EI come from sources held at the drivers' level, for which the precharge rows hold
too (DR-20, DR-24; README, section Benches). The passes before the last stop after the legal vectors.
The longest CK phases are judged by a hold run at the end of the last pass (DR-29, section Cost below).
The figures of the committed point are in report "crdl_xor2_1 sizing loop", section Idle CK low. Both
benches also read X and X_N at the end of the CK high after each idle CK low. Where the cell claims a
long end, the short run ends with two idle periods of a short CK high and a long CK low, so that a
short CK high follows one long idle CK low and then two in a row (DR-32).

## The bench

Each driver's own inputs are ideal sources. They sit at a level vp while CK is high, leave it 50 ps
after CK starts to fall and reach the rails 100 ps later. The driver's EI rises 150 ps after CK starts
to fall. The drivers are set so that each one's X equals the bit it carries. vp starts at VDD/2, and
after each pass it is set to the mean precharge level of the cell under test over the four vectors.
The shortest phases run three passes (`benches/chain_state.toml`). The last pass must land within 5 mV
of the level it was given, or the run is an error. In every run below it landed within 0.1 mV.

The hold run follows the last pass's periods in the same transient. One long CK high sets the level,
then each legal and skewed vector is evaluated after a long CK high of its own, in the short CK low,
and a last long CK high is followed by a long CK low in which nothing evaluates. In the hold run vp is
not set by passes. A node tracks the cell under test's mean output level while CK is high and holds
it while CK is low, and a second node copies it while CK is low, so every source sits through each
long CK high at the level the cell reached at the end of the one before.

A transient has two warm-up periods, the vectors A B = 00, 01, 10, 11 in that order, and an idle
period in which neither driver evaluates. X and X_N of every copy carry 5 fF and EO carries 2 fF. CK
has 30 ps edges, and the time step is at most 20 ps. The bench runs at both ends of the CK phases that
the cell claims in `cells/crdl_xor2/ck_phases.toml`, the longest in the hold run. That claim is 5 ns and 50 ns for CK high and CK
low alike since the sizing loop chose its point (report "crdl_xor2_1 sizing loop"). The runs of commit
4f8692a were made when the claim was 10 ns and 50 ns.

| figure | definition |
|---|---|
| CK to fall, CK to rise | CK falling through 50 % to the falling output through 20 % or the rising output through 80 % of VDD |
| stage delay | the later of the two |
| CK to EO | CK falling through 50 % to EO through 80 % |
| EO less fall, EO less rise | CK to EO less each output's delay (the loop drops a point whose EO leads the falling output, DR-17) |
| EI to EO | CK to EO less CK to EI (EI through 80 %), signed, where negative means that EO came first (DR-19) |
| energy | over one period from CK rising: the energy from VDD, plus the net energy into each data input, plus VDD times the charge into CK while it rises and is high, plus VDD times the charge into EI from CK falling to the period's end (DR-16) |
| VDD only, all-net | the VDD term alone, and VDD plus the net energy of every pin |
| static current | mean VDD current over the last 0.5 ns of CK high and of CK low (a single sample moved by about a third with the solver's time points while every node voltage agreed within 0.1 mV) |
| level, split | X and X_N at the end of CK high, in the vector periods and the idle one |
| EO idle | the highest EO during the idle CK-low phase |

A vector is void, with its reason, when an output is below 20 % of VDD at the CK edge or the output
that is to rise is above 80 % there (DR-2, DR-15). A CK-to-output crossing before CK falls is an
error. A delay whose crossing never comes, or comes after CK low has ended, is left as none with a
note. Charges and energies are integrated by 1 F capacitors inside the circuit, so the solver's own
step rule balances them. `.meas integ` of the sampled pin current loses part of each step where the
current jumps, so it reads a switched capacitor's CK term low. That comparison was made while the bench
was written and its run was not recorded, so we give no figure for it. The hand checks below hold the
integrators to within 0.01 %.

## crdl_xor2_1 as it stands

Hand sizes, commit 4f8692a, in a fresh clone. The extraction is `signoff extract
signoff/yacrdl.toml` of build/gds/crdl_xor2_1.gds (sha256 `bd078417691f` for the netlist, as in
"First-cell probes"). No vector is void and no run has an error. Each table row takes the range over
the four vectors.

    python3 -m yacrdl.cli chain crdl_xor2_1 build/extracted/crdl_xor2_1.spice typ    # and slow
    python3 -m yacrdl.cli chain crdl_xor2_1 cells/crdl_xor2/crdl_xor2.cdl typ        # and slow

Extracted:

| corner | CK phases (ns) | level (% VDD) | split (mV) | EO idle (% VDD) | CK to fall (ps) | CK to rise (ps) | worst stage (ps) | CK to EO (ps) | EI to EO (ps) | energy, mean (fJ) | VDD only (fJ) | all-net (fJ) | CK term (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 10 | 51.5 to 51.8 | 0.0174 | 1.06 | 555 to 593 | 1510 to 1591 | 1591 | 1691 to 1781 | 71 to 263 | 30.2 | 24.8 | 25.3 | 4.16 |
| typ | 50 | 57.9 to 58.0 | 0.0171 | 0.201 | 574 to 609 | 1447 to 1520 | 1520 | 1730 to 1835 | 84 to 293 | 33.0 | 27.8 | 28.0 | 4.01 |
| slow | 10 | 51.4 to 51.8 | 0.0515 | 1.64 | 942 to 1012 | 2546 to 2693 | 2693 | 2972 to 3148 | 118 to 493 | 24.2 | 20.0 | 20.3 | 3.31 |
| slow | 50 | 60.1 to 60.2 | 0.105 | 0.231 | 968 to 1037 | 2384 to 2519 | 2519 | 3043 to 3255 | 132 to 546 | 26.9 | 22.8 | 23.0 | 3.14 |

Pre-layout (the hand CDL):

| corner | CK phases (ns) | level (% VDD) | split (mV) | EO idle (% VDD) | CK to fall (ps) | CK to rise (ps) | worst stage (ps) | CK to EO (ps) | EI to EO (ps) | energy, mean (fJ) | VDD only (fJ) | all-net (fJ) | CK term (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 10 | 52.6 to 53.4 | 0.0001 | 0.299 | 428 to 449 | 1054 to 1146 | 1146 | 1219 to 1304 | -18 to 135 | 21.2 | 17.4 | 17.8 | 2.53 |
| typ | 50 | 58.8 to 59.1 | 0.0000 | 0.0551 | 434 to 448 | 992 to 1075 | 1075 | 1237 to 1333 | -25 to 149 | 23.4 | 19.7 | 20.0 | 2.47 |
| slow | 10 | 52.9 to 54.0 | 0.0004 | 0.459 | 684 to 724 | 1720 to 1861 | 1861 | 2111 to 2275 | -44 to 261 | 16.9 | 14.0 | 14.3 | 1.95 |
| slow | 50 | 61.5 to 61.8 | 0.0003 | 0.0706 | 677 to 702 | 1551 to 1672 | 1672 | 2126 to 2314 | -75 to 275 | 19.0 | 16.2 | 16.4 | 1.89 |

- The four locked rows hold with wide margins at both phase ends. The level rises from 51 % to 58 to
  60 % of VDD as CK high grows from 10 ns to 50 ns, well inside 30 % to 80 %.
- EI to EO is negative pre-layout for A B = 1 1 (-18 to -75 ps). Under the old probe rule that was an
  error, and the bench now keeps it as a signed figure (DR-19).
- EI arrives late. Driver A's EO crosses 80 % 0.93 to 1.07 ns (typ) and 1.64 to 1.93 ns (slow) after
  the cell's falling output crosses 20 % on the extraction, so MN4 enables the sense pair only after
  the evaluation it is meant to speed up (`design:late_acceleration`).
- The stage delay is the rising output's, 1.51 to 1.59 ns at typ on the extraction against 134 ps for
  sg13g2_xor2_1 at 0.1 ns slew and 5 fF (the kit's typ Liberty, read by `python3 -m yacrdl.report loop
  crdl_xor2_1`). The rise is limited by the hv pair. One sg13_hv_pmos of W 0.5 um
  and L 0.45 um charges the rising output, 13.7 fF with its load on the extraction ("First-cell
  probes", section 8).
- Energy per evaluation on the extraction is 30.2 fJ at typ with 10 ns phases. VDD is 82 % of it, the
  CK driver 14 % and the EI driver 5 %, while the data inputs return 0.003 to 0.32 fJ. The all-net count
  is 16 % below the sum, which is the charge that DR-16 says a net count misses.
- The static current on the extraction is 0.20 uA at the end of a 10 ns CK high and 0.04 uA after
  50 ns, and below 0.01 uA at the end of an evaluating CK low. In the idle period, with both outputs
  still near the precharge level, it stays at 0.05 to 0.24 uA. The longer phase costs more energy
  per evaluation (33.0 against 30.2 fJ at typ), because the cell draws that current for longer.
- EO is pulled up by the hv MP3/MP4 (W 0.3 um), which are weak. On the extraction it crosses 80 % at
  least 1.13 ns after the falling output crosses 20 %, and at least 159 ps after the rising output
  (84 ps pre-layout), so it meets the loop's rule of DR-17 with room to spare.

## Signoff's precharge bench

`signoff run signoff/yacrdl.toml` runs `benches/precharge.sp` at each corner on its own extraction,
and `python3 -m yacrdl.precharge` picks the worst over every cell and phase end. The deck is written
by `python3 -m yacrdl.cli decks` from the cells of signoff/yacrdl.toml that precharge on CK, and the
rebuilt check holds it equal to the built one. The table below is from the CI run of commit eac459c,
with the cell's present claim of 5 ns and 50 ns. The figures are the `post.log` of each corner under
`build/signoff/yacrdl/spec/precharge/`.

| row | limit | typ_1p20V_25C | slow_1p08V_125C | where the worst is |
|---|---|---|---|---|
| precharge_split (mV) | at most 50 | 0.0189 | 0.1046 | 5 ns (typ), 50 ns (slow) |
| precharge_level_low (% VDD) | at least 30 | 48.72 | 48.16 | 5 ns |
| precharge_level_high (% VDD) | at most 80 | 57.95 | 60.20 | 50 ns |
| eo_idle (% VDD) | at most 10 | 2.062 | 3.319 | 5 ns |

The CI run of commit 4f8692a, with the earlier claim of 10 ns and 50 ns, gave the same slow split
(0.1046 mV at 50 ns) and the same highest levels. Its typ split was 0.0174 mV, and at 10 ns its lowest
level was 51.49 % (typ) and 51.41 % (slow) and its idle EO 1.062 % (typ) and 1.638 % (slow). The
shorter CK high leaves the outputs further from the pair's level and EO a little higher.

All four rows pass at both claims. The split is printed in mV and is far below the row's limit, so the bench lists
it under `as_printed`, which tells signoff that the unit is right.

## Hand checks

`tests/test_hand.py`, one point each at typ with 10 ns phases, vector A B = 00. Each runs in CI.

| check | bench | hand or second simulation | agreement |
|---|---|---|---|
| energy of a switched-capacitor cell (`tests/cases/bench/cap_cell.sp`): VDD term against 20 fF switched from VDD, C V^2 | 28.800 fJ | 28.80 fJ | within 0.01 % (limit 2 %) |
| same cell, CK term against 6 fF on CK | 8.640 fJ | 8.64 fJ | within 0.01 % (limit 2 %) |
| same cell, EI term against 2 fF on EI | 2.880 fJ | 2.88 fJ | within 0.01 % (limit 2 %) |
| same cell, data inputs' net term, four 1.5 fF capacitors | 0.061 fJ | 0 | 0.7 % of their C V^2 (limit 2 %) |
| CK term of the hand CDL against VDD^2 times the gate capacitance of MN1 and MN5 (Cox W L and both overlaps, from `toxo` 2.2404 nm and `lov` 29.4 nm of sg13g2_lv_nmos_psp) | 2.53 fJ | 4.19 fJ | 0.60 (band 0.45 to 0.85) |
| precharge level of the hand CDL against a diode-connected sg13_hv_pmos (W 0.5 um, L 0.45 um) charging 5 fF plus the cell's own 3.3 fF from 0.6 V for 10 ns (`benches/hand/diode_precharge.sp`) | 636.2 mV | 651.7 mV | 15.5 mV (limit 20 mV) |
| stage delay of the hand CDL, 20 ps step against 2 ps, one pass each | 1146.6 ps | 1147.2 ps | 0.06 % (limit 2 %) |

The CK term reads 0.6 of the gate-capacitance figure because neither channel takes the full Cox W L
VDD. MN1's source and drain sit at the precharge level, so it barely inverts, and MN5 inverts only by
VDD less its threshold. The diode check is 4.5 mV inside its limit. In the bench X equalises to about
0.58 V, not 0.6 V, and vectors 3 and 4 settle about 10 mV lower than 1 and 2.

## Cost

Before commit 0a50e37 each phase end ran three whole passes, and the 50 ns end took 87 % of the bench.
The deck now runs its three passes at the shortest phases only and judges the longest in the hold run
(DR-29). We timed each deck on d053's extraction (the committed cells/crdl_xor2/crdl_xor2_1.cdl, drawn
and extracted by `signoff extract`), one ngspice thread pinned to a core of this machine with no more
than three other runs beside it, and compared every figure of the loop's summary (the figures a loop
record holds) with the old deck's run:

    python3 -m yacrdl.cli chain crdl_xor2_1 build/extracted/crdl_xor2_1.spice typ    # and slow
    python3 -m yacrdl.cli compare OLD/summary.json NEW/summary.json

| deck | typ (s) | slow (s) | peak memory | largest change of a record figure |
|---|---|---|---|---|
| commit 835d9b9: three whole passes at 5 ns and at 50 ns | 312.6 | 316.5 | 503 MB | |
| the hold run in place of the passes at 50 ns | 91.2 | | 155 MB | see below |
| and `.save` of the measured nodes (commit 0a50e37) | 91.1 | 94.8 | 26 MB | none: every figure equal to the line above |
| and two passes instead of three (not taken) | 80.7 | | 26 MB | split of the cell with held inputs at 5 ns, +0.53 % (typ) and +1.08 % (slow) |

The hold run makes the bench 3.4 times faster at typ and 3.3 times at slow. `.save` gives no time on
this deck, but it cuts the memory six-fold. The third pass stays, because with two the held split moves
past 0.5 %. The slow change of the last line comes from runs with a hold run of an earlier form, which
follows the short phases and does not reach their figures. The hold run's nine long phases at the
20 ps step limit take 57 s of the 91 s at typ, and the passes at 5 ns take 34 s (`chain_deck` with
the short phases alone).

Against the old deck every figure of the record moves by at most 0.5 % but these:

| figure | typ | slow | why |
|---|---|---|---|
| VDD current at the end of CK high and of CK low, 5 ns | +1.9 %, +18 % | +1.5 %, +2.7 % | now the mean over the last 0.5 ns of the phase; at the end of the idle CK low the old single sample moved by a third between two neighbouring time points of the two decks while every node voltage agreed within 0.1 mV, and the two decks' means over 89.5 ns to 90 ns agree within 0.1 % (0.5623 and 0.5617 uA, typ) |
| VDD current at the end of the long idle CK low | -1.0 % | -0.5 % | as above, 0.006 uA |
| net energy through the data inputs | +1.1 % | +0.6 % | a difference of charge in and out, -0.42 fJ and -0.31 fJ, moves 0.005 fJ and 0.002 fJ, 0.01 % of the energy per evaluation that holds it |
| split at the long phases, in the chain state and with held inputs | +0.7 % (0.1 uV) | +2.0 %, +1.2 % (0.6 and 0.9 uV) | the splits are 6 to 75 uV, and they move by 0.4 to 1.1 % between two and three passes at 5 ns too |
| highest idle EO with held inputs at the long phases | +0.64 % | +0.45 % | 0.236 % of VDD against 0.234 %, 18 uV |
| hazard vector (B a stage late): CK to EO, CK to X_N through 20 % | -3.1 %, -16 % | -0.7 %, -5.7 % | the old deck gated its idle period with a step in time, so at the start of the hazard period's CK high the drivers' inputs jumped to their rails for up to 100 ps (0.012 V on driver A's input 2 ps after CK started to rise, in a probe of the old deck); the stimulus is now a ramp that stays at the level there; the value stays right (X 1200 mV, X_N 0 mV at typ) |

These stay with the new deck; the hazard's old figures held the old deck's fault. None of them is a
drop rule of the loop, and the two that a locked row reads (split and idle EO) lie nearly three orders of magnitude and forty times inside their limits. The stage
delay, energy per evaluation, CK to EO, precharge levels and the delays after a long CK high move by
less than 0.1 %. The old deck's figures at the longest phases that the hold run does not give are
the energy per evaluation with 50 ns phases (`energy_long_fj`, 47.0 fJ at typ, a record column), the
rising output's level at the end of a 50 ns CK low (1200 mV) and the hazard vector at 50 ns. The hold
run evaluates in the short CK low, so these have no counterpart, and the next loop run records
none of them.

The old deck took 162 s at typ where the aim of 40 s a corner was set, and 312.6 s here, so this
machine is about 1.9 times slower. The aim is not met here (`benches:chain_state_time`). The faster
forms we tried each move a figure past 0.5 %: two passes (80.7 s, the held split), and a hold run
without the skewed vectors (about 75 s, estimated from the rate of the hold run, since the lowest
level at the long phases follows a skewed vector and moved +0.57 % at slow in an earlier form of the
hold run without them).

In CI, signoff's spec check runs the precharge deck at both corners at once. It holds the same
passes and hold run, so it costs what this bench does less its delay and energy measures.
`signoff sim signoff/yacrdl.toml precharge --corner typ_1p20V_25C` on it took 120 s, the extraction
included, with other runs beside it. The passes before the last print failed `find` measures, which
signoff lists as no value and does not judge, and the four rows are met (split 0.0563 mV, levels
46.14 % to 55.88 % of VDD, idle EO 0.565 % of VDD at typ).

## What the first-cell probes showed

The probe decks are removed, and their record is "First-cell probes". There, with 5 ns CK and ideal
sources at the precharge level for inputs, the extracted cell missed `eo_idle` at slow with 2.5 ns
phases (11.1 % of VDD) and never restored its rising output to 80 % within CK low (section 2). lv
MP3/MP4 lift an idle EO to VDD, and without the hold stack an idle EO creeps past 10 % (section 1).
Rail inputs collapse the precharge (section 4), and EI before a late input makes both outputs fall
(section 5). Those results set the cell's claimed CK phases and the design rows of signoff/pending.
