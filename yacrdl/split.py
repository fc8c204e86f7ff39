import json
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from yacrdl import bench, chain, sim

PREFIX = "c1"
CORNER = "typ"

# NODES OF crdl_xor2
# The phase in which each node rises: the pair, the restore, the header and EO's pull-up charge their
# nodes in CK low, and T fills from X and X_N through the sense pair while CK is high and EI is low.
PHASES = {"X": "low", "X_N": "low", "EO": "low", "S": "low", "T": "high", "H": "low", "CK": "high"}
SUPPLIED = ("X", "X_N", "EO", "S")
RESTORED = ("X", "X_N")
INNER = {"T": ("X", "X_N"), "H": ("EO",)}
OPTIONAL = ("S",)         # the loop's restore option none leaves out the restore, its header and S

# A node's lowest voltage is taken from this far ahead of its phase, because ngspice's min starts at
# the first time point inside the window and misses a node that is already moving on the edge.
LEAD_NS = 0.1

# Capacitances that ngspice reports for a PSP device, by terminal. The intrinsic figures leave out the
# overlap and junction parts, which the model gives on their own.
DEVICE_CAPS = {"d": ("cdd", "cgdol", "cjd"), "g": ("cgg", "cgsol", "cgdol"), "s": ("css", "cgsol", "cjs")}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SplitError(Exception):
    """A netlist that gives no split, with the reason."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple           # d g s b

    @property
    def kind(self):
        return self.model.rpartition("_")[2]

    def net(self, terminal):
        return self.nets["dgsb".index(terminal)]


@dataclass(frozen=True)
class Branch:
    device: str
    terminal: str         # where the ammeter sits: d or s
    net: str              # the net on the ammeter's other side
    node: str
    role: str             # supply (from VDD), restore (from S) or inner (into T or H)

    @property
    def key(self):
        return f"{_word(self.device)}_{self.terminal}"


@dataclass
class Plan:
    subckt: str
    nets: dict            # node -> the netlist's own spelling
    branches: list
    terminals: dict       # node -> [(device, model, terminal)]
    wiring: dict          # node -> farads of every capacitor on it
    lines: list


def _word(text):
    return re.sub(r"\W", "_", text.lower())


def number(text, where):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise SplitError(f"{where}: '{text}' is not a number")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


# NETLIST
def read_netlist(path):
    """The one subcircuit of a netlist: its name, its lines joined over continuations, its MOS devices
    and its capacitors."""
    path = Path(path)
    try:
        raw = path.read_text().splitlines()
    except OSError as e:
        raise SplitError(f"{path}: {e}")
    joined = []
    for line in raw:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    starts = [i for i, line in enumerate(joined) if line.strip().lower().startswith(".subckt")]
    if len(starts) != 1:
        raise SplitError(f"{path}: {len(starts)} subcircuits; the split takes a netlist of one cell")
    first = starts[0]
    end = next((i for i in range(first, len(joined)) if joined[i].strip().lower().startswith(".ends")), None)
    if end is None:
        raise SplitError(f"{path}: no .ends after .subckt")
    body = joined[first:end + 1]
    if len(body[0].split()) < 2:
        raise SplitError(f"{path}: a .subckt line without a name")

    devices, capacitors = [], []
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        where = f"{path}: {words[0]}"
        head = words[0][0].lower()
        if head == "x" and len(words) >= 6 and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5].lower()):
            devices.append(Device(words[0], words[5].lower(), tuple(words[1:5])))
        elif head == "c" and len(words) >= 4:
            capacitors.append((words[1], words[2], number(words[3], where)))
        elif head in "rl":
            raise SplitError(f"{where}: a resistor or inductor splits the nodes; the split takes a C-only extraction")
        else:
            raise SplitError(f"{where}: neither a MOS device of the kit nor a capacitor")
    return body[0].split()[1], body, devices, capacitors


def plan(path):
    """The ammeters, device terminals and wiring of each node of crdl_xor2 in a netlist."""
    subckt, body, devices, capacitors = read_netlist(path)
    names = {}
    for d in devices:
        for net in d.nets:
            names.setdefault(net.lower(), net)
    for a, b, _ in capacitors:
        names.setdefault(a.lower(), a)
        names.setdefault(b.lower(), b)
    nets = {}
    for node in list(PHASES) + ["VDD", "VSS"]:
        if node.lower() in names:
            nets[node] = names[node.lower()]
        elif node not in OPTIONAL:
            raise SplitError(f"{path}: no node {node}")
    node_of = {net.lower(): node for node, net in nets.items()}

    def node(net):
        return node_of.get(net.lower(), "")

    # AMMETERS
    branches = []
    for d in devices:
        ends = (node(d.net("d")), node(d.net("s")))
        if d.kind == "pmos":
            if ends != ("VDD", "VDD"):
                branches.append(_pmos_branch(path, d, ends))
            continue
        for inner, feeders in INNER.items():
            if inner not in ends or ends[0] == ends[1]:
                continue
            far = "s" if ends[0] == inner else "d"
            if ends["ds".index(far)] in feeders:
                branches.append(Branch(d.name, far, d.net(far), inner, "inner"))
    for want in [n for n in SUPPLIED + tuple(INNER) if n in nets]:
        if not any(b.node == want for b in branches):
            raise SplitError(f"{path}: no device charges node {want}")
    if "S" in nets and not any(b.role == "restore" for b in branches):
        raise SplitError(f"{path}: no restore from S")

    # DEVICE TERMINALS AND WIRING
    terminals = {n: [] for n in PHASES if n in nets}
    for d in devices:
        for term in "dgs":
            if node(d.net(term)) in terminals:
                terminals[node(d.net(term))].append((d.name, d.model, term))
    wiring = {n: 0.0 for n in terminals}
    for a, b, farads in capacitors:
        if a.lower() == b.lower():
            continue
        for net in (a, b):
            if node(net) in wiring:
                wiring[node(net)] += farads
    return Plan(subckt, nets, branches, terminals, wiring, body)


def _pmos_branch(path, d, ends):
    """The ammeter of a PMOS: at its VDD terminal, or for the restore at its terminal on S."""
    for source, role in (("VDD", "supply"), ("S", "restore")):
        if source not in ends:
            continue
        term = "d" if ends[0] == source else "s"
        fed = ends[1] if term == "d" else ends[0]
        allowed = SUPPLIED if role == "supply" else RESTORED
        if fed not in allowed:
            raise SplitError(f"{path}: {d.name} feeds {d.net('s' if term == 'd' else 'd')} from {source}, "
                             f"which is none of {', '.join(allowed)}")
        return Branch(d.name, term, d.net(term), fed, role)
    raise SplitError(f"{path}: {d.name} between {d.net('d')} and {d.net('s')} is fed neither from VDD "
                     f"nor from S")


def probed(pl):
    """The subcircuit with a 0 V source Vsplit_KEY in series with each branch's terminal, whose current is
    positive from the branch's net into the device."""
    by_device = {}
    for b in pl.branches:
        by_device.setdefault(b.device, []).append(b)
    out = []
    for line in pl.lines:
        words = line.split()
        if not words or words[0] not in by_device:
            out.append(line)
            continue
        sources = []
        for b in by_device[words[0]]:
            at = 1 + "dgsb".index(b.terminal)
            inner = f"split_{b.key}"
            sources.append(f"Vsplit_{b.key} {words[at]} {inner} 0")
            words[at] = inner
        out += [" ".join(words)] + sources
    return "\n".join(out) + "\n"


