"""Markdown tables of the chain-state bench's figures."""
from yacrdl import chain


def num(v, digits=3):
    if v is None:
        return "none"
    if v == 0:
        return "0"
    return f"{v:.{digits}g}" if abs(v) < 10 ** digits else f"{v:.0f}"


def chain_tables(found):
    out = []
    for end in found["ends"].values():
        pre = end["precharge"]
        if pre["settle_mv"] is None:
            out.append(f"Hold run: CK high {end['high_ns']:g} ns before each vector and before a CK low of "
                       f"{end['low_ns']:g} ns with no evaluation, VDD {pre['vdd']:g} V; mean precharge level "
                       f"{pre['level_mv']:.1f} mV; the drivers' level is the cell's own at the end of the CK high before\n")
        else:
            out.append(f"CK high {end['high_ns']:g} ns, CK low {end['low_ns']:g} ns, VDD {pre['vdd']:g} V; "
                       f"drivers' input level {pre['level_mv']:.1f} mV, settled within {pre['settle_mv']:.3f} mV\n")
        out.append("| split (mV) | lowest level (% VDD) | highest level (% VDD) | EO idle peak (% VDD) | "
                   "EI idle peak (% VDD) |\n|---|---|---|---|---|")
        out.append(f"| {num(pre['split_mv'])} | {num(pre['min_level_pct'])} | {num(pre['max_level_pct'])} | "
                   f"{num(pre['eo_idle_pct'])} | {num(pre['ei_idle_pct'])} |\n")
        hold = end["held"]
        out.append("With the data inputs held at the drivers' level by sources (DR-24):\n\n"
                   "| split (mV) | lowest level (% VDD) | highest level (% VDD) | EO idle peak (% VDD) |\n"
                   f"|---|---|---|---|\n| {num(hold['split_mv'])} | {num(hold['min_level_pct'])} | "
                   f"{num(hold['max_level_pct'])} | {num(hold['eo_idle_pct'])} |\n")
        if "vectors" not in end:
            continue
        out.append("| A B | X, X_N at CK edge (mV) | CK to fall (ps) | CK to rise (ps) | stage (ps) | "
                   "drivers' crossing (ps) | increment (ps) | CK to EO (ps) | EO less fall (ps) | EO less rise (ps) | "
                   "EI to EO (ps) | void or note |\n|---|---|---|---|---|---|---|---|---|---|---|---|")
        for v in end["vectors"] + end["skewed"]:
            why = "; ".join(v["void"] + v["errors"] + v["notes"] + ([v["eieo_reason"]] if v["eieo_reason"] else []))
            out.append(f"| {v['vector']} | {v['level_x']:.1f}, {v['level_xn']:.1f} | {num(v['fall'])} | "
                       f"{num(v['rise'])} | {num(v['stage'])} | {num(v['driver'])} | {num(v['increment'])} | "
                       f"{num(v['eo'])} | {num(v['eo_minus_fall'])} | "
                       f"{num(v['eo_minus_rise'])} | {num(v['eieo'])} | {why} |")
        out.append("")
        if "energy" not in end["vectors"][0]:
            out.append(f"Idle VDD current: {num(end['i_pre_idle'])} uA at the end of CK high, "
                       f"{num(end['i_eval_idle'])} uA at the end of CK low.\n")
            continue
        out.append("The hazard, reported and never a rule:\n")
        for h in end["hazard"]:
            out.append(f"- {chain.hazard_text(h)}")
        out.append("")
        out.append("| A B | energy (fJ) | VDD only (fJ) | all-net (fJ) | CK driver (fJ) | EI driver (fJ) | "
                   "data inputs, net (fJ) | VDD current, end of CK high (uA) | end of CK low (uA) |\n"
                   "|---|---|---|---|---|---|---|---|---|")
        for v in end["vectors"]:
            out.append(f"| {' '.join(v['vector'])} | {num(v['energy'])} | {num(v['energy_vdd'])} | "
                       f"{num(v['energy_allnet'])} | {num(v['e_ck'])} | {num(v['e_ei'])} | {num(v['e_data'])} | "
                       f"{num(v['i_pre'])} | {num(v['i_eval'])} |")
        mean = sum(v["energy"] for v in end["vectors"]) / len(end["vectors"])
        out.append(f"\nEnergy per evaluation, mean of {len(end['vectors'])}: {mean:.3g} fJ. "
                   f"Idle VDD current: {num(end['i_pre_idle'])} uA at the end of CK high, "
                   f"{num(end['i_eval_idle'])} uA at the end of CK low.\n")
    return "\n".join(out) + "\n"


