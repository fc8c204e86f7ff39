# yacrdl

A sizing and layout loop for charge-recycling differential logic (CRDL) arithmetic cells on IHP SG13G2,
and the cell library it makes: crdl_xor2, crdl_and2, crdl_mux2, crdl_mcc, crdl_fas, crdl_fac, crdl_s2d and
crdl_d2s at drives _1 and _2, in 3.78 um rows beside the kit's sg13g2_stdcell, judged on post-layout
delay, energy and area at 1.2 V. The plan is "yacrdl architecture". The review table "Design review"
([doc/design_review.rst](doc/design_review.rst)) gives each finding of the plan's design review with its
severity, its fix and the test or run that covers it.

Drawn so far: crdl_xor2_1. Everything not built yet is a row of [signoff/pending](signoff/pending).

## Commands

On a fresh machine of this kind, from the project's root:

    make          # builds the library (layout, LEF, reports) and runs signoff: the main job
    make test     # the unit tests, then the same build and signoff; CI runs this (.ci/run)

`make lib` writes the Liberty of both corners, `lib/yacrdl_typ_1p20V_25C.lib` and
`lib/yacrdl_slow_1p08V_125C.lib`, on the netlist that `signoff extract` writes, then the specify block of
each Verilog model (`cells/FAMILY/FAMILY.v`) from the typ file, and the report "Liberty of crdl_xor2_1"
(`reports/liberty.md`). It is not part of CI. `make lib-check`, which is, simulates every arc of the
committed Liberty again at two grid points on the fresh extraction and fails on a gap of more than 5 %
or 2 ps. A table value that the fresh runs give no figure for is a miss as well, with the reason, for
example an output that crosses its threshold before the input does.

`make pin-access` places every row cell between sg13g2_inv_1 cells in CoreSite rows of an odb block with
the ORFS platform's tracks and runs OpenROAD's detailed-router pin access on each signal pin
(`flow/pin_access.tcl`, described in flow/README.md). A pin without an access point fails the build
unless signoff/pending lists it as `layout:pin_access:CELL/PIN`, and a listed pin that has one fails
too. `make` runs it, and its table goes into the report "Layout paths".

`make block` places and routes a small block of kit cells and crdl_xor2_1 with OpenROAD-flow-scripts
(`flow/block`, described in flow/README.md, section Routed block) into build/block/, after
`python3 -m yacrdl.block check` has found every row cell in its netlist and views. Signoff's routed
check judges its GDS. `make block-sta` times it with OpenSTA at both corners, and `python3 -m
yacrdl.block sta` gives the table of the report "Routed block" and fails on a violation kind that
signoff/pending does not list as `block:sta:CORNER:KIND`, or a listed kind that does not occur. `make`
runs both.

`make block-function` simulates the block's final netlist (`BLOCK_NETLIST`, by default
build/block/6_final.v) at both corners with every cell as its extraction: eight words of the bench
settings `benches/block_function.toml` through the block, the lead of the capture flip-flops against the
kit's hold time, and the DR-26 case (`yacrdl.blocksim`). A mismatch or a lead below the hold fails
unless signoff/pending lists it as `block:function:CORNER` or `block:lead:CORNER`.
`make block-function BLOCK_NETLIST=build/blocksim/flat.v` runs it on the hand netlist, flattened by
yosys. `make test` runs it on the routed block.

`python3 -m yacrdl.cli split CELL NETLIST [DIR]` splits the chain-state bench's energy per evaluation
by node (X, X_N, EO, S, the CK and EI pins, with T and H inside X, X_N and EO) from ammeters in a copy of
the netlist, and checks each node's charge against its capacitance times its swing.

`make update-lef` copies the built LEF over the committed one after an intended layout change, and
`make update-decks` the built precharge deck over `benches/precharge.sp` after a change of the cells,
their CK phases or the bench settings.

## Using the cells in a block

A block that places crdl_xor2_1 beside kit cells must keep its protocol (the datasheet notes of
crdl_xor2, cells/crdl_xor2/datasheet_notes.md; flow/block shows each rule in a routed block):

- The late pair of inputs drives A and A_N; every data rail is low while CK is high; a source pair
  from kit gates is static and settles before CK falls; a gate rail rises only after CK has fallen
  at the cell; EI rises after the data.
