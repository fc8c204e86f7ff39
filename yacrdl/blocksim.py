import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from yacrdl import kit, sim
from yacrdl.kit import KitError
from yacrdl.sim import CORNERS, SimError

SETTINGS = Path("benches/block_function.toml")
EXTRACTED = Path("build/extracted")
OUT = Path("build/blocksim")
PROJECT_LIBERTY = Path("lib/yacrdl_typ_1p20V_25C.lib")
SUPPLIES = {"VDD": "vdd", "VSS": "0"}

UNRESOLVED = (0.2, 0.8)    # a captured bit between these fractions of VDD is no bit
LEAVING = 0.1              # x2 has left its evaluated level this fraction of VDD away from its rail


class BlockSimError(Exception):
    """A netlist, cell, deck or log that cannot serve, with the reason."""


# SETTINGS
NUMBERS = ("period_ns", "high_ns", "clock_edge_ps", "input_edge_ps", "input_delay_ns", "reset_release_ns",
           "read_after_ns", "output_ff", "step_ps")
HAZARD_NUMBERS = ("ck_fall_ns", "low_ns", "b_delay_ps", "a_after_b_ns", "out_ff", "eo_ff")
HAZARD_PINS = ("A", "A_N", "B", "B_N", "CK", "EI", "EO", "X", "X_N")
KINDS = {str: "name", int: "whole number", (int, float): "number", list: "list"}


def settings(path=SETTINGS):
    try:
        with Path(path).open("rb") as f:
            conf = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BlockSimError(f"{path}: {e}") from None
    hazard = conf.get("hazard")
    if not isinstance(hazard, dict):
        raise BlockSimError(f"{path}: no [hazard] table")

    def need(table, key, kind, where=""):
        value = table.get(key)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise BlockSimError(f"{path}: {where}{key} is missing or not a {KINDS[kind]}")
        return value

    for key in ("clock", "reset", "stage"):
        need(conf, key, str)
    need(hazard, "cell", str, "hazard.")
    for key in NUMBERS:
        if need(conf, key, (int, float)) <= 0:
            raise BlockSimError(f"{path}: {key} must be above 0")
    for key in HAZARD_NUMBERS:
        if need(hazard, key, (int, float), "hazard.") <= 0:
            raise BlockSimError(f"{path}: hazard.{key} must be above 0")
    width, bit = need(conf, "width", int), need(conf, "bit", int)
    if width < 1 or not 0 <= bit < width:
        raise BlockSimError(f"{path}: bit {bit} is not a bit of a {width}-bit word")
    for key, count in (("inputs", None), ("outputs", 2), ("capture", 2)):
        names = need(conf, key, list)
        if not names or not all(isinstance(n, str) for n in names) or (count and len(names) != count):
            raise BlockSimError(f"{path}: {key} must be a list of {count or 'some'} names")
    words = need(conf, "words", list)
    for n, word in enumerate(words, 1):
        if (not isinstance(word, list) or len(word) != len(conf["inputs"])
                or not all(isinstance(v, int) and not isinstance(v, bool) and 0 <= v < 2 ** width for v in word)):
            raise BlockSimError(f"{path}: word {n} is not {len(conf['inputs'])} values of {width} bits")
    if not words:
        raise BlockSimError(f"{path}: no words")
    if not conf["high_ns"] < conf["period_ns"] or not conf["read_after_ns"] < conf["high_ns"]:
        raise BlockSimError(f"{path}: read_after_ns < high_ns < period_ns does not hold")
    if hazard["ck_fall_ns"] + hazard["low_ns"] > stop_ns(conf):
        raise BlockSimError(f"{path}: the hazard's CK low ends after the run stops at {stop_ns(conf):g} ns")
    return conf


def edge_ns(conf, n):
    """Start of the nth clk rise; clk is low from 0 until the first."""
    return n * conf["period_ns"]


def capture_ns(conf, word):
    """The clk rise at which the capture flip-flops take word (1 for the first)."""
    return edge_ns(conf, word + 1)


def stop_ns(conf):
    return capture_ns(conf, len(conf["words"])) + conf["high_ns"]


def probe_names(conf):
    bit = conf["bit"]
    return [name.replace("{bit}", str(bit)) for name in conf["capture"]], conf["stage"].replace("{bit}", str(bit))


# NETLIST
# Comments and attributes are skipped; group 1 holds every other token
TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\)"
                   r"|(\\\S+|[A-Za-z_][\w$]*|\d+'[A-Za-z]\w*|\d+|[()\[\]:;,.=#{}])", re.S)
NAME = re.compile(r"\\\S+|[A-Za-z_][\w$]*")
PLAIN = re.compile(r"[A-Za-z_][\w$]*")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}
UNREAD = {"reg", "always", "initial", "parameter", "localparam", "defparam", "supply0", "supply1", "tri", "integer",
          "genvar", "generate", "function", "task", "specify", "primitive"}


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict         # pin -> net, or None for a pin written with nothing in it
    line: int


@dataclass
class Netlist:
    path: str
    module: str
    ports: dict = field(default_factory=dict)       # name -> direction, in header order
    ranges: dict = field(default_factory=dict)      # name -> (low, high) of a vector, None for a scalar
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)     # (net, net, line)

    def bits(self, name):
        span = self.ranges[name]
        return [name] if span is None else [f"{name}[{i}]" for i in range(span[0], span[1] + 1)]


def tokens(text, path):
    out, pos, line = [], 0, 1
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise BlockSimError(f"{path}:{line}: cannot read '{text[pos:pos + 20].splitlines()[0]}'")
        if m.group(1):
            out.append((m.group(1), line))
        line += m.group(0).count("\n")
        pos = m.end()
    return out


def identifier(text):
    """A name as the netlist means it: an escaped name that needs no escape is the plain name."""
    if text.startswith("\\") and PLAIN.fullmatch(text[1:]):
        return text[1:]
    return text