# LOOP REPORTS, from the committed records of reports/loop/
KIT_CELLS = ("sg13g2_xor2_1", "sg13g2_xnor2_1")
KEPT = ("chosen", "front", "kept")


class ReportError(Exception):
    """Records a report cannot be made from, with the reason."""


def read_records(cell, folder="reports/loop", path=None):
    """The records of a loop run: reports/loop/CELL.csv, or the file at path."""
    import csv
    from pathlib import Path
    path = Path(path or Path(folder, f"{cell}.csv"))
    try:
        lines = [l for l in path.read_text().splitlines() if not l.startswith("#")]
    except OSError as e:
        raise ReportError(f"{path}: {e}")
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ReportError(f"{path}: no records")
    return rows


def fnum(row, key):
    if key not in row:
        raise ReportError(f"records have no column {key}")
    text = row[key]
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"candidate {row['id']}: {key} is '{text}', not a number")


def row_of(rows, name):
    found = [r for r in rows if r["id"] == name or r["status"] == name]
    if len(found) != 1:
        raise ReportError(f"{len(found)} records are '{name}', one expected")
    return found[0]


def best_of_option(rows, group, option):
    """The best post-layout point with an option: a kept one by energy times delay, else the dropped one
    with the fewest reasons."""
    return best_of_options(rows, {group: option})


def best_of_options(rows, options):
    """The best post-layout point with every option of {group: option}, ranked as best_of_option."""
    mine = [r for r in rows if all(r.get(g) == o for g, o in options.items()) and r["status"] in KEPT + ("dropped",)]
    if not mine:
        return None

    def rank(r):
        stage, energy = fnum(r, "stage_ps_typ"), fnum(r, "energy_fj_typ")
        score = stage * energy if stage is not None and energy is not None else float("inf")
        return (r["status"] not in KEPT, len(r["reason"].split("; ")) if r["reason"] else 0, score)
    return min(mine, key=rank)


def options_of(row, space):
    """The option of each group that has options, and the groups the record is older than. A record
    written before a group with an option none was added to the space has none of its columns (option,
    W and L), and its points leave that group out, with every group drawn with it; a record that lacks
    only some of them is garbled, and its option reads as ''."""
    out, older = {}, set()
    for g, opts in space.groups.items():
        if len(opts) > 1:
            none = next((o for o, v in opts.items() if v.none), None)
            if none is not None and not {g, f"{g}_w", f"{g}_l"} & set(row):
                older.add(g)
            out[g] = none if g in older else row.get(g, "")
    return out, older


def sizes_of(row, space):
    out = {}
    options, older = options_of(row, space)
    for g, opts in space.groups.items():
        option = options.get(g, "")
        if option not in opts:
            raise ReportError(f"candidate {row['id']}: group {g} has no option '{option}'")
        left_out = space.left_out(options, g)
        # Only a group the record is older than, or one drawn with it, may lack its W and L columns
        newer = g in older or space.within.get(g) in older
        w, l = (None, None) if newer else (fnum(row, f"{g}_w"), fnum(row, f"{g}_l"))
        if ((w, l) != (None, None)) if left_out else (None in (w, l)):
            raise ReportError(f"candidate {row['id']}: group {g} has W '{row.get(f'{g}_w')}' and L "
                              f"'{row.get(f'{g}_l')}', which its options {'leave out' if left_out else 'need'}")
        out[g] = None if left_out else (opts[option].model, w, l)
    return out


