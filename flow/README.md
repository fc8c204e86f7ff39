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
