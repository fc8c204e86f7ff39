# Review table

Each finding of "Design review of the yacrdl plan" (DR-1 to DR-14), and each case of the second review
of the plan (second-review cases 1 to 5), with the test or run that answers it and its state. "Answered"
means the named test or run exists and passes in CI; "partly" says which part stands; "open" names the
part of the plan or the issue that will answer it and the row of signoff/pending that holds it.

## Design review, DR-1 to DR-14

| id | finding | answered by | state |
|---|---|---|---|
| DR-1 | EO rises on its own when the precharge level is low | crdl_xor2's CDL: MP3/MP4 are sg13_hv_pmos and the hold stack MN6/MN7 holds EO low while X and X_N sit at the precharge level (the CDL's header says why); "First-cell probes", sections chain and ck_width, EO idle peak on the pre-layout and extracted netlists | partly: in the probe the extracted cell keeps an idle EO at most 1.69 % of VDD with CK phases of 10 ns and more, but 11.1 % at slow with 2.5 ns phases; the locked row `eo_idle` waits for the signoff precharge bench (`yacrdl:spec:eo_idle`, s2d/d2s issue) |
| DR-2 | a 50 % delay is undefined for the hv pair's precharge level | "First-cell probes" measures delays at 20 % (fall) and 80 % (rise) of VDD | open: the bench rules (void run, target before trigger is an error, with tests) come with the chain-state bench and the characteriser (`brief:bench:chain_state`, `brief:view:liberty`) |
| DR-3 | crdl_mcc's pull-downs collapse the precharge | crdl_xor2's pass network has input signals as every source and no device from an output to VSS (its CDL) | open for crdl_mcc (`brief:cell:crdl_mcc_1`) |
| DR-4 | crdl_d2s as a CK-transparent latch glitches and races | not built | open (`brief:cell:crdl_d2s_1`) |
| DR-5 | the G/P fault can't be caught if logic is a 'tool:' row | signoff's logic check reads `precharge = "CK"` and `legal` from crdl_xor2_1's entry (its run notes say so) but needs Liberty and Verilog to run | open: settled on crdl_xor2_1 in the characterisation issue (`yacrdl:logic`) |
| DR-6 | chains entered as library cells would be sampled by logic and arcs | signoff/yacrdl.toml lists row cells only | open until the chains exist (`brief:chain:*`, release 0.2) |
| DR-7 | no bench drives an input at the precharge level | "First-cell probes", section chain: inputs sit at the precharge level while CK is high, from ideal sources set to the level the cell itself reaches | partly: the driver-stage bench is `brief:bench:chain_state` |
| DR-8 | the EI-to-EO arc does not exist with inputs at the rails | "First-cell probes", section chain, measures EI to EO only in the two-stage state | partly: Liberty comes with the characterisation issue |
| DR-9 | thick oxide near a cell edge fails abutment | tech/template.toml `[thick_oxide]` (measured and derived by tech/measure_template.py, test `tests/test_template.py`); yacrdl/layout/fallback.py keeps ThickGateOx `side_inset_min` inside the sides and its top under `top_max`; signoff's abutment and drc pass on crdl_xor2_1 in CI. Two limits differ from the plan's table: the hv finger is at most 0.64 um, not 0.71, because TGO.c (0.34 um over the gate, whose top edge is the Activ's) outweighs TGO.a; and an sg13_hv_nmos gate needs Gat.a3 (0.45 um), Gat.a4 being the PFET's. With its gate contacts above the PMOS row the generator allows hv W up to 0.535 um | answered for crdl_xor2_1 |
| DR-10 | the loop writes committed paths, collides, and survives an empty front | not built | open (`brief:loop`) |
| DR-11 | Liberty re-characterised in every CI run overruns the budget | CI runs no characterisation; there is no Liberty yet | open (`brief:view:liberty`) |
| DR-12 | lclayout retried before the fallback in every build | cells/crdl_xor2/layout.toml commits the path; `yacrdl.cli gds` runs only that path, with the router's rounds a count in the placement file; reports/layout_paths.md; `tests/test_layout.py` (a build with too few rounds fails, the full build reproduces the committed LEF) | answered for the fallback; the lclayout path is `brief:layout:lclayout` |
| DR-13 | fault builds redo whole flows in their copies | no fault yet | open (`brief:fault:*`) |
| DR-14 | transistor-level chain runs overrun signoff's per-run limit | not built | open (`brief:chain:*`) |

## Second review, cases 1 to 5

The second review read the plan and the specification; the cases below are entered where a simulation
showed them holding for the plan. Figures are in the report "First-cell probes".

| case | what holds | answered by | state |
|---|---|---|---|
| 1 | EI fires the sense pair before a late data input has split | "First-cell probes", ei_early: B held at its precharge level while A has evaluated; both outputs of crdl_xor2_1 fall below 20 % and EO rises, so a later stage is enabled on invalid data. The CPL pass network alone pulls both outputs down when its gate pair sits at the precharge level, before EI arrives | still open (`review2:ei_before_late_input`); rule below |
| 2 | Liberty times only CK, so a carry ripple is not timed | not built: no Liberty and no crdl_mcc yet | not built yet (`review2:data_arcs`); rule below |
| 3 | energy per evaluation leaves out what the cell draws through its inputs and CK | "First-cell probes", pin_energy, measures both counts on crdl_xor2_1 | not built yet for the loop, rederive and kit-comparison benches (`review2:pin_energy`); rule below |
| 4 | the precharge and EO rows hold only at an unstated CK width | "First-cell probes", ck_width: the precharge level follows the CK-high time, and EO's idle peak passes 10 % of VDD at short phases; the hold stack MN6/MN7 keeps an idle EO low through a 50 ns CK-low phase | still open (`review2:ck_width`); limits below |
| 5 | crdl_d2s can lose its value in the equalisation dip when CK rises | not built: crdl_d2s does not exist yet | not built yet (`review2:d2s_equalisation_dip`); rule below |

### Rules the cases add, for the parts that are not built yet

- **EI and late inputs (case 1).** Every data pair of a CRDL cell must have split by a characterised
  margin before EI rises. EI is wired from the EO of the driver whose data arrives last (in crdl_fas, the
  carry's). Liberty gets a data-to-EI setup constraint at both corners; the chains' bench checks it.
- **Data arcs (case 2).** Liberty carries data-to-output and data-to-EO arcs measured with CK low and
  the inputs leaving their precharge level, beside the CK arcs; where signoff's arcs check cannot judge
  them, a 'tool:' row and the chain-state bench stand in.
- **Energy (case 3).** Energy per evaluation counts the net energy through every pin over one CK period
  (VDD, each data input, CK and EI), and the kit cells of the comparison are counted the same way; the
  CK pin's share is also given as the energy a clock driver spends charging the pin (VDD times the
  charge it takes), which the net count leaves out.
- **CK width (case 4).** Each CRDL cell states its shortest CK-high and CK-low times and its longest
  CK-high time at both corners; the precharge bench runs the locked rows at those extremes, and Liberty
  and the datasheets publish them (min_pulse_width). The limits of crdl_xor2_1 are in its section below.
- **crdl_d2s thresholds (case 5).** The set and reset thresholds lie below the lowest rail voltage during
  equalisation for a stated worst load imbalance (2 to 1), not below the end-of-phase level; a bench checks
  that Q holds through CK rising for both stored values and both imbalance directions at both corners.

### crdl_xor2_1 CK limits (case 4)

CK high and CK low each 10 ns to 50 ns at both corners: the range over which the extracted
crdl_xor2_1 meets the four locked precharge and EO rows in the report "First-cell probes", section
ck_width (chain state). At 2.5 ns the rows hold at typ only; at slow the idle EO peaks at 12.1 % of
VDD and the rising output stops below 80 %. The same limits stand in the cell's CDL header.