class Reader:
    def __init__(self, text, path):
        self.path, self.items, self.i = path, tokens(text, path), 0

    def where(self):
        line = self.items[min(self.i, len(self.items) - 1)][1] if self.items else 1
        return f"{self.path}:{line}"

    def peek(self):
        return self.items[self.i][0] if self.i < len(self.items) else None

    def take(self, expected=None):
        if self.i >= len(self.items):
            raise BlockSimError(f"{self.path}: the file ends inside a statement")
        text = self.items[self.i][0]
        if expected is not None and text != expected:
            raise BlockSimError(f"{self.where()}: '{expected}' expected, found '{text}'")
        self.i += 1
        return text

    def name(self, what):
        text = self.take()
        if not NAME.fullmatch(text) or text in KEYWORDS | UNREAD:
            self.i -= 1
            raise BlockSimError(f"{self.where()}: {what} expected, found '{text}'")
        return identifier(text)

    def number(self):
        text = self.take()
        if not text.isdigit():
            self.i -= 1
            raise BlockSimError(f"{self.where()}: a bit index expected, found '{text}'")
        return int(text)

    def reference(self):
        """A net or a bit of a vector: (name, index or None, line)."""
        line = self.where()
        if self.peek() == "{":
            raise BlockSimError(f"{line}: a concatenation is not read")
        if self.peek() and self.peek()[0].isdigit():
            raise BlockSimError(f"{line}: constant {self.peek()} is not read; the deck ties no net to a rail")
        name = self.name("a net")
        index = None
        if self.peek() == "[":
            self.take()
            index = self.number()
            if self.peek() == ":":
                raise BlockSimError(f"{line}: a part select of {name} is not read")
            self.take("]")
        return name, index, line


def parse(text, path="netlist"):
    r = Reader(text, path)
    r.take("module")
    netlist = Netlist(path, r.name("a module name"))
    header = []
    if r.peek() == "(":
        r.take()
        while r.peek() != ")":
            header.append(r.name("a port"))
            if r.peek() != ")":
                r.take(",")
        r.take(")")
    r.take(";")
    references = []     # (instance or None, pin, reference)

    while True:
        word = r.peek()
        if word is None:
            raise BlockSimError(f"{path}: no endmodule")
        if word == "endmodule":
            r.take()
            break
        if word in ("input", "output", "inout", "wire"):
            declare(r, netlist, header)
        elif word == "assign":
            r.take()
            left = r.reference()
            r.take("=")
            right = r.reference()
            r.take(";")
            references += [(None, None, left), (None, None, right)]
            netlist.assigns.append((left, right, left[2]))
        elif word in UNREAD:
            raise BlockSimError(f"{r.where()}: a {word} statement is not read; a flat netlist holds cells and wires")
        else:
            instance = place(r)
            netlist.instances.append(instance)
            references += [(instance, pin, ref) for pin, ref in instance.pins.items() if ref is not None]
    if r.peek() is not None:
        raise BlockSimError(f"{r.where()}: text after endmodule; a flat netlist holds one module")

    missing = [p for p in header if p not in netlist.ports]
    if missing:
        raise BlockSimError(f"{path}: port {missing[0]} has no input or output line")
    for instance, pin, ref in references:
        net = resolve(netlist, ref)
        if instance is not None:
            instance.pins[pin] = net
    netlist.assigns = [(resolve(netlist, a), resolve(netlist, b), line) for a, b, line in netlist.assigns]
    names = [i.name for i in netlist.instances]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise BlockSimError(f"{path}: instance {twice[0]} is placed twice")
    return netlist


def declare(r, netlist, header):
    kind = r.take()
    span = None
    if r.peek() == "[":
        r.take()
        high = r.number()
        r.take(":")
        low = r.number()
        r.take("]")
        span = (min(low, high), max(low, high))
    while True:
        where = r.where()
        name = r.name("a net")
        if kind != "wire":
            if name not in header:
                raise BlockSimError(f"{where}: {name} is declared {kind} but is not in the module's port list")
            if name in netlist.ports:
                raise BlockSimError(f"{where}: port {name} is declared twice")
            netlist.ports[name] = kind
        elif name in netlist.ranges and name not in netlist.ports:
            raise BlockSimError(f"{where}: wire {name} is declared twice")
        if name in netlist.ranges and netlist.ranges[name] != span:
            raise BlockSimError(f"{where}: {name} is declared with two ranges")
        netlist.ranges[name] = span
        if r.peek() != ",":
            break
        r.take()
    r.take(";")


def place(r):
    where = r.where()
    cell = r.name("a cell")
    if r.peek() == "#":
        raise BlockSimError(f"{r.where()}: parameters of {cell} are not read")
    name = r.name("an instance name")
    instance = Instance(name.lstrip("\\"), cell, {}, int(where.rsplit(":", 1)[1]))
    r.take("(")
    while r.peek() != ")":
        if r.peek() != ".":
            raise BlockSimError(f"{r.where()}: {instance.name} connects a pin by position; only named pins are read")
        r.take(".")
        pin = r.name("a pin")
        if pin in instance.pins:
            raise BlockSimError(f"{r.where()}: {instance.name} connects pin {pin} twice")
        r.take("(")
        instance.pins[pin] = None if r.peek() == ")" else r.reference()
        r.take(")")
        if r.peek() != ")":
            r.take(",")
    r.take(")")
    r.take(";")
    return instance


def resolve(netlist, ref):
    name, index, where = ref
    if name not in netlist.ranges:
        raise BlockSimError(f"{where}: net {name} is not declared")
    span = netlist.ranges[name]
    if span is None:
        if index is not None:
            raise BlockSimError(f"{where}: {name} is no vector, so {name}[{index}] is no net")
        return name
    if index is None:
        raise BlockSimError(f"{where}: vector {name} is connected whole; a pin takes one bit")
    if not span[0] <= index <= span[1]:
        raise BlockSimError(f"{where}: {name}[{index}] is outside {name}[{span[1]}:{span[0]}]")
    return f"{name}[{index}]"


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise BlockSimError(f"{path}: {e}") from None
    return parse(text, str(path))


