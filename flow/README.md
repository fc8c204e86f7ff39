# Pin access

`pin_access.tcl` asks OpenROAD's detailed router whether a block could reach every signal pin of our
row cells. It reads the kit's tech LEF and sg13g2_stdcell LEF (from `$PDK_ROOT`, or from the ORFS
platform where the kit lacks them) and the LEF of each cell under test, then builds a small block in
odb. The block has CoreSite rows that alternate R0 and MX, the platform's routing tracks from
`$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl`, and signal routing on Metal2 to Metal5 as ORFS
sets it for this platform. Each cell under test is placed once at each x offset to the tracks, with
one sg13g2_inv_1 for each of its signal pins abutting it on the left and right. Each signal pin is
joined to its own inverter by a two-pin net, so the router must find an access point on it.

The router's `pin_access` stops at the first pin without an access point (DRT-0073). The script
therefore joins one pin at a time and runs `pin_access` once for each pin. A pin that stops the run
is counted with 0 access points, and any other failure ends the script with status 1 and no report.

## Running it

    make pin-access

The target writes `build/pin_access/report.txt` and the tool's log, `build/pin_access/openroad.log`,
and then runs `python3 -m yacrdl.pin_access build/pin_access/report.txt --pending signoff/pending`.
The parser prints a table of the least and greatest access-point count of each pin in each
orientation. It exits with status 1 where a signal pin has no access point in some placement and no
row `layout:pin_access:CELL/PIN` of the pending list names it, where a listed pin has an access point
in every placement, where the log holds an error other than a listed pin's DRT-0073, or where the
report is missing, cut short or unreadable, or lacks a signal pin of the cell's LEF. `section()` in
the same module gives the table as a section for the report "Layout paths", so `make` runs the target.

The Makefile runs 2 of the 7 x offsets in each of two rows (`PIN_ACCESS_PHASES=2`), which took
7.6 min of one core on crdl_xor2_1 at commit 5415ec6; all seven took 27 min, since the router spends
several seconds on each of the cell's pins in a block of 14 placements.

| setting | default | meaning |
|---|---|---|
| `PIN_ACCESS_LEFS` | `lef/*.lef` (the Makefile passes build/lef) | LEF files of the cells under test, separated by spaces |
| `PIN_ACCESS_DIR` | `build/pin_access` | folder of the report |
| `PIN_ACCESS_ROWS` | 2 | rows, 1 to 8 |
| `PIN_ACCESS_PHASES` | 7 (the Makefile sets 2) | x offsets to the tracks in each row, 1 to 7 |
| `PIN_ACCESS_NEIGHBOUR` | `sg13g2_inv_1` | kit cell beside the cell under test |

The settings are read from the environment, so `make pin-access PIN_ACCESS_ROWS=8` covers every row
offset.

## Tracks

The platform's tracks do not follow the tech LEF's pitches. Metal2 is VERTICAL with a 0.48 um pitch
in the LEF, the width of a CoreSite, but `make_tracks.tcl` puts its tracks every 0.42 um in x.
Metal1 and Metal3 get 0.48 um in y where the LEF gives 0.42 um. A cell placed on the 0.48 um site
grid therefore meets the Metal2 tracks at another offset on each site, in steps of 0.06 um, and the
offsets repeat every 7 sites (3.36 um). No column inside a cell is on a track in every placement. The
rows, 3.78 um apart, meet the 0.48 um Metal1 tracks at 8 offsets.

A Metal1 pin that is at least 0.63 um wide in x always holds a Via1 centred on a Metal2 track, since
the via's Metal1 pad is 0.21 um wide. Narrower pins, which the kit has too (sg13g2_inv_1's A is
0.315 um wide), are reached through vias off the tracks. That works in the kit because its cells
carry no Metal2 (sg13g2_sdfbbp_1 aside). In our cells every such via needs room for its Metal2 pad
(0.20 um by 0.29 um for Via1_YY) at 0.21 um from the cell's own Metal2.

## Report format

The report starts with the tool's inputs (`tech`, `kit`, `tracks`, `neighbour`), the rows and x
offsets used out of those possible (`rows 2 8`, `phases 7 7`) and a `lef CELL PATH` line for each cell.
Each placement has a line `place INSTANCE CELL ORIENTATION X Y` (in um) followed by a line
`pin INSTANCE PIN ACCESS_POINTS` for each signal pin. The last line, `end N`, gives the number of pin
lines.

# Routed block

`flow/block` holds an ORFS design on the ihp-sg13g2 platform that places and routes our row cells
beside kit cells: y = a ^ b ^ c on 8 bits (`crdl_block.v`, written by hand). Each bit has three
sg13g2_dfrbp_1 input registers, two gate pairs of sg13g2_nor3_1 that hold the gate rails low while
clk or ck is high, an sg13g2_or2_1 for the first rank's EI, two ranks of crdl_xor2_1 and two capture
flip-flops on clk. The CRDL cells' CK (net ck) comes from clk through one sg13g2_dlygate4sd3_1
(ck_lag), so the capture flip-flops are clocked ahead of the CK that equalises X and X_N.

    make block        # the configuration check, then ORFS into build/block/orfs
    make block-sta    # OpenSTA at both corners on the routed block, build/block/sta/CORNER.txt

`make block` runs `python3 -m yacrdl.block check` first. The check fails where a row cell of
signoff/yacrdl.toml [library] cells is not instantiated in the netlist that config.mk names, where
a file named in ADDITIONAL_LEFS, ADDITIONAL_LIBS or ADDITIONAL_GDS does not exist, or where a row
cell has no MACRO, Liberty cell or GDS structure in those files. It expands `$(NAME)`, `${NAME}` and
substitution references such as `$(ROW_CELLS:%=...)`, with DESIGN_DIR set to the folder of config.mk
as ORFS sets it, and refuses any other make function. ORFS then runs from its own Makefile in
build/block/orfs with WORK_HOME there, on 2 cores (`BLOCK_CORES`), and the target copies
`6_final.odb`, `6_final.gds` (the kit's and our cells' GDS merged), `6_final.spef` and `6_final.v` to
build/block/.
A run starts clean, since ORFS does not follow changes of its configuration.