def loop_tables(cell, load_ff, slew_ps, rows=None):
    from yacrdl import kit
    rows = rows or read_records(cell)
    hand, chosen = row_of(rows, "hand"), row_of(rows, "chosen")
    kits = {(c, k): kit.kit_figures(c, k, load_ff, slew_ps) for c in KIT_CELLS for k in ("typ", "slow")}
    head = ("| figure | hand point | chosen point " + f"({chosen['id']})" + " | " + " | ".join(KIT_CELLS) + " |\n"
            "|---|---|---|---|---|")
    out = [head]
    for corner in ("typ", "slow"):
        out.append(f"| stage delay, {corner} (ps) | {num(fnum(hand, f'stage_ps_{corner}'))} | "
                   f"{num(fnum(chosen, f'stage_ps_{corner}'))} | "
                   + " | ".join(num(kits[(c, corner)]["delay_ps"]) for c in KIT_CELLS) + " |")
        out.append(f"| CK to EO, {corner} (ps) | {num(fnum(hand, f'eo_ps_{corner}'))} | "
                   f"{num(fnum(chosen, f'eo_ps_{corner}'))} | none | none |")
        out.append(f"| EI to EO, {corner} (ps) | {eieo(hand, corner)} | {eieo(chosen, corner)} | none | none |")
        out.append(f"| energy per evaluation, {corner} (fJ) | {num(fnum(hand, f'energy_fj_{corner}'))} | "
                   f"{num(fnum(chosen, f'energy_fj_{corner}'))} | "
                   + " | ".join(num(kits[(c, corner)]["energy_fj"]) for c in KIT_CELLS) + " |")
        out.append(f"| drivers' crossing, {corner} (ps) | {num(fnum(hand, f'driver_ps_{corner}'))} | "
                   f"{num(fnum(chosen, f'driver_ps_{corner}'))} | none | none |")
        out.append(f"| increment over the drivers' crossing, {corner} (ps) | {num(fnum(hand, f'increment_ps_{corner}'))} | "
                   f"{num(fnum(chosen, f'increment_ps_{corner}'))} | none | none |")
        out.append(f"| stage delay with A a stage late, {corner} (ps) | {num(fnum(hand, f'skew_stage_ps_{corner}'))} | "
                   f"{num(fnum(chosen, f'skew_stage_ps_{corner}'))} | none | none |")
    out.append(f"| CK pin capacitance, typ (fF) | {num(fnum(hand, 'ck_ff_typ'))} | {num(fnum(chosen, 'ck_ff_typ'))} | "
               "none | none |")
    out.append(f"| area (um2) | {num(fnum(hand, 'area_um2'), 4)} | {num(fnum(chosen, 'area_um2'), 4)} | "
               + " | ".join(num(kits[(c, 'typ')]["area_um2"], 4) for c in KIT_CELLS) + " |")
    held = [phases(r) if r["status"] in KEPT else f"none ({r['status']})" for r in (hand, chosen)]
    out.append(f"| CK phases held, both corners | {held[0]} | {held[1]} | static | static |")
    return "\n".join(out) + "\n"