# CELLS
@dataclass
class Cell:
    name: str
    pins: dict          # signal pin -> direction, from Liberty
    ports: tuple = ()   # the extraction's subcircuit ports in order
    path: Path = None


def libraries(paths=None):
    try:
        return [kit.read(p) for p in (paths or [kit.liberty_path("typ"), PROJECT_LIBERTY])]
    except KitError as e:
        raise BlockSimError(str(e)) from None


def liberty_cell(libs, name):
    for library in libs:
        if name in library.cells:
            cell = library.cell(name)
            try:
                return Cell(name, {pin: cell.direction(pin) for pin in cell.pins})
            except KitError as e:
                raise BlockSimError(str(e)) from None
    raise BlockSimError(f"cell {name} is in none of the Liberty files {', '.join(str(l.path) for l in libs)}")


def subckt_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError:
        raise BlockSimError(f"{path}: no extraction of {name}; signoff extract signoff/yacrdl.toml {name} "
                            f"writes it") from None
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return tuple(words[2:])
    raise BlockSimError(f"{path}: no .subckt {name}")


def extraction(libs, name, extracted):
    cell = liberty_cell(libs, name)
    cell.path = Path(extracted) / f"{name}.spice"
    cell.ports = subckt_ports(cell.path, name)
    for port in cell.ports:
        if port not in cell.pins and port.upper() not in SUPPLIES:
            raise BlockSimError(f"{cell.path}: port {port} of {name} is neither a Liberty pin nor a supply "
                                f"({', '.join(SUPPLIES)})")
    missing = [pin for pin in cell.pins if pin not in cell.ports]
    if missing:
        raise BlockSimError(f"{cell.path}: {name} has no port {missing[0]}, which Liberty gives")
    return cell


@dataclass
class Circuit:
    netlist: Netlist
    instances: list             # every instance but those left out
    cells: dict                 # name -> Cell of every cell kept
    left_out: dict              # name -> count of the instances of cells with no signal pin
    nets: dict                  # net -> its representative after the assigns


def circuit(netlist, libs, extracted=EXTRACTED):
    cells, left_out, kept = {}, {}, []
    for instance in netlist.instances:
        if instance.cell not in cells:
            cell = liberty_cell(libs, instance.cell)
            if cell.pins:
                cell = extraction(libs, instance.cell, extracted)
            cells[instance.cell] = cell
        cell = cells[instance.cell]
        if not cell.pins:
            if instance.pins:
                raise BlockSimError(f"{netlist.path}:{instance.line}: {instance.name} connects pins of "
                                    f"{cell.name}, which has no signal pin")
            left_out[cell.name] = left_out.get(cell.name, 0) + 1
            continue
        for pin, net in instance.pins.items():
            if pin not in cell.pins:
                raise BlockSimError(f"{netlist.path}:{instance.line}: {instance.name} connects {pin}, which is "
                                    f"no signal pin of {cell.name}")
        for pin, direction in cell.pins.items():
            if direction != "output" and instance.pins.get(pin) is None:
                raise BlockSimError(f"{netlist.path}:{instance.line}: input {pin} of {instance.name} "
                                    f"({cell.name}) is not connected")
        kept.append(instance)

    # ASSIGNS: one node a group, named after a port where it holds one
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    port_bits = {b for p in netlist.ports for b in netlist.bits(p)}
    for a, b, _ in netlist.assigns:
        a, b = root(a), root(b)
        if a != b:
            if a in port_bits:
                a, b = b, a
            parent[a] = b

    drivers, readers = {}, {}
    for port, direction in netlist.ports.items():
        for bit in netlist.bits(port):
            (drivers if direction == "input" else readers).setdefault(root(bit), []).append(f"port {bit}")
    for instance in kept:
        for pin, net in instance.pins.items():
            if net is not None:
                side = drivers if cells[instance.cell].pins[pin] == "output" else readers
                side.setdefault(root(net), []).append(f"{instance.name}/{pin}")
    for net, names in drivers.items():
        if len(names) > 1:
            raise BlockSimError(f"{netlist.path}: net {net} is driven by {' and '.join(names)}")
    for net, names in readers.items():
        if net not in drivers:
            raise BlockSimError(f"{netlist.path}: net {net} reaches {names[0]} but nothing drives it")
    nets = {n: root(n) for n in set(parent) | set(drivers) | set(readers) | port_bits}
    used = {c for c in cells if cells[c].pins}
    return Circuit(netlist, kept, {c: cells[c] for c in sorted(used)}, dict(sorted(left_out.items())), nets)


# DECK
class Names:
    """SPICE names for netlist names: lower case, letters, digits and underscores, each taken once."""

    def __init__(self, taken=()):
        self.taken, self.given = set(taken), {}

    def __call__(self, name):
        if name not in self.given:
            base = re.sub(r"[^a-z0-9_]", "_", name.lstrip("\\").lower()) or "n"
            spice, k = base, 1
            while spice in self.taken:
                k += 1
                spice = f"{base}_{k}"
            self.taken.add(spice)
            self.given[name] = spice
        return self.given[name]


def nanoseconds(value):
    return f"{value:.6g}n"


def pwl(name, node, points):
    return f"V{name} {node} 0 PWL({' '.join(f'{nanoseconds(t)} {v}' for t, v in points)})"


def level(bit):
    return "{vdd}" if bit else "0"


def clock_points(conf, count):
    edge = conf["clock_edge_ps"] / 1000
    points = [(0, 0)]
    for n in range(1, count + 1):
        start = edge_ns(conf, n)
        points += [(start, 0), (start + edge, "{vdd}"), (start + conf["high_ns"], "{vdd}"),
                   (start + conf["high_ns"] + edge, 0)]
    return points


def word_points(conf, values):
    """A bit that takes values[w] from the input delay after clk's wth rise, values[0] from the start."""
    edge = conf["input_edge_ps"] / 1000
    points = [(0, level(values[0]))]
    for n, (before, after) in enumerate(zip(values, values[1:]), 1):
        if after != before:
            t = edge_ns(conf, n) + conf["input_delay_ns"]
            points += [(t, level(before)), (t + edge, level(after))]
    return points