# DECK
def under_test(deck_text, ports):
    """The instance of the cell under test in a chain-state deck and the deck's net on each port."""
    line = next((line for line in deck_text.splitlines() if line.lower().startswith(f"x{PREFIX}_c ")), None)
    if line is None:
        raise SplitError(f"the chain-state deck has no cell under test X{PREFIX}_c")
    words = line.split()
    if len(words) != len(ports) + 2:
        raise SplitError(f"X{PREFIX}_c has {len(words) - 2} nets for {len(ports)} ports")
    return words[0].lower(), dict(zip(ports, words[1:-1]))


def _voltage(pl, node, inst, pins):
    return f"v({pins[node]})" if node in pins else f"v({inst}.{pl.nets[node].lower()})"


def _device_vector(inst, device, model, param):
    return f"@n.{inst}.{device.lower()}.n{model}[{param}]"


def legal_periods(cell, ends, conf):
    st = bench.Stage(cell, PREFIX, ends)
    keys = {str(k) for k in range(1, len(st.family.vectors) + 1)}
    return [q for q in bench.schedule(st, conf) if q.key in keys]


def window(q, phase):
    return (q.start, q.fall) if phase == "high" else (q.fall, q.end)


def extra_lines(pl, inst, pins, legal):
    """Integrators of the ammeters, the vectors to save and the .meas lines of the split."""
    t = bench._t
    lines = ["* ENERGY SPLIT"]
    # Each integrator reads its ammeter inside the cell under test by ngspice's flattened name.
    charges = []
    for b in pl.branches:
        q = f"split_q_{b.key}"
        charges.append(q)
        lines += [f"Fsplit_{b.key} 0 {q} v.{inst}.vsplit_{b.key} 1", f"Csplit_{b.key} {q} 0 1"]
    lines.append(".ic " + " ".join(f"v({q})=0" for q in charges))
    saved = [f"v({q})" for q in charges] + [_voltage(pl, n, inst, pins) for n in pl.terminals]
    saved += sorted({_device_vector(inst, dev, model, param) for n in pl.terminals
                     for dev, model, term in pl.terminals[n] for param in DEVICE_CAPS[term]})
    lines.append(".save " + " ".join(saved))

    for q in legal:
        k = q.key
        for b in pl.branches:
            for s, at in (("a", q.start), ("m", q.fall), ("b", q.end)):
                lines.append(f".meas tran {PREFIX}_sq_{b.key}_{k}{s} find v(split_q_{b.key}) at={t(at)}")
        for n in pl.terminals:
            v, (start, stop) = _voltage(pl, n, inst, pins), window(q, PHASES[n])
            name = f"{PREFIX}_sv_{_word(n)}_{k}"
            lines += [f".meas tran {name}min min {v} from={t(start - LEAD_NS)} to={t(stop)}",
                      f".meas tran {name}end find {v} at={t(stop)}"]
            for dev, model, term in pl.terminals[n]:
                for param in DEVICE_CAPS[term]:
                    vector = _device_vector(inst, dev, model, param)
                    name = f"{PREFIX}_sc_{_word(dev)}_{term}{param}_{k}"
                    lines += [f".meas tran {name}s find {vector} at={t(start)}",
                              f".meas tran {name}e find {vector} at={t(stop)}"]
    return lines