def restore_tables(cell, rows=None):
    """Per restore option and pair option, the best point through layout (extracted figures), with its
    energy against the hand point's on the same kind of netlist."""
    rows = rows or read_records(cell)
    hand = row_of(rows, "hand")
    e_hand = fnum(hand, "energy_fj_typ")
    out = ["| restore | pair | point | status | stage typ / slow (ps) | increment typ / slow (ps) | energy typ (fJ) | "
           "energy / hand point's | CK pin (fF) | area (um2) | first reason |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    restores = sorted({r["restore"] for r in rows if r.get("restore")}, key=lambda o: (o != "none", o))
    pairs = sorted({r["pair"] for r in rows if r.get("pair")})
    for restore in restores:
        for pair in pairs:
            r = best_of_options(rows, {"restore": restore, "pair": pair})
            if r is None:
                out.append(f"| {restore} | {pair} | none | | | | | | | | no point went through layout |")
                continue
            energy = fnum(r, "energy_fj_typ")
            ratio = f"{energy / e_hand:.2f}" if energy is not None and e_hand else "none"
            reason = r["reason"].split("; ")[0] if r["reason"] else ""
            out.append(f"| {restore} | {pair} | {r['id']} | {r['status']} | {num(fnum(r, 'stage_ps_typ'))} / "
                       f"{num(fnum(r, 'stage_ps_slow'))} | {num(fnum(r, 'increment_ps_typ'))} / "
                       f"{num(fnum(r, 'increment_ps_slow'))} | {num(energy)} | {ratio} | {num(fnum(r, 'ck_ff_typ'))} | "
                       f"{num(fnum(r, 'area_um2'), 4)} | {reason} |")
    return "\n".join(out) + "\n"


def phases(row):
    """The CK phases a point ran at, from its record."""
    high = [fnum(row, f"high_ns_{e}") for e in (1, 2)]
    low = [fnum(row, f"low_ns_{e}") for e in (1, 2)]
    if None in high + low:
        raise ReportError(f"candidate {row['id']}: no CK phases in its record")
    claim = f"{high[0]:g} ns to {high[1]:g} ns"
    return claim if low == high else f"high {claim}, low {low[0]:g} ns to {low[1]:g} ns"


def eieo(row, corner):
    """EI to EO over the vectors, with the vectors where EI or EO never crossed."""
    least, most = fnum(row, f"eieo_min_ps_{corner}"), fnum(row, f"eieo_max_ps_{corner}")
    text = "none" if least is None else f"{num(least)} to {num(most)}"
    missing = row.get(f"eieo_missing_{corner}")
    if missing is None:
        raise ReportError(f"records have no column eieo_missing_{corner}")
    return f"{text}; not crossed: {missing}" if missing else text


def end_tables(cell, rows=None):
    """Per point through layout, corner and phase end: the delays and the rising output at the end of CK
    low."""
    rows = rows or read_records(cell)
    out = ["| point | status | corner | CK high/low (ns) | CK to fall (ps) | CK to rise (ps) | stage (ps) | "
           "CK to EO (ps) | rising output at the end of CK low, lowest (mV) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r["status"] not in KEPT + ("dropped",):
            continue
        for corner in ("typ", "slow"):
            for e in (1, 2):
                c = f"{corner}_{e}"
                out.append(f"| {r['id']} | {r['status']} | {corner} | {num(fnum(r, f'high_ns_{e}'))}/"
                           f"{num(fnum(r, f'low_ns_{e}'))} | {num(fnum(r, f'fall_ps_{c}'))} | "
                           f"{num(fnum(r, f'rise_ps_{c}'))} | {num(fnum(r, f'stage_ps_{c}'))} | "
                           f"{num(fnum(r, f'eo_ps_{c}'))} | {num(fnum(r, f'rise_end_mv_{c}'))} |")
    return "\n".join(out) + "\n"


def option_tables(cell, rows=None, folder="build/report"):
    from pathlib import Path
    from yacrdl import eo_gate, loop, netlist, sim
    rows = rows or read_records(cell)
    space = loop.read_space(cell)
    hand = Path("cells", space.family, f"{space.family}.cdl")
    energy = ["| option | point | status | stage typ / slow (ps) | energy typ (fJ) | CK high (fJ) | CK low (fJ) | "
              "data inputs (fJ) | EO gate at the lowest level, typ: mV, uA | slow: mV, uA | first reason |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    pre = ["| option | point | corner | CK high/low (ns) | level (mV) | lowest / highest (% VDD) | split (mV) | "
           "EO idle peak (% VDD) | inputs held: split (mV), lowest / highest (% VDD), EO idle (% VDD) | "
           "VDD current, end of CK high (uA) | idle, end of CK low (uA) |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    gates = {}    # one EO-gate run per point and corner
    for g, opts in space.groups.items():
        if len(opts) < 2:
            continue
        for option in opts:
            r = best_of_option(rows, g, option)
            if r is None:
                energy.append(f"| {g} {option} | none | | | | | | | | | no point went through layout |")
                continue
            gate = []
            for corner in ("typ", "slow"):
                levels = [fnum(r, f"min_level_pct_{corner}_{e}") for e in (1, 2)]
                if None in levels:
                    gate.append("none")
                    continue
                lowest = min(levels) / 100 * sim.CORNERS[corner]["vdd"] * 1e3
                if (r["id"], corner) not in gates:
                    out = Path(folder, cell, r["id"])
                    out.mkdir(parents=True, exist_ok=True)
                    cdl = out / f"{cell}.cdl"
                    cdl.write_text(netlist.sized_text(hand, cell, loop.device_sizes(hand, {"sizes": sizes_of(r, space)})))
                    gates[(r["id"], corner)] = eo_gate.run(cdl, corner, lowest, out / f"eo_{corner}")
                got = gates[(r["id"], corner)]
                gate.append(f"{lowest:.0f}: {got['eo_mv']:.3g}, {got['eo_static_ua']:.3g}")
            reason = r["reason"].split("; ")[0] if r["reason"] else ""
            energy.append(f"| {g} {option} | {r['id']} | {r['status']} | {num(fnum(r, 'stage_ps_typ'))} / "
                          f"{num(fnum(r, 'stage_ps_slow'))} | {num(fnum(r, 'energy_fj_typ'))} | "
                          f"{num(fnum(r, 'e_pre_fj_typ'))} | {num(fnum(r, 'e_eval_fj_typ'))} | "
                          f"{num(fnum(r, 'e_data_fj_typ'))} | {gate[0]} | {gate[1]} | {reason} |")
            for corner in ("typ", "slow"):
                for e, (h, l) in enumerate(space.ends, 1):
                    c = f"{corner}_{e}"
                    pre.append(f"| {g} {option} | {r['id']} | {corner} | {h:g}/{l:g} | {num(fnum(r, f'level_mv_{c}'))} | "
                               f"{num(fnum(r, f'min_level_pct_{c}'))} / {num(fnum(r, f'max_level_pct_{c}'))} | "
                               f"{num(fnum(r, f'split_mv_{c}'))} | {num(fnum(r, f'eo_idle_pct_{c}'))} | "
                               f"{num(fnum(r, f'held_split_mv_{c}'))}, {num(fnum(r, f'held_min_level_pct_{c}'))} / "
                               f"{num(fnum(r, f'held_max_level_pct_{c}'))}, {num(fnum(r, f'held_eo_idle_pct_{c}'))} | "
                               f"{num(fnum(r, f'i_pre_ua_{c}'))} | {num(fnum(r, f'i_eval_idle_ua_{c}'))} |")
    return "\n".join(energy) + "\n", "\n".join(pre) + "\n"


def main(argv=None):
    import sys
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3) or argv[0] not in ("loop", "options", "restore", "ends") or \
            (len(argv) == 3 and argv[0] != "ends"):
        print("usage: python3 -m yacrdl.report loop|options|restore CELL, or ends CELL [RECORDS]", file=sys.stderr)
        return 2
    from yacrdl import bench, eo_gate, kit, loop, sim
    try:
        if argv[0] == "ends":
            print(end_tables(argv[1], read_records(argv[1], path=argv[2] if len(argv) == 3 else None)), end="")
        elif argv[0] == "restore":
            print(restore_tables(argv[1]), end="")
        elif argv[0] == "loop":
            conf = bench.settings()
            print(loop_tables(argv[1], conf["out_ff"], conf["input_ramp_ps"]), end="")
        else:
            energy, pre = option_tables(argv[1])
            print(energy + "\n" + pre, end="")
    except (ReportError, kit.KitError, eo_gate.EoGateError, loop.LoopError, sim.SimError) as e:
        print(f"report: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())


# BENCH CHANGES
def summary_figures(summary):
    """The numbers of a chain-state summary (yacrdl.loop.summarise) by record column, such as
    stage_ps or split_mv_2."""
    out = {}
    for key, value in summary.items():
        if key == "ends":
            for end, figures in value.items():
                for name, v in figures.items():
                    if isinstance(v, (int, float)) and not isinstance(v, bool):
                        out[f"{name}_{end}"] = v
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            out[key] = value
    return out


def figure_changes(old, new):
    """[(figure, old, new, change)] over two summaries, largest change first. The change is relative to
    the old value, None where it is zero; a figure that only one summary gives has None on the other side
    and comes first."""
    a, b = summary_figures(old), summary_figures(new)
    rows = []
    for name in sorted(set(a) | set(b)):
        x, y = a.get(name), b.get(name)
        change = None if x is None or y is None or x == 0 else (y - x) / abs(x)
        rows.append((name, x, y, change))

    def rank(row):
        _, x, y, change = row
        if x is None or y is None:
            return (0, 0.0)
        return (1, -abs(change) if change is not None else -abs(y - x))
    return sorted(rows, key=rank)