def expected(word, width):
    value = 0
    for v in word:
        value ^= v
    return value & (2 ** width - 1)


@dataclass
class Probe:
    capture: list       # (CLK node, D node) of each capture flip-flop
    cells: list         # the cell of each capture flip-flop
    ck: str             # node at the stage's CK pin


def probe(circuit, nodes, conf):
    by_name = {i.name: i for i in circuit.instances}
    captures, stage = probe_names(conf)
    found, cells = [], []
    for name in captures:
        instance = by_name.get(name)
        if instance is None or instance.pins.get("CLK") is None or instance.pins.get("D") is None:
            raise BlockSimError(f"{circuit.netlist.path}: no flip-flop {name} with CLK and D to probe")
        found.append((nodes(circuit.nets[instance.pins["CLK"]]), nodes(circuit.nets[instance.pins["D"]])))
        cells.append(instance.cell)
    instance = by_name.get(stage)
    if instance is None or instance.pins.get("CK") is None:
        raise BlockSimError(f"{circuit.netlist.path}: no instance {stage} with a CK pin to probe")
    return Probe(found, cells, nodes(circuit.nets[instance.pins["CK"]]))


def check_ports(netlist, conf):
    width = conf["width"]
    inputs = [conf["clock"], conf["reset"]] + conf["inputs"]
    given = [p for p, d in netlist.ports.items() if d == "input"]
    if sorted(given) != sorted(inputs):
        raise BlockSimError(f"{netlist.path}: input ports {', '.join(given)}, while the settings drive "
                            f"{', '.join(inputs)}")
    for name in conf["inputs"]:
        if netlist.ranges[name] != (0, width - 1):
            raise BlockSimError(f"{netlist.path}: input {name} is not {width} bits from 0")
    for name in conf["outputs"]:
        if netlist.ports.get(name) != "output" or netlist.ranges[name] != (0, width - 1):
            raise BlockSimError(f"{netlist.path}: no {width}-bit output {name}")