# FIGURES
def figures(log, pl, conf, cell):
    """Each row's charge per legal vector and their mean, with each node's capacitance and swing, in
    fC, fF and mV. The rows add up to the bench's energy per evaluation over VDD."""
    end = chain.figures(log, conf, {PREFIX: cell})[PREFIX]["ends"][1]
    _, passes = chain.parse(log)
    final = chain.final_passes(passes, conf["passes"])[1]
    vdd = end["precharge"]["vdd"]
    loads = {"X": conf["out_ff"], "X_N": conf["out_ff"], "EO": conf["eo_ff"]}

    def need(name):
        return chain.need(final, f"{PREFIX}_{name}")

    vectors = []
    for k, found in enumerate(end["vectors"], 1):
        rows = {n: {"high": 0.0, "low": 0.0} for n in SUPPLIED if n in pl.nets}
        inner = {n: 0.0 for n in INNER}
        supplied = {"high": 0.0, "low": 0.0}
        branches = {}

        # BY BRANCH
        for b in pl.branches:
            a, m, e = (need(f"sq_{b.key}_{k}{s}") for s in "amb")
            part = {"high": m - a, "low": e - m}
            branches[b.key] = part
            if b.role == "supply":
                for phase in part:
                    rows[b.node][phase] += part[phase]
                    supplied[phase] += part[phase]
            elif b.role == "restore":
                # S passes on in CK low only what the header gives it then; what it passes on in CK
                # high it took from the header in the CK low before, and is counted in S's row
                rows[b.node]["low"] += part["low"]
                rows["S"]["low"] -= part["low"]
            else:
                inner[b.node] += part[PHASES[b.node]]
        qvdd = {"high": need(f"qvdd_{k}m") - need(f"qvdd_{k}a"), "low": need(f"qvdd_{k}b") - need(f"qvdd_{k}m")}
        rows["CK"] = {"high": need(f"qck_{k}"), "low": 0.0}
        rows["EI"] = {"high": 0.0, "low": need(f"qei_{k}")}
        rows["data"] = {"period": found["e_data"] * 1e-15 / vdd}
        rows["VDD"] = {phase: -qvdd[phase] - supplied[phase] for phase in qvdd}
        for row in rows.values():
            row["charge"] = sum(row.values())

        # CAPACITANCE TIMES SWING
        nodes = {}
        for n in pl.terminals:
            swing = need(f"sv_{_word(n)}_{k}end") - need(f"sv_{_word(n)}_{k}min")
            devices = 0.0
            for dev, _, term in pl.terminals[n]:
                for param in DEVICE_CAPS[term]:
                    name = f"sc_{_word(dev)}_{term}{param}_{k}"
                    devices += (need(f"{name}s") + need(f"{name}e")) / 2
            wiring, load = pl.wiring[n], loads.get(n, 0) * 1e-15
            nodes[n] = {"wiring": wiring, "load": load, "devices": devices, "swing": swing,
                        "wiring_charge": (wiring + load) * swing,
                        "estimate": (wiring + load + devices) * swing,
                        "measured": inner[n] if n in inner else rows[n]["charge"]}
        vectors.append({"vector": found["vector"], "energy_fj": found["energy"],
                        "rows_fc": _scaled(rows, 1e15), "inner_fc": {n: v * 1e15 for n, v in inner.items()},
                        "branches_fc": _scaled(branches, 1e15),
                        "nodes": {n: {f: v * (1e3 if f == "swing" else 1e15) for f, v in fig.items()}
                                  for n, fig in nodes.items()}})
    return {"vdd": vdd, "vectors": vectors, "mean": _mean(vectors),
            "branches": [{"device": b.device, "terminal": b.terminal, "net": b.net, "node": b.node,
                          "role": b.role, "key": b.key} for b in pl.branches]}