## Flow settings

- The row cells come in through ADDITIONAL_LEFS and ADDITIONAL_GDS (the built views in build/lef and
  build/gds) and ADDITIONAL_LIBS (the committed typ Liberty). This platform builds its LIB_FILES from
  ADDITIONAL_TYP_LIBS and never reads ADDITIONAL_LIBS, so config.mk sets the one to the other.
- `synth.tcl` takes the place of ORFS's synthesis script. It elaborates and flattens the canonical
  netlist that ORFS reads, checks that every cell is a library cell and writes it out, so every
  instance reaches the floorplan as written (as `bit_[i].reg_a` and so on).
- `keep.tcl` joins every supply pin to VDD and VSS with the platform's rules, then marks every instance
  and every net but clk, ck and the supplies dont_touch after synthesis, so the
  floorplan's buffer removal and timing repair and the placement's resizing leave the hand netlist
  alone. CTS must move clock pins, so `release.tcl` lifts the instances' mark for the CTS step and
  `keep.tcl` sets it again after it. Port buffering, the repair after CTS and the global route's
  incremental repair are off.
- CTS builds two trees: clk, to the 40 flip-flops, ck_lag and the 32 gate-pair NORs, and ck, from
  ck_lag to the 16 CK pins and the 32 gate-pair NORs. On ck_lag alone the 48 loads gave ck a 0.72 ns edge at the CK pins
  (OpenSTA on the synthesised netlist without wires, typ), against CK's max_transition of 80 ps. Two of
  the protocol checks compare ck's arrival at a gate-pair NOR with its arrival at the same cell's CK
  pin, and a balanced tree keeps the two close. The tree is behind the delay cell, so it only lengthens
  the capture lead. STA propagates ck through the gate pairs and the CRDL cells, so CTS is given
  `-clk_nets {clk ck}`; without it CTS takes the gate rails for clock nets and tries to buffer them.
- The ports are placed on the top and bottom edges only (PLACE_PINS_ARGS). On the left and right
  edges each Metal1 rail meets the core ring through a via stack, and with the 23-site crdl_xor2_1 the
  placer put b[2] beside one: its Metal3 route broke M3.b against VDD, the one violation the detailed
  router left, which the kit's DRC of the block found too.
- Every step that reports timing sets OpenSTA's Arnoldi delay calculator first (`delay_calc.tcl`), as
  `sta.tcl` does: with the default one the flow's own reports on crdl_xor2_1's follower arcs reached a
  critical path of 1e26 ns at CTS and an infinite one at global routing, where ORFS's metrics stopped
  on a domain error.
- The detailed router stops after 10 iterations, which keeps a failing run to minutes. On the
  16-site crdl_xor2_1 and the 18-site one of commit d1967ee, whose pins A and B ended on Metal2 pads
  short of M2.d, it stood at 24 to 27 violations from the fourth iteration on. The 21-site cell with
  its Metal2 pin stubs routed with none.

## Protocol rules in the SDC

OpenSTA can check four of the protocol's rules as data checks between pins, each on every cell that
the rule applies to. `sta.tcl` reports each rule as a section of its own, named as below.

| rule | SDC | section |
|---|---|---|
| the late pair drives sources | a source pair that another CRDL cell drives is that cell's late pair; the SDC finds it by its driver and leaves it out of `sources_settled` | none |
| source pairs settle before CK falls | `set_data_check -fall_from CK -to A` (and A_N) `-setup 0` on every cell whose source pair a flip-flop drives | `sources_settled` |
| gate rails rise only after CK has fallen at the cell | `set_data_check -rise_from B -fall_to CK -setup 0` (and B_N), and at each gate-pair NOR `set_data_check -rise_from A -to C -hold 0`, the data input changing after clk has risen | `gates_after_ck`, `gate_pair_window` |
| data before EI | `set_data_check -rise_from EI -rise_to B -setup 0` (and B_N) | `data_before_ei` |
| the capture lead | `set_data_check -rise_from CK -rise_to CLK -setup 0.31` from each cell to every flip-flop that samples its X or X_N | `capture_lead` |

Notes on these checks:

- Both NOR inputs that clk and the data drive (A and C) have their arcs to the rail disabled. clk
  takes the rail low before the input register's output changes, and ck, which lags clk, keeps it
  low until ck falls, so a rail rises on ck's fall alone. With clk's arc, STA would time the rise from
  clk's earlier fall. A breach of the window shows in `gate_pair_window` alone.
- OpenSTA times a data check in zero cycles, which relates clk's rise to the edges of the cycle
  before. The window check is moved onto the same clk edge (hold, -1), and `sources_settled` onto the
  same cycle as ck's fall (setup, 1).
- 0.31 ns is the largest hold time of sg13g2_dfrbp_1 at D in the kit's slow Liberty (0.21 ns at typ).

Some rules cannot be stated in SDC:

- The late pair sits at the precharge level while CK is high and evaluates after CK falls. Liberty
  has no arc from CK to X or X_N (`models:ck_fall_arcs`), so STA sees only the arcs from the first
  rank's inputs and cannot tell the precharge from an evaluation.
- A gate rail rises once per CK low and stays low through CK high. STA knows edges, not the level
  held over a phase.
- A gate pair that never leaves its precharge level (second-review case 1) is a question of values,
  which no timing check sees.