- **No kit flip-flop may take X or X_N on the cells' own CK.** When CK rises, MN1 pulls both outputs
  to the precharge level within tens of picoseconds, and the Liberty has no arc that shows it. A
  capturing flip-flop is clocked from a branch that leads the cells' CK by a kit delay cell, declared
  as a generated clock, and the gate rails that kit gates drive fall when that leading clock rises
  (design review DR-25).

## Layout

Each cell is drawn by the fallback generator (`yacrdl/layout/fallback.py`, DR-12) in two rows on the
kit's 3.78 um template. A row's devices, in the order of `cells/FAMILY/placement.toml`, share one
diffusion wherever neighbours of one model share a net, at the gate pitches that
`tech/measure_template.py` measures in the kit's cells (tech/template.toml, `gate_pitch`): a column
is contacted only where its net leaves the chain, and unequal widths meet at a notch. Gate contacts
lie in a line above each row. A small negotiated router (`yacrdl/layout/route.py`) joins the nets in
Metal1 and Metal2, vertical Metal2 on the template's 0.48 um columns; where the kit's pitch does not
route, the generator widens every contacted gap in fixed steps, from the least one that
`cells/FAMILY/layout.toml` names. The ports listed there as `metal2_pins` end on a Metal2 stub of
M2.d area, and the LEF gives each pin its labelled Metal1 and all the Metal2 its net reaches, so that
a block's detailed router can land a Via2 on it; crdl_xor2_1 took 21 sites with them (report
"crdl_xor2_1 sizing loop", section Pins) and takes 23 with MP8 and its CK inverter (same report,
section Idle CK low). The LEF's OBS holds the rest of the metal and every Via1 cut,
so that the router keeps its own Via1 clear of the cell's. `python3 -m yacrdl.cli gds CELL` draws a cell and records
its width and router rounds in build/layout/CELL.toml; the report "Layout paths" gives each cell's
sites and area per device beside the kit's.

## Benches

The chain-state bench drives the cell under test from two copies of itself on the same CK, so that its
data inputs sit at a CRDL output's precharge level while CK is high and EI is a driver's EO. It runs
at the shortest CK phases the cell claims in `cells/FAMILY/ck_phases.toml`, in the fixed number of
passes set in `benches/chain_state.toml`. Each pass sets the drivers' input level to the mean precharge
level of the pass before. Beside the legal vectors it runs:

- the skewed vectors, in which the driver of the late pair (A of crdl_xor2, which drives pass-transistor
  sources only) is fed by a third copy of the cell and so evaluates a stage late (DR-20); every rule
  holds for them, and their stage delay is a record column of its own;
- the hazard vector, in which the gate pair's driver is a stage late instead; its figures (the value X
  and X_N end CK low with, and where they stand when EO crosses 80 %) are reported and never a rule;
- a fourth copy of the cell whose data inputs and EI come from sources, held at the drivers' level
  through CK high (DR-24); the four precharge rows hold for it too.

The longest phases are judged by a hold run at the end of the last pass (DR-29): a long CK high that
sets the level, then every legal and skewed vector after a long CK high of its own, each evaluated in
the short CK low, and one long CK high followed by a long CK low in which nothing evaluates. The four
precharge rows are judged there as at the short phases, and the delays after a long CK high are
recorded as the second phase end. In the hold run the drivers' level is the cell's own mean level at
the end of the CK high before, so the long phases need no passes of their own. A VDD current figure is
the mean over the last `current_window_ps` of its phase.

Each vector also records the drivers' own crossing (the later output of the later driver), so the
stage delay less it, the increment a chain adds per stage, stands beside the stage delay. A pass
before the last only sets the drivers' level for the next, so it stops after the legal vectors. ngspice
gives 0 for a measure over a window that a run stopped short of, and signoff reads an exact 0 as no
value, so the measures over a window (EO idle peaks, VDD currents) are taken after the last pass only.

    python3 -m yacrdl.cli chain crdl_xor2_1 build/extracted/crdl_xor2_1.spice typ
    python3 -m yacrdl.cli chain crdl_xor2_1 cells/crdl_xor2/crdl_xor2.cdl slow
    python3 -m yacrdl.cli chain crdl_xor2_1 cells/crdl_xor2/crdl_xor2.cdl slow build/chain/hand_2p5 --phases 2.5 2.5 50 50
    python3 -m yacrdl.cli compare OLD/summary.json NEW/summary.json