def _scaled(table, factor):
    return {n: {f: v * factor for f, v in row.items()} for n, row in table.items()}


def _mean(vectors):
    def average(path):
        values = []
        for v in vectors:
            for step in path:
                v = v[step]
            values.append(v)
        return sum(values) / len(values)

    def walk(tree, path):
        if isinstance(tree, dict):
            return {key: walk(sub, path + (key,)) for key, sub in tree.items()}
        return average(path)

    first = vectors[0]
    return {key: walk(first[key], (key,)) for key in ("energy_fj", "rows_fc", "inner_fc", "branches_fc", "nodes")}


# TABLES
ROW_NAMES = {"CK": "CK pin", "EI": "EI pin", "data": "data pins, net", "VDD": "VDD by other paths"}
PINS = ("CK", "EI", "data", "VDD")


def _devices(found, node, role):
    return ", ".join(b["device"] for b in found["branches"] if b["node"] == node and b["role"] == role) or "none"


def _fc(v):
    return f"{v:.3f}"


def tables(found):
    mean, vdd = found["mean"], found["vdd"]
    total = mean["energy_fj"]
    rows = mean["rows_fc"]
    order = [n for n in SUPPLIED if n in rows] + list(PINS)
    through = {
        "S": f"{_devices(found, 'S', 'supply')} from VDD, less what the restore passes on in CK low",
        "CK": "the CK source while CK rises and is high",
        "EI": "the EI driver from CK falling to the period's end",
        "data": "the drivers of A, A_N, B and B_N, their net energy over VDD",
        "VDD": "the VDD pin less every PMOS above",
    }
    for n in ("X", "X_N", "EO"):
        restore = _devices(found, n, "restore")
        through[n] = f"{_devices(found, n, 'supply')} from VDD" + (
            f", {restore} from S in CK low" if restore != "none" else "")
    out = [f"# Energy per evaluation of {found['cell']} by node", "",
           f"{found['netlist']} at {found['corner']}, CK high {found['high_ns']:g} ns and low {found['low_ns']:g} ns, "
           f"VDD {vdd:g} V. Every figure is the mean over the {len(found['vectors'])} legal vectors of the "
           f"chain-state bench, "
           f"whose energy per evaluation is {total:.2f} fJ.", "",
           "| node | through | CK high (fC) | CK low (fC) | charge (fC) | energy (fJ) | share (%) |",
           "|---|---|---|---|---|---|---|"]
    summed = 0.0
    for n in order:
        row = rows[n]
        energy = row["charge"] * vdd
        summed += energy
        high, low = (_fc(row[phase]) if phase in row else "" for phase in ("high", "low"))
        out.append(f"| {ROW_NAMES.get(n, n)} | {through[n]} | {high} | {low} | {_fc(row['charge'])} | "
                   f"{energy:.3f} | {100 * energy / total:.1f} |")
    out += [f"| sum | | | | {_fc(summed / vdd)} | {summed:.3f} | {100 * summed / total:.1f} |",
            f"| chain-state bench | | | | | {total:.3f} | 100.0 |", ""]

    out += ["T and H take their charge from X, X_N and EO, so it is part of those rows and is not added again. "
            "It is measured where it leaves them, in the phase in which T or H rises.", "",
            "| node | from | phase | charge (fC) | energy (fJ) | share (%) |",
            "|---|---|---|---|---|---|"]
    for n, feeders in INNER.items():
        charge = mean["inner_fc"][n]
        out.append(f"| {n} | {' and '.join(feeders)} through {_devices(found, n, 'inner')} | CK {PHASES[n]} | "
                   f"{_fc(charge)} | {charge * vdd:.3f} | {100 * charge * vdd / total:.1f} |")

    out += ["", "Each vector's rows in fC:", "",
            "| vector | " + " | ".join(ROW_NAMES.get(n, n) for n in order) + " | T | H | energy (fJ) |",
            "|---" * (len(order) + 4) + "|"]
    for v in found["vectors"]:
        out.append(f"| {v['vector']} | " + " | ".join(_fc(v["rows_fc"][n]["charge"]) for n in order) + " | "
                   + " | ".join(_fc(v["inner_fc"][n]) for n in INNER) + f" | {v['energy_fj']:.3f} |")

    out += ["", "Each ammeter, positive from the net it sits on into the device:", "",
            "| device | terminal | net | feeds | counted as | CK high (fC) | CK low (fC) |",
            "|---|---|---|---|---|---|---|"]
    for b in found["branches"]:
        charge = mean["branches_fc"][b["key"]]
        out.append(f"| {b['device']} | {b['terminal']} | {b['net']} | {b['node']} | {b['role']} | "
                   f"{_fc(charge['high'])} | {_fc(charge['low'])} |")

    out += ["", "Capacitance times swing against the charge by branch. The swing is the node's rise in its phase, "
            "from its lowest to the phase's end, and the devices' capacitance is the mean of ngspice's figures "
            "at the phase's start and end.", "",
            "| node | phase | wiring (fF) | bench load (fF) | devices (fF) | swing (mV) | wiring and load times swing (fC) "
            "| all times swing (fC) | by branch (fC) | by branch over all times swing |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for n, node in mean["nodes"].items():
        ratio = f"{node['measured'] / node['estimate']:.2f}" if node["estimate"] > 0 else "none"
        out.append(f"| {n} | CK {PHASES[n]} | {node['wiring']:.3f} | {node['load']:.3f} | {node['devices']:.3f} | "
                   f"{node['swing']:.0f} | {_fc(node['wiring_charge'])} | {_fc(node['estimate'])} | "
                   f"{_fc(node['measured'])} | {ratio} |")
    return "\n".join(out) + "\n"


# RUN
def run(cell, netlist, folder=""):
    """The split of one netlist of the cell at typ and its shortest claimed CK phases, written to the run
    folder with the deck, the log and the probed copy of the netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SplitError(f"{netlist}: no netlist")
    conf = bench.settings()
    ends = (bench.phases(cell)[0],)
    pl = plan(netlist)
    folder = Path(folder or Path("build/split", f"{netlist.resolve().parent.name}-{netlist.stem}"))
    family = bench.FAMILIES[bench.family_of(cell)]
    inst, pins = under_test(bench.chain_deck(cell, ends, conf, subckt=pl.subckt), family.ports)
    deck = bench.chain_deck(cell, ends, conf, subckt=pl.subckt,
                            extra=extra_lines(pl, inst, pins, legal_periods(cell, ends, conf)))
    with tempfile.TemporaryDirectory() as tmp:
        copy = Path(tmp, f"{pl.subckt}.probed.spice")
        copy.write_text(probed(pl))
        log = sim.run(deck, copy, folder, CORNER)
    found = figures(log, pl, conf, cell)
    found.update(cell=cell, netlist=str(netlist), corner=CORNER, high_ns=ends[0][0], low_ns=ends[0][1])
    (folder / "split.json").write_text(json.dumps(found, indent=1) + "\n")
    text = tables(found)
    (folder / "split.md").write_text(text)
    return text
