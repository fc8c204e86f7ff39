"""yacrdl's steps from the command line, one per view; the Makefile calls them.

    python3 -m yacrdl.cli sized CELL [DIR]
                                         the sized CDL, cells/FAMILY/CELL.cdl or DIR/CELL.cdl, from the
                                         hand CDL and the loop's cells/FAMILY/chosen.toml
    python3 -m yacrdl.cli loop CELL [--commit] [--n N] [--k K] [--out DIR] [--jobs J]
                                         the sizing loop (python3 -m yacrdl.loop -h)
    python3 -m yacrdl.cli gds CELL       build/gds/CELL.gds by the cell's committed layout path
    python3 -m yacrdl.cli lef CELL       build/lef/CELL.lef from the GDS
    python3 -m yacrdl.cli paths CELL... [--pin-access REPORT]  reports/layout_paths.md
    python3 -m yacrdl.cli decks DIR      DIR/precharge.sp, the precharge bench over every CRDL cell
    python3 -m yacrdl.cli chain CELL NETLIST CORNER [DIR] [--phases H1 L1 H2 L2]
                                         the chain-state bench of CELL on NETLIST at both ends of its
                                         CK phases, or at the two ends given in ns; DIR defaults to
                                         build/chain/PARENT-STEM/CORNER, e.g.
                                         build/chain/extracted-crdl_xor2_1/typ; it writes the
                                         figures, the loop's summary of them and their tables there
    python3 -m yacrdl.cli compare OLD NEW
                                         every figure of two summary.json files, largest change first
    python3 -m yacrdl.cli split CELL NETLIST [DIR]
                                         the charge per evaluation that each node of CELL takes on
                                         NETLIST, by branch and as capacitance times swing, at typ and
                                         the shortest claimed CK phases; DIR defaults to
                                         build/split/PARENT-STEM
"""
import json
import sys
import tomllib
from pathlib import Path

from yacrdl import bench, chain, lef, loop, netlist, pin_access, report, sim, split, template
from yacrdl.layout import fallback

STEPS = {}


class StepError(Exception):
    """A step that cannot be taken, with the reason."""


def step(fn):
    STEPS[fn.__name__] = fn
    return fn


def family(cell):
    fam, _, drive = cell.rpartition("_")
    if not fam or not drive.isdigit():
        raise StepError(f"'{cell}' is not a cell name of the form FAMILY_DRIVE")
    if not Path("cells", fam, f"{fam}.cdl").is_file():
        raise StepError(f"cells/{fam}/{fam}.cdl: no hand CDL for {cell}")
    return fam