Any netlist of the cell will do (hand CDL, sized CDL, extraction). The run folder is
build/chain/PARENT-STEM/CORNER/, for example build/chain/extracted-crdl_xor2_1/typ/ for the first
command, and holds the deck, the ngspice log, `figures.json`, the loop's summary of them
(`summary.json`, the figures a loop record holds) and `tables.md`. `compare` lists every figure of two
such summaries, largest change first.
Signoff's `precharge` bench runs `benches/precharge.sp` on its own extraction. That deck has the same
drivers, stimulus, passes and hold run, for every cell that precharges on CK, without the delay and
energy measures, and `yacrdl.precharge` picks the four figures of the locked rows from its log, over the
cell in the chain state and the cell with held inputs, at both phase ends. The figures and their rules
are in the report "Chain-state and precharge benches".
`.ci/run` installs what the project uses (Debian packages where missing, the pinned Python packages
into `.venv/` in the clone) and then runs `make test`.

## The sizing loop

    python3 -m yacrdl.loop crdl_xor2_1              # or: yacrdl loop crdl_xor2_1
    python3 -m yacrdl.loop crdl_xor2_1 --commit     # the same, then writes the committed records

The loop reads `cells/FAMILY/space.toml` (the sizing groups with their W and L ranges and device
options, the seed, the counts N and K, the loads, the CK phases the cell is to claim and the choice
rule). An option whose model is `none` leaves its group's devices out of the sized CDL, and a group
with `with = G` is drawn only where group G is drawn: crdl_xor2's `restore` is `none` or `gated`
(MP5/MP6 with the header MP7A/MP7B), and `s_clear` (MN8) is `none` or `nmos` where the restore is
gated. Where any option puts a thick-oxide PMOS in the row, every PMOS range must lie inside the row's
0.535 um window, and a range past it is refused with its group's name. It draws N points, taking the option combinations in turn, and refuses any that the layout
generator cannot place. Every point, with the hand point and the committed chosen point, is run in the
chain-state bench before layout at typ. The best K, the best of each option combination first, then
go through the fallback layout, Magic's extraction (C only, by `signoff extract`, which also matches
the layout against the sized CDL) and the chain-state bench at typ and slow, at both ends of the
claimed CK phases. The chain-state deck holds the precharge deck's drivers, stimulus and measures, so
the locked precharge rows are judged on the same circuit signoff simulates. A point is dropped, with
every reason recorded, where a locked row (in the chain state or with held inputs), an unresolved
output or EO, a void run or an EO ahead of the falling output (DR-17) shows at either corner or phase
end, in a legal or a skewed vector. The kept points form the Pareto front over
stage delay, energy per evaluation and area at typ, and the point of least energy times delay is
chosen.

Each candidate has its own folder, `build/loop/CELL/ID/`, and one ngspice thread per run, with as many
workers as the machine has cores (`--jobs`). `build/loop/CELL/` also holds `records.csv`,
`pareto.csv`, `summary.txt` and `timing.txt`. Only `--commit` writes outside `build/`:
`reports/loop/CELL.csv`, `reports/loop/CELL.pareto.csv`, `cells/FAMILY/chosen.toml`, the cell's entry
in `ck_phases.toml` and the sized CDL. After a commit, `make update-lef update-decks` brings the LEF
and the precharge deck along. An empty front exits with status 1 and lists every reason. A tool
fault (ngspice failing or leaving an empty log, a log that cannot be read, `signoff extract` failing or
missing) is not a design result: the point gets the status `error`, the loop stops after that step,
chooses nothing, exits with status 1, and `--commit` writes nothing. Each record file begins with the
command, seed, counts, CK phases and commit that made it. `--high-ns SHORT LONG` and `--low-ns SHORT
LONG` run the loop at other CK phases than space.toml's, without `--commit`.
`make loop-ci` (part of `make test`) runs the loop twice with N = 2 and K = 1 into `build/loop_ci/`,
with both CK phase ends at 5 ns, and fails unless the two records are equal.

## Liberty