def deck(circuit, conf, corner_name, hazard_cell):
    _, c = sim.corner(corner_name)
    netlist = circuit.netlist
    check_ports(netlist, conf)
    nodes = Names(["0", "vdd", "gnd"])
    hz = {pin: nodes(f"hz_{pin}") for pin in hazard_cell.ports if pin.upper() not in SUPPLIES}
    width, words = conf["width"], conf["words"]
    stop = stop_ns(conf)
    lines = [f"* block function check of {netlist.module} at {c['name']}; generated by python3 -m "
             f"yacrdl.blocksim, do not edit"]
    lines += sim.header(c["name"]).splitlines()[1:]
    for cell in list(circuit.cells.values()) + [hazard_cell]:
        line = f".include {cell.path.resolve()}"
        if line not in lines:
            lines.append(line)
    lines += ["", "VDD vdd 0 {vdd}"]

    # STIMULUS
    lines += ["", "* STIMULUS",
              pwl("clk", nodes(circuit.nets[conf["clock"]]), clock_points(conf, len(words) + 1)),
              pwl("rst", nodes(circuit.nets[conf["reset"]]),
                  [(0, 0), (conf["reset_release_ns"], 0),
                   (conf["reset_release_ns"] + conf["input_edge_ps"] / 1000, "{vdd}")])]
    for j, name in enumerate(conf["inputs"]):
        for i in range(width):
            net = circuit.nets[f"{name}[{i}]"]
            lines.append(pwl(f"{name}_{i}", nodes(net), word_points(conf, [w[j] >> i & 1 for w in words])))

    # BLOCK
    instances = Names()
    lines += ["", f"* BLOCK: {len(circuit.instances)} cells; left out, with no signal pin: "
                  + (", ".join(f"{n} {k}" for n, k in circuit.left_out.items()) or "none")]
    for instance in circuit.instances:
        cell = circuit.cells[instance.cell]
        ports = []
        for port in cell.ports:
            if port.upper() in SUPPLIES:
                ports.append(SUPPLIES[port.upper()])
            elif instance.pins.get(port) is None:
                ports.append(nodes(f"nc_{instance.name}_{port}"))
            else:
                ports.append(nodes(circuit.nets[instance.pins[port]]))
        lines.append(f"X{instances(instance.name)} {' '.join(ports)} {cell.name}")
    outputs = [[nodes(circuit.nets[f"{name}[{i}]"]) for i in range(width)] for name in conf["outputs"]]
    lines += [f"C{node} {node} 0 {conf['output_ff']}f" for bits in outputs for node in bits]

    # DR-26
    h = conf["hazard"]
    ck_fall = h["ck_fall_ns"]
    b_rise = ck_fall + h["b_delay_ps"] / 1000
    a_rise = b_rise + h["a_after_b_ns"]
    ck_rise = ck_fall + h["low_ns"]
    ck_edge, edge = conf["clock_edge_ps"] / 1000, conf["input_edge_ps"] / 1000
    rising = lambda t: [(0, 0), (t, 0), (t + edge, "{vdd}")]
    sources = {"CK": [(0, "{vdd}"), (ck_fall, "{vdd}"), (ck_fall + ck_edge, 0), (ck_rise, 0),
                      (ck_rise + ck_edge, "{vdd}")],
               "A": rising(a_rise), "A_N": [(0, 0)], "B": rising(b_rise), "B_N": [(0, 0)], "EI": rising(b_rise)}
    lines += ["", f"* DR-26: {hazard_cell.name} with A and A_N at 0 V while CK falls and B and EI rise"]
    for pin, points in sources.items():
        lines.append(pwl(f"hz_{pin.lower()}", hz[pin], points))
    ports = [SUPPLIES[p.upper()] if p.upper() in SUPPLIES else hz[p] for p in hazard_cell.ports]
    lines.append(f"Xhazard {' '.join(ports)} {hazard_cell.name}")
    lines += [f"Chz_x {hz['X']} 0 {h['out_ff']}f", f"Chz_xn {hz['X_N']} 0 {h['out_ff']}f",
              f"Chz_eo {hz['EO']} 0 {h['eo_ff']}f"]

    # MEASURES
    found = probe(circuit, nodes, conf)
    saved = [n for bits in outputs for n in bits] + [hz[p] for p in ("B", "X", "X_N", "EO")]
    saved += [found.ck] + [n for pair in found.capture for n in pair]
    lines += ["", ".save " + " ".join(f"v({n})" for n in dict.fromkeys(saved))]
    for w, word in enumerate(words, 1):
        at = nanoseconds(capture_ns(conf, w) + conf["read_after_ns"])
        for k, bits in enumerate(outputs):
            lines += [f".meas tran w{w}_o{k}_b{i} find v({node}) at={at}" for i, node in enumerate(bits)]
    low = conf["period_ns"] - conf["high_ns"]
    for w, word in enumerate(words, 1):
        td = nanoseconds(capture_ns(conf, w) - low / 2)
        bit = expected(word, width) >> conf["bit"] & 1
        ck_clk = found.capture[0][0]
        lines.append(f".meas tran cklead_{w} trig v({ck_clk}) val={{0.5*vdd}} rise=1 td={td} "
                     f"targ v({found.ck}) val={{0.5*vdd}} rise=1 td={td}")
        for k, (clk, d) in enumerate(found.capture):
            high = bit ^ k
            leave = f"val={{{1 - LEAVING:g}*vdd}} fall=1" if high else f"val={{{LEAVING:g}*vdd}} rise=1"
            lines += [
                f".meas tran tran{k}_{w} trig v({clk}) val={{0.2*vdd}} rise=1 td={td} "
                f"targ v({clk}) val={{0.8*vdd}} rise=1 td={td}",
                f".meas tran lead{k}_{w} trig v({clk}) val={{0.5*vdd}} rise=1 td={td} "
                f"targ v({d}) {leave} td={td}",
                f".meas tran level{k}_{w} find v({d}) when v({clk})={{0.5*vdd}} rise=1 td={td}",
            ]
    b50 = f"trig v({hz['B']}) val={{0.5*vdd}} rise=1"
    for pin, name in (("X", "x"), ("X_N", "xn"), ("EO", "eo")):
        lines += [f".meas tran hz_{name}_a find v({hz[pin]}) at={nanoseconds(a_rise)}",
                  f".meas tran hz_{name}_end find v({hz[pin]}) at={nanoseconds(ck_rise)}"]
    lines += [f".meas tran hz_eo80 {b50} targ v({hz['EO']}) val={{0.8*vdd}} rise=1",
              f".meas tran hz_x20 {b50} targ v({hz['X']}) val={{0.2*vdd}} fall=1",
              f".meas tran hz_xn20 {b50} targ v({hz['X_N']}) val={{0.2*vdd}} fall=1"]

    lines += ["", ".control", "set num_threads=1", f'echo "blocksim: corner {c["name"]}"']
    lines += [f'echo "blocksim: word {w} {" ".join(str(v) for v in word)}"' for w, word in enumerate(words, 1)]
    lines += [f'echo "blocksim: capture {k} {cell} {name}"'
              for k, (cell, name) in enumerate(zip(found.cells, probe_names(conf)[0]))]
    lines += [f'echo "blocksim: stop {nanoseconds(stop)}"',
              f"tran 10p {nanoseconds(stop)} 0 {conf['step_ps']}p",
              "let blocksim_end = time[length(time) - 1]",
              'echo "blocksim: end $&blocksim_end"',
              'echo "blocksim: done"',
              # Without quit, batch mode runs the analysis again after the control block.
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def needed_cells(netlist_path, conf, libs):
    """The cells whose extractions a run needs, from the netlist and Liberty alone: every cell with a
    signal pin, and the DR-26 cell."""
    names = dict.fromkeys(i.cell for i in read_netlist(netlist_path).instances)
    kept = [name for name in names if liberty_cell(libs, name).pins]
    return list(dict.fromkeys(kept + [conf["hazard"]["cell"]]))


def prepare(netlist_path, conf, libs, extracted):
    built = circuit(read_netlist(netlist_path), libs, extracted)
    hazard = extraction(libs, conf["hazard"]["cell"], extracted)
    missing = [pin for pin in HAZARD_PINS if pin not in hazard.pins]
    if missing:
        raise BlockSimError(f"{hazard.name} has no pin {missing[0]}, so it cannot stand for DR-26")
    return built, hazard


# RUN
def run_deck(text, folder):
    """ngspice on a deck in its own folder, one thread; returns the exit status."""
    folder = Path(folder)
    if not shutil.which("ngspice"):
        raise BlockSimError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        spiceinit = (sim.kit() / ".spiceinit").read_text()
    except (OSError, SimError) as e:
        raise BlockSimError(str(e)) from None
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with (folder / "run.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    return done.returncode


# LOG
MARK = re.compile(r"^blocksim: (corner|word|capture|stop|end|done)\b ?(.*)$")
MEASURE = r"(?:w\d+_o\d_b\d+|(?:tran|lead|level)\d_\d+|cklead_\d+|hz_[a-z0-9_]+)"
VALUE = re.compile(rf"^\s*({MEASURE})\s*=\s*(\S+)", re.I)
FAILED = re.compile(rf"^\s*\.meas\s+tran\s+({MEASURE})\s.*failed!?\s*$", re.I)
# A failed measure prints an error line of its own, which the failed line after it stands for
ERRORS = re.compile(r"^\s*error\b(?!: measure )|simulation\(s\) aborted|timestep too small", re.I)


@dataclass
class Log:
    path: str
    corner: str = None
    words: list = field(default_factory=list)
    captures: list = field(default_factory=list)    # the cell of each capture flip-flop
    stop_ns: float = None
    end_ns: float = None
    meas: dict = field(default_factory=dict)    # name -> value, or None where ngspice failed it


def number(text, where):
    try:
        return kit.number(text, where, "value")
    except KitError as e:
        raise BlockSimError(str(e)) from None


def ns_value(text, where):
    return number(text[:-1] if text.endswith("n") else text, where) * (1 if text.endswith("n") else 1e9)


def read_log(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as e:
        raise BlockSimError(f"{path}: {e}") from None
    log, done = Log(str(path)), False
    for no, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{no}"
        if ERRORS.search(line):
            raise BlockSimError(f"{where}: {line.strip()}")
        m = MARK.match(line)
        if m:
            kind, rest = m.groups()
            if kind == "corner":
                log.corner = rest.strip()
            elif kind == "word":
                parts = rest.split()
                if len(parts) < 2 or not all(p.isdigit() for p in parts) or int(parts[0]) != len(log.words) + 1:
                    raise BlockSimError(f"{where}: cannot read '{line.strip()}'")
                log.words.append([int(v) for v in parts[1:]])
            elif kind == "capture":
                parts = rest.split()
                if len(parts) != 3 or parts[0] != str(len(log.captures)):
                    raise BlockSimError(f"{where}: cannot read '{line.strip()}'")
                log.captures.append(parts[1])
            elif kind == "stop":
                log.stop_ns = ns_value(rest.strip(), where)
            elif kind == "end":
                log.end_ns = number(rest.strip(), where) * 1e9
            else:
                done = True
            continue
        m = FAILED.match(line)
        if m:
            # ngspice writes a failed measure to stderr, which can come twice; the same failure is one
            name = m.group(1).lower()
            if log.meas.setdefault(name, None) is not None:
                raise BlockSimError(f"{where}: {name} is printed twice")
            continue
        m = VALUE.match(line)
        if m:
            name = m.group(1).lower()
            if name in log.meas:
                raise BlockSimError(f"{where}: {name} is printed twice")
            log.meas[name] = None if m.group(2).lower() == "failed" else number(m.group(2), f"{where} ({name})")
    if not done or log.end_ns is None:
        raise BlockSimError(f"{path}: the log ends before 'blocksim: done'; the run did not finish")
    if log.corner is None or log.stop_ns is None or len(log.captures) != 2:
        raise BlockSimError(f"{path}: no corner, stop or two capture lines")
    if log.end_ns < log.stop_ns * (1 - 1e-9):
        raise BlockSimError(f"{path}: the transient stopped at {log.end_ns:g} ns of {log.stop_ns:g} ns")
    return log


def need(log, name):
    if name not in log.meas:
        raise BlockSimError(f"{log.path}: no measure {name}")
    if log.meas[name] is None:
        raise BlockSimError(f"{log.path}: measure {name} failed")
    return log.meas[name]


# WORDS
def captured(levels, vdd):
    """The word that levels (bit 0 first, in V) hold, and its bits as text with x for an unresolved bit."""
    bits = []
    for v in levels:
        if v <= UNRESOLVED[0] * vdd:
            bits.append("0")
        elif v >= UNRESOLVED[1] * vdd:
            bits.append("1")
        else:
            bits.append("x")
    text = "".join(reversed(bits))
    return (None if "x" in text else int(text, 2)), text


@dataclass
class Row:
    word: int
    inputs: list
    expected: int
    y: str
    y_n: str
    ok: bool


def word_rows(log, conf):
    width, vdd = conf["width"], corner_vdd(log)
    rows = []
    for w, word in enumerate(conf["words"], 1):
        want = expected(word, width)
        got = [captured([need(log, f"w{w}_o{k}_b{i}") for i in range(width)], vdd) for k in range(2)]
        ok = got[0][0] == want and got[1][0] == want ^ (2 ** width - 1)
        rows.append(Row(w, word, want, got[0][1], got[1][1], ok))
    return rows


def corner_vdd(log):
    try:
        return sim.corner(log.corner)[1]["vdd"]
    except SimError as e:
        raise BlockSimError(f"{log.path}: {e}") from None


# LEAD AND HOLD
@dataclass
class Lead:
    word: int
    capture: int        # 0 for the flip-flop of X, 1 for that of X_N
    high: int           # the level D holds at the edge
    level_v: float
    ps: float           # clk at CLK to D leaving its level
    ck_ps: float        # clk at CLK to ck at the stage's CK, for capture 0
    transition_ps: float


def leads(log, conf):
    out = []
    for w, word in enumerate(conf["words"], 1):
        bit = expected(word, conf["width"]) >> conf["bit"] & 1
        ck = need(log, f"cklead_{w}") * 1e12
        for k in range(2):
            out.append(Lead(w, k, bit ^ k, need(log, f"level{k}_{w}"), need(log, f"lead{k}_{w}") * 1e12, ck,
                            need(log, f"tran{k}_{w}") * 1e12))
    return out


def off_rail(lead, vdd):
    """Why D was not at its evaluated level at the edge, or None."""
    rail = vdd if lead.high else 0.0
    if abs(lead.level_v - rail) > LEAVING * vdd:
        return (f"D of capture {lead.capture} stood at {lead.level_v:.3f} V at the edge of word {lead.word}, "
                f"not within {LEAVING * 100:g} % of VDD of {rail:g} V")
    return None


def constraint_table(library, group):
    """A constraint table as [constrained transition][related transition] in ps, with both axes in ps."""
    name = kit.label(group)
    template = library.templates.get(kit.as_text(group.args[0])) if group.args else None
    if template is None:
        raise BlockSimError(f"{library.place(group)}: {name} names no template of the library")
    variables = [kit.simple(template, f"variable_{k}", "") for k in ("1", "2")]
    if sorted(variables) != ["constrained_pin_transition", "related_pin_transition"]:
        raise BlockSimError(f"{library.place(template)}: {name}'s template is not by constrained and related "
                            f"pin transition")
    index = []
    for k in ("index_1", "index_2"):
        found = kit.complex_values(group, k) or kit.complex_values(template, k)
        if not found or len(found[0]) != 1:
            raise BlockSimError(f"{library.place(group)}: {name} has no {k}, nor has its template")
        axis = kit.numbers(kit.as_text(found[0][0]), library.place(group, k), k)
        index.append([v * library.units.ps for v in axis])
    found = kit.complex_values(group, "values")
    if not found:
        raise BlockSimError(f"{library.place(group)}: {name} has no values")
    rows = [[v * library.units.ps for v in kit.numbers(kit.as_text(row), library.place(group, "values"), "value")]
            for row in found[0]]
    if len(rows) != len(index[0]) or any(len(r) != len(index[1]) for r in rows):
        raise BlockSimError(f"{library.place(group, 'values')}: {name} values are not {len(index[0])} rows of "
                            f"{len(index[1])}")
    if variables[0] == "related_pin_transition":
        index.reverse()
        rows = [list(column) for column in zip(*rows)]
    return index[0], index[1], rows


@dataclass
class Hold:
    cell: str
    ps: float
    related_ps: float       # the column's related pin transition
    constrained_ps: float   # the row that holds the value
    table: str              # rise_constraint or fall_constraint


def hold_time(library, cell_name, transition_ps, pin="D", related="CLK"):
    """The hold time of pin to related's rise: both tables' greatest value in the column of the first
    related pin transition at or above transition_ps."""
    try:
        cell = library.cell(cell_name)
        if pin not in cell.pins:
            raise BlockSimError(f"{library.path}: {cell_name} has no pin {pin}")
        arcs = [g for g in cell.pins[pin].get_groups("timing")
                if kit.simple(g, "timing_type") == "hold_rising" and kit.simple(g, "related_pin", "") == related]
        if len(arcs) != 1:
            raise BlockSimError(f"{library.path}: {cell_name} has {len(arcs)} hold_rising arcs from {related} "
                                f"to {pin}, one expected")
        best = None
        for table in ("rise_constraint", "fall_constraint"):
            groups = arcs[0].get_groups(table)
            if len(groups) != 1:
                raise BlockSimError(f"{library.place(arcs[0])}: the hold arc has {len(groups)} {table} tables")
            constrained, related_axis, rows = constraint_table(library, groups[0])
            column = next((j for j, r in enumerate(related_axis) if r >= transition_ps * (1 - 1e-9)), None)
            if column is None:
                raise BlockSimError(f"{library.place(groups[0])}: a {related} transition of {transition_ps:.1f} ps "
                                    f"is past the table's last, {related_axis[-1]:g} ps")
            for i, row in enumerate(rows):
                if best is None or row[column] > best.ps:
                    best = Hold(cell_name, row[column], related_axis[column], constrained[i], table)
        return best
    except KitError as e:
        raise BlockSimError(str(e)) from None


def kit_library(corner_key):
    try:
        return kit.read(kit.liberty_path(corner_key))
    except KitError as e:
        raise BlockSimError(str(e)) from None


# JUDGEMENT
PENDING = ("function", "lead")


def listed(pending):
    """(kind, corner name) of every row block:function:CORNER or block:lead:CORNER of a pending list."""
    try:
        lines = Path(pending).read_text().splitlines()
    except OSError as e:
        raise BlockSimError(f"cannot read the pending list: {e}") from None
    names = [c["name"] for c in CORNERS.values()]
    out = set()
    for line in lines:
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        parts = key.split(":")
        if parts[0] == "block" and len(parts) > 1 and parts[1] in PENDING:
            if len(parts) != 3 or parts[2] not in names:
                raise BlockSimError(f"{pending}: row key {key} is not block:{parts[1]}:CORNER with CORNER one of "
                                    f"{', '.join(names)}")
            out.add((parts[1], parts[2]))
    return out


@dataclass
class Verdict:
    corner: str
    rows: list
    leads: list
    worst: Lead             # the least lead of D
    ck: Lead                # the least lead of ck
    hold: Hold
    hazard: dict
    lead_problem: str = None


def judge_corner(log, conf, hold_of):
    """hold_of(cell, greatest CLK transition in ps) gives the cell's Hold at the log's corner; the greater
    of the two capture flip-flops' holds stands for both."""
    rows = word_rows(log, conf)
    figures = leads(log, conf)
    vdd = corner_vdd(log)
    transition = max(f.transition_ps for f in figures)
    hold = max((hold_of(cell, transition) for cell in dict.fromkeys(log.captures)), key=lambda h: h.ps)
    worst = min(figures, key=lambda f: f.ps)
    problem = next((p for p in (off_rail(f, vdd) for f in figures) if p), None)
    if problem is None and worst.ps < hold.ps:
        problem = (f"D of capture {worst.capture} leaves its level {worst.ps:.1f} ps after clk at word "
                   f"{worst.word}, within the hold time of {hold.ps:.1f} ps")
    hazard = {name: need(log, f"hz_{name}") for name in ("x_a", "xn_a", "eo_a", "x_end", "xn_end", "eo_end")}
    # A crossing that never comes is a figure of the hazard, not a fault of the run
    for name in ("eo80", "x20", "xn20"):
        if f"hz_{name}" not in log.meas:
            raise BlockSimError(f"{log.path}: no measure hz_{name}")
        hazard[name] = log.meas[f"hz_{name}"]
    return Verdict(log.corner, rows, figures, worst, min(figures, key=lambda f: f.ck_ps), hold, hazard, problem)


def table(verdict, conf):
    names, width = conf["inputs"], conf["width"]
    lines = [f"### {verdict.corner}", "",
             f"| word | {' | '.join(names)} | expected {conf['outputs'][0]} | {' | '.join(conf['outputs'])} "
             f"| result |",
             "|---" * (len(names) + 5) + "|"]
    for r in verdict.rows:
        values = " | ".join(format(v, f"0{width}b") for v in r.inputs)
        lines.append(f"| {r.word} | {values} | {format(r.expected, f'0{width}b')} | {r.y} | {r.y_n} | "
                     f"{'pass' if r.ok else 'mismatch'} |")

    # LEAD, a row a capture edge
    captures, stage = probe_names(conf)
    sense = lambda f: f"{f.ps:.1f} ({'falling' if f.high else 'rising'})"
    lines += ["", f"| word | clk to ck at {stage}/CK (ps) | clk to {captures[0]}/D leaving (ps) | "
                  f"clk to {captures[1]}/D leaving (ps) |", "|---|---|---|---|"]
    for w in range(1, len(conf["words"]) + 1):
        pair = [f for f in verdict.leads if f.word == w]
        lines.append(f"| {w} | {pair[0].ck_ps:.1f} | {sense(pair[0])} | {sense(pair[1])} |")
    worst, hold = verdict.worst, verdict.hold
    lines += ["", f"| lead of the capture, bit {conf['bit']} | ps | at |", "|---|---|---|",
              f"| clk at {captures[0]}/CLK to ck at {stage}/CK, least | {verdict.ck.ck_ps:.1f} | "
              f"word {verdict.ck.word} |",
              f"| clk at CLK to D leaving its level by {LEAVING * 100:g} % of VDD, least | {worst.ps:.1f} | word "
              f"{worst.word}, {captures[worst.capture]}/D {'falling' if worst.high else 'rising'} |",
              f"| CLK transition (20 % to 80 %), greatest | {max(f.transition_ps for f in verdict.leads):.1f} | |",
              f"| hold of {hold.cell} (hold_rising, CLK to D), {hold.table} | {hold.ps:.1f} | related "
              f"{hold.related_ps:.1f} ps, constrained {hold.constrained_ps:.1f} ps |",
              f"| lead less hold | {worst.ps - hold.ps:.1f} | {'pass' if verdict.lead_problem is None else 'fail'} |"]

    # DR-26
    z, h = verdict.hazard, conf["hazard"]
    crossing = lambda v: "not crossed" if v is None else f"{v * 1e12:.0f} ps"
    lines += ["", f"| DR-26, {h['cell']} | X (V) | X_N (V) | EO (V) |", "|---|---|---|---|",
              f"| A rising, {h['a_after_b_ns']:g} ns after B | {z['x_a']:.3f} | {z['xn_a']:.3f} | {z['eo_a']:.3f} |",
              f"| end of CK low | {z['x_end']:.3f} | {z['xn_end']:.3f} | {z['eo_end']:.3f} |",
              f"| after B rises: X, X_N to 20 %, EO to 80 % | {crossing(z['x20'])} | {crossing(z['xn20'])} | "
              f"{crossing(z['eo80'])} |"]
    return "\n".join(lines) + "\n"


def check(folder, conf, pending=None, hold_of=None):
    """Prints the tables and returns the problems; listed misses are printed as such."""
    rows = listed(pending) if pending else set()
    problems = []
    for key, c in CORNERS.items():
        path = Path(folder) / key / "run.log"
        try:
            log = read_log(path)
            if log.corner != c["name"]:
                raise BlockSimError(f"{path}: a run at {log.corner}, not {c['name']}")
            if log.words != conf["words"]:
                raise BlockSimError(f"{path}: its words are not the settings' words; run it again")
            kit_hold = lambda cell, ps: hold_time(kit_library(key), cell, ps)
            verdict = judge_corner(log, conf, hold_of or kit_hold)
        except BlockSimError as e:
            problems.append(str(e))
            continue
        print(table(verdict, conf))
        wrong = [r.word for r in verdict.rows if not r.ok]
        for kind, failed, text in (
                ("function", wrong, f"words {', '.join(map(str, wrong))} do not match"),
                ("lead", verdict.lead_problem, verdict.lead_problem)):
            if failed and (kind, c["name"]) in rows:
                print(f"blocksim: {c['name']}: {text}; a listed miss (block:{kind}:{c['name']})")
            elif failed:
                problems.append(f"{c['name']}: {text}")
            elif (kind, c["name"]) in rows:
                problems.append(f"{c['name']}: the {kind} holds: remove the pending row block:{kind}:{c['name']}")
            elif kind == "function":
                print(f"blocksim: {c['name']}: every word matched")
    return problems


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yacrdl.blocksim",
                                     description="The block's function at transistor level, from a flat netlist.")
    parser.add_argument("--settings", type=Path, default=SETTINGS)
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("cells", "deck", "run"):
        command = sub.add_parser(name)
        command.add_argument("netlist", type=Path)
        command.add_argument("--liberty", type=Path, action="append",
                             help="a Liberty file that gives the cells' pins; the kit's and the project's at typ "
                                  "unless given")
        command.add_argument("--extracted", type=Path, default=EXTRACTED)
        if name != "cells":
            command.add_argument("--out", type=Path, default=OUT)
        if name == "run":
            command.add_argument("--jobs", type=int, default=1)
            command.add_argument("--corner", choices=list(CORNERS), action="append",
                                 help="one corner to run; both unless given")
    command = sub.add_parser("check")
    command.add_argument("folder", type=Path, nargs="?", default=OUT)
    command.add_argument("--pending", type=Path)
    args = parser.parse_args(argv)

    try:
        conf = settings(args.settings)
        if args.command == "check":
            problems = check(args.folder, conf, args.pending)
            for problem in problems:
                print(f"blocksim: {problem}", file=sys.stderr)
            return 1 if problems else 0
        libs = libraries(args.liberty)
        if args.command == "cells":
            print(" ".join(needed_cells(args.netlist, conf, libs)))
            return 0
        built, hazard_cell = prepare(args.netlist, conf, libs, args.extracted)
        corners = getattr(args, "corner", None) or list(CORNERS)
        decks = {key: deck(built, conf, key, hazard_cell) for key in corners}
        if args.command == "deck":
            for key, text in decks.items():
                (args.out / key).mkdir(parents=True, exist_ok=True)
                (args.out / key / "run.sp").write_text(text)
                print(f"wrote {args.out / key / 'run.sp'}")
            return 0
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            codes = dict(zip(decks, pool.map(lambda key: run_deck(decks[key], args.out / key), decks)))
    except (BlockSimError, SimError) as e:
        print(f"blocksim: {e}", file=sys.stderr)
        return 1
    failed = [key for key, code in codes.items() if code != 0]
    for key in failed:
        print(f"blocksim: {args.out / key / 'run.log'}: ngspice exited with {codes[key]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