def layout_conf(fam):
    path = Path("cells", fam, "layout.toml")
    try:
        with path.open("rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise StepError(f"{path}: {e}")


@step
def sized(cell, folder=""):
    fam = family(cell)
    out = Path(folder or Path("cells", fam), f"{cell}.cdl")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(loop.sized_cdl(fam, cell))


@step
def gds(cell):
    fam = family(cell)
    out = Path("build/gds", f"{cell}.gds")
    # A failed layout leaves neither a stale GDS nor the LEF made from it.
    for stale in (out, Path("build/lef", f"{cell}.lef"), Path("build/layout", f"{cell}.toml")):
        stale.unlink(missing_ok=True)
    conf = layout_conf(fam)
    if conf.get("path") != "fallback":
        raise StepError(f"cells/{fam}/layout.toml: path '{conf.get('path')}' is not built yet; only fallback is")
    gen = fallback.build(Path("cells", fam, f"{cell}.cdl"), Path("cells", fam, "layout.toml"), out)
    record = Path("build/layout", f"{cell}.toml")
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(f'path = "fallback"\nwidth_um = {gen.width / 1000:.2f}\n'
                      f'route_rounds_used = {gen.route_rounds}\nroute_rounds_limit = {gen.rounds}\n'
                      f'spread_nm = {gen.spread}\n')


@step
def lef_(cell):
    fam = family(cell)
    cdl = netlist.read(Path("cells", fam, f"{cell}.cdl"))
    Path("build/lef").mkdir(parents=True, exist_ok=True)
    lef.write_lef(Path("build/gds", f"{cell}.gds"), cell, cdl.directions, Path("build/lef", f"{cell}.lef"))


STEPS["lef"] = STEPS.pop("lef_")


@step
def paths(*words):
    cells, access = list(words), None
    if "--pin-access" in cells:
        at = cells.index("--pin-access")
        if at + 1 >= len(cells):
            raise StepError("--pin-access takes the report of flow/pin_access.tcl")
        access = Path(cells[at + 1])
        del cells[at:at + 2]
    row = template.load()
    try:
        site, height = row["site"]["width"], row["cell"]["height"]
        kit = row["kit_density"]
        kit_mean, floor = kit["mean_area_per_device_um2"], kit["min_devices"]
    except KeyError as e:
        raise StepError(f"tech/template.toml: no {e.args[0]}; run python3 tech/measure_template.py")
    rows = []
    for cell in cells:
        fam = family(cell)
        conf = layout_conf(fam)
        rec = Path("build/layout", f"{cell}.toml")
        if not rec.is_file():
            raise StepError(f"{rec}: no layout record; run 'python3 -m yacrdl.cli gds {cell}' first")
        with rec.open("rb") as f:
            got = tomllib.load(f)
        sites = got["width_um"] / site
        if abs(sites - round(sites)) > 1e-6:
            raise StepError(f"{rec}: width {got['width_um']} um is not a whole number of {site} um sites")
        sized_cdl = Path("build/cdl", f"{cell}.cdl")
        if not sized_cdl.is_file():
            sized_cdl = Path("cells", fam, f"{cell}.cdl")
        devices = len(netlist.read(sized_cdl).devices)
        area = got["width_um"] * height
        why = conf.get("reason", "") if conf["path"] == "fallback" else ""
        rows.append(f"| {cell} | {conf['path']} | {conf.get('placement', '')} | "
                    f"{got['route_rounds_used']} of {got['route_rounds_limit']} router rounds | "
                    f"{got['width_um']:.2f} | {round(sites)} | {area:.3f} | {devices} | "
                    f"{area / devices:.3f} | {kit_mean:.3f} | {why} |")
    text = ("# Layout paths\n\n"
            "Generated by `python3 -m yacrdl.cli paths` on every build (`make`); do not edit.\n"
            "Each cell's path is committed in cells/FAMILY/layout.toml (plan, section 3; DR-12).\n"
            "A cell's devices are those of its sized CDL. The kit's area per device is the mean over the\n"
            f"sg13g2_stdcell cells of {floor} devices or more (tech/template.toml, kit_density).\n\n"
            "| cell | path | placement file | iterations used | width (um) | sites | area (um2) | devices "
            "| area per device (um2) | kit area per device (um2) | why lclayout did not serve |\n"
            "|---|---|---|---|---|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n")
    if access is not None:
        try:
            text += "\n" + pin_access.section(access)
        except pin_access.PinAccessError as e:
            raise StepError(str(e))
    Path("reports").mkdir(exist_ok=True)
    Path("reports/layout_paths.md").write_text(text)


def crdl_cells(config=Path("signoff/yacrdl.toml")):
    """The cells of signoff's configuration that precharge on CK."""
    try:
        with config.open("rb") as f:
            conf = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise StepError(f"{config}: {e}")
    return [c["name"] for c in conf.get("cell", []) if c.get("precharge")]


@step
def decks(folder):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    (out / "precharge.sp").write_text(bench.precharge_deck(crdl_cells()))


def subckt_of(path):
    names = [line.split()[1] for line in Path(path).read_text().splitlines()
             if line.strip().lower().startswith(".subckt") and len(line.split()) > 1]
    if len(names) != 1:
        raise StepError(f"{path}: {len(names)} subcircuits; the chain-state bench takes a netlist of one cell")
    return names[0]


def phases_given(words):
    """(folder, phases) from the words after CORNER: an optional folder and --phases H1 L1 H2 L2."""
    if "--phases" not in words:
        if len(words) > 1:
            raise StepError(f"unexpected words {words[1:]}")
        return (words[0] if words else ""), None
    at = words.index("--phases")
    values, rest = words[at + 1:at + 5], words[:at] + words[at + 5:]
    try:
        ns = [float(v) for v in values]
    except ValueError:
        raise StepError(f"--phases takes four times in ns, not {values}")
    if len(ns) != 4 or min(ns) <= 0 or len(rest) > 1:
        raise StepError("--phases takes four times in ns above 0 (high and low of the short end, then the long)")
    return (rest[0] if rest else ""), ((ns[0], ns[1]), (ns[2], ns[3]))


@step
def chain_(cell, path, corner, *words):
    folder, phases = phases_given(list(words))
    key, _ = sim.corner(corner)
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path}: no netlist")
    # The sized CDL and the extraction share a stem, so the netlist's folder is in the run folder's name.
    folder = Path(folder or Path("build/chain", f"{path.resolve().parent.name}-{path.stem}", key))
    conf = bench.settings()
    deck = bench.chain_deck(cell, phases or bench.phases(cell), conf, subckt=subckt_of(path))
    log = sim.run(deck, path, folder, key)
    found = chain.figures(log, conf, {"c1": cell})["c1"]
    found.update(netlist=str(path), corner=key)
    (folder / "figures.json").write_text(json.dumps(found, indent=1) + "\n")
    summary = loop.summarise(found, loop.phase_energy(log, conf, cell))
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    text = report.chain_tables(found)
    (folder / "tables.md").write_text(text)
    print(text, end="")
    bad = [e for end in found["ends"].values() for e in end["errors"]]
    if bad:
        raise StepError("; ".join(bad))


STEPS["chain"] = STEPS.pop("chain_")


@step
def compare(old, new):
    """Every figure of two chain-state runs' summary.json, largest change first."""
    summaries = []
    for path in (Path(old), Path(new)):
        try:
            summaries.append(json.loads(path.read_text()))
        except (OSError, json.JSONDecodeError) as e:
            raise StepError(f"{path}: {e}")
        if not isinstance(summaries[-1], dict) or "ends" not in summaries[-1]:
            raise StepError(f"{path}: no chain-state summary")
    print(f"| figure | {old} | {new} | change (%) |\n|---|---|---|---|")
    for name, x, y, change in report.figure_changes(*summaries):
        print(f"| {name} | {report.num(x, 6)} | {report.num(y, 6)} | "
              f"{'' if change is None else f'{100 * change:.3f}'} |")


@step
def split_(cell, path, folder=""):
    try:
        print(split.run(cell, path, folder), end="")
    except split.SplitError as e:
        raise StepError(str(e))


STEPS["split"] = STEPS.pop("split_")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "loop":
        return loop.main(argv[1:])
    if not argv or argv[0] not in STEPS or len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        STEPS[argv[0]](*argv[1:])
    except (StepError, netlist.NetlistError, fallback.LayoutError, lef.LefError, template.TemplateError,
            bench.BenchError, chain.ChainError, sim.SimError, loop.LoopError) as e:
        print(f"yacrdl {argv[0]}: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