Liberty comes from the project's own characteriser, `yacrdl.characterise`. Every run replays the cell
entry's vectors in `signoff/yacrdl.toml` from the step before the last CK rise, so the cell starts each
measured edge precharged, as signoff's logic and arcs checks drive it: the data rails are low while CK
is high and one rail of each pair rises after CK falls. A step ahead of the vectors' first CK rise is
replayed after their last evaluation and precharge, which is why the vectors must end in the state they
start in. With the data inputs at their rails through CK high the cell does not precharge. Delays run
from an input's 80 % (rising) or 20 % (falling) point to an output's 80 % or 20 % point, and the
Liberty header says so (DR-2). An output that crosses before its input does is an error.
`cells/FAMILY/liberty.toml` holds the grids (four input slews by five loads, 1 fF to 16 fF), the
functions, the leakage states, the source pins' bisection and the level a source falls from, so the
run count is fixed: 708 transient runs a corner for crdl_xor2_1. The tables hold the slowest side
state that the vectors show. An output that leaves the precharge level within 15 % of VDD of its
threshold has no delay or slew to give; such an arc is left out where that holds at every grid point,
and the report lists it. The report "Liberty of
crdl_xor2_1" gives the energy convention (section Energy) and the source pins' capacitance (section Pin
capacitance).

| pin | in Liberty |
|---|---|
| X, X_N | function, x_function (CK, or no B rail high), arcs from A and A_N (both edges: a falling source from the precharge level has runs of its own) and from B and B_N (both edges) |
| EO | function `!CK&(B\|B_N)`, arcs from B and B_N (rising) and from CK (falling) |
| A, A_N | capacitance (the plain capacitor that gives sg13g2_buf_1 the delay the pin gives it in its worst state), rise and fall energy, max_transition |
| B, B_N | capacitance (charge during a rising ramp over the swing), rise and fall energy, max_transition |
| CK | capacitance, energy, min_pulse_width_high and _low from `ck_phases.toml` |
| EI | capacitance only (DR-8) |

`make extracted-check`, which `make test` runs after `make lib-check`, reruns two hand-written decks
of `benches/hand/` on the extraction and compares them with the committed Liberty: the CK-falling and
B-rising energy entries at the 0.03 ns slew (within 10 %), and sg13g2_buf_1's delay into pin A in its
worst state against its delay into a plain capacitor of A's capacitance (within 3 %). Its tests
(`tests/extracted/`) fail where the extraction is missing, and `make unit` leaves them out.

EO's function names B and B_N because EO rises only once a B rail has opened the pass network. The
arcs left out and the reasons are rows of signoff/pending (`models:`).

Two open characterisers were tried on crdl_xor2_1 first. The registry refused lctime 0.0.26 (HTTP 403),
so it was never run. CharLib 1.0.0 installs but stops at its first import (it needs PySpice, which it
does not declare), and its source shows it could not serve the cell: functions are plain Boolean
expressions with no x state, side inputs are held at rails for a whole run with no input sequence of
one's own, and it measures no leakage, internal energy or pulse width.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It judges DRC, LVS, extraction, abutment,
  LEF, originality, models and the specification rows; the project writes no check of its own for those.
  Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is a row of
  signoff/pending.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`; KLayout with its Python module, ngspice, Magic,
  Netgen and OpenROAD on PATH, and OpenROAD-flow-scripts at `$FLOW_HOME`.
- Python 3.11 with the packages pinned in pyproject.toml (klayout, liberty-parser, pytest).

## Layout of the repository

| path | holds |
|---|---|
| tech/ | `measure_template.py` and the row template it writes, `template.toml` (the kit's row, gate pitches and area per device) |
| flow/ | the OpenROAD pin-access check, and in flow/block the routed block's netlist, ORFS configuration, SDC and STA script |
| cells/FAMILY/ | the hand CDL, the Verilog model (its specify block generated), `liberty.toml`, the generated sized CDL of each drive, `layout.toml` (the committed layout path), the placement file, `ck_phases.toml`, the loop's `space.toml` and its generated `chosen.toml` |
| yacrdl/ | one module per step: netlist, template, layout/ (fallback generator, router), lef, bench (decks), sim (ngspice runs), chain (figures), precharge (signoff's post script), loop (the sizing loop), characterise (Liberty and the specify blocks), kit (the kit cells' Liberty figures), eo_gate (the EO gate's static bench), split (energy by node), pin_access (the pin-access report), block (the routed block's configuration check and STA table), blocksim (the block's function at transistor level), report, cli |
| benches/ | the chain-state bench settings, the generated precharge deck, the hand-check decks and the block function check's settings |
| signoff/ | `yacrdl.toml`, the locked `yacrdl.limits.toml`, `pending` |
| lef/ lib/ reports/ | committed, generated, small; reports/loop/ holds the loop's committed records |
| doc/ | the review table |
| tests/ | pytest; `cases/` holds the test inputs the project writes, `fixtures/` the files taken from elsewhere |

## Measured times

`.ci/run` of commit ed62d47 in a fresh clone as CI runs it, with an empty HOME and pinned to two cores
with `taskset -c 0,1`, took 1154 s (19 min) on this machine, within the specification's 60 minutes for
a 2-core machine. It passed, with the last signoff line `SIGNOFF OPEN`. In the block's flow (`make
block`, ORFS on two cores, `BLOCK_CORES`) in that run, global routing took 59 s and detailed routing
65 s by the flow's own logs, against 199 s and 240 s for the cell with the restore (commit da590e5,
whose `.ci/run` took 2518 s on two cores). `make block-function` simulates the block at both
corners at once, one ngspice thread each.

The rows below are older runs, pinned to two cores, before the routed block; the times of commit
7d492dc's steps are read from its log and its build folder's file times.

| step | commit 7d492dc | commit 9fcd8ff |
|---|---|---|
| unit tests (tests/test_hand.py, the pin-access test and the layout builds take most of it) | 519 s | 534 s |
| the layout, LEF and `make pin-access` (2 of 7 x offsets in two rows) | 359 s | no pin-access check |
| signoff's spec check (the precharge bench at both corners) | 97 s | 142 s |
| `make lib-check` after `signoff extract` (4 jobs, 40 runs a corner) | about 120 s | about 160 s |
| `make extracted-check` (four ngspice runs one at a time) | 41 s | 54 s |
| `make loop-ci`, two loops of N 2, K 1, both phase ends at 5 ns | 216 s and 191 s | 373 s and 372 s |
| all of `.ci/run` | 1611 s | 1772 s |

The precharge bench judges the longest CK phases in its hold run since commit 0a50e37. The unit tests
run one at a time and the spec check runs its two corners at once, so only the loops and `make
lib-check` gain from more cores. At commit 26c4386, with three copies of the cell in the chain-state
bench and no restore in the layouts, `.ci/run` took 830 s on eight cores.

The loop's run of record (`yacrdl loop crdl_xor2_1 --commit --jobs 6` on commit 562cd9c: 72 points
drawn over 18 option combinations, 20 through layout) took 1678 s on this machine with 6 workers,
1094 s of it screening before layout, while the pin-access check ran on a seventh core. One point
through the fallback path took 133 s to 280 s of worker time: layout, `signoff extract` and the
chain-state bench at each corner, both phase ends. The run of record before it (commit cd5e15d, the
old generator and the old decks) took 4436 s with 7 workers.

One layout of the committed crdl_xor2_1 (`python3 -m yacrdl.cli gds crdl_xor2_1`, d070 without the
restore, seven Metal2 pin stubs, commit 57624e7) takes 1.5 s of one core, pinned with taskset, in
three runs; the layout of commit 1d0668d, with the restore and six stubs, took 25.8 s, since its router
needed 155 rounds against 9 now.

`make lib JOBS=6`, the run that wrote the committed Liberty on commit a8ea897, ran 708 transient runs
at each corner in 166 s at typ and 166 s at slow (report "Liberty of crdl_xor2_1") and took 337 s in
all, `signoff extract` included, with other work on the machine. An earlier `make lib JOBS=3` took
1524 s in all. `make lib-check JOBS=3` took 143 s, the layout and extraction
included: 40 runs a corner. `make extracted-check` took 57 s, its four ngspice runs one at a time.

The first-cell probes (removed, see "First-cell probes") took 11 min on the hand CDL and 12 min on the
extraction, four ngspice runs at once, when they were committed in f8388a1.
