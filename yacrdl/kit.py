import argparse
import bisect
import functools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString, Group, WithUnit

from yacrdl.sim import CORNERS


class KitError(Exception):
    """A Liberty file, cell, pin or table that cannot give a figure, with the reason."""


# ATTRIBUTES
def as_text(value):
    if isinstance(value, (EscapedString, ArithExpression)):
        value = value.value
    # The package reads a number with letters after it (5O for 50) as a value with a unit.
    if isinstance(value, WithUnit) and float(value.value).is_integer():
        value = f"{int(value.value)}{value.unit}"
    return re.sub(r"\\\r?\n", "", str(value))


def label(group):
    return f"{group.group_name} ({', '.join(as_text(a) for a in group.args)})"


def simple(group, name, default=None):
    """The text of the group's last simple attribute of that name."""
    found = [a.value for a in group.attributes if a.name == name and not isinstance(a.value, list)]
    return as_text(found[-1]) if found else default


def complex_values(group, name):
    """The argument lists of the group's complex attributes of that name, in file order."""
    return [a.value for a in group.attributes if a.name == name and isinstance(a.value, list)]


def syntax(error):
    if isinstance(error, UnexpectedEndOfFile) or (isinstance(error, UnexpectedToken) and error.actual is None):
        return "the file ends inside a group, which is not closed"
    if isinstance(error, UnexpectedToken):
        expected = error.expected if isinstance(error.expected, str) else f"'{''.join(error.expected)}'"
        return f"{expected.replace(' | ', ' or ')} expected, found '{''.join(error.actual)}'"
    return f"not Liberty ({error!r})"


def number(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{where}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise KitError(f"{where}: {what} '{text}' is not finite")
    return value


def numbers(text, where, what):
    return [number(part.strip(), where, what) for part in text.split(",")]


# UNITS
TIME_PS = {"ps": 1.0, "ns": 1e3, "us": 1e6}
CAP_FF = {"ff": 1.0, "pf": 1e3}
VOLT_V = {"mv": 1e-3, "v": 1.0}
POWER_NW = {"pw": 1e-3, "nw": 1.0, "uw": 1e3, "mw": 1e6, "w": 1e9}


def unit(text, where, name, table):
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", text)
    if not m or m.group(2).lower() not in table:
        raise KitError(f"{where}: {name} '{text}' is not one of {', '.join(table)}")
    return number(m.group(1), where, name) * table[m.group(2).lower()]


@dataclass
class Units:
    ps: float        # one time unit in ps
    ff: float        # one capacitive load unit in fF
    volt: float      # one voltage unit in V
    nw: float        # one leakage power unit in nW

    @property
    def fj(self):
        # Liberty gives internal power as energy per transition, in voltage_unit squared times
        # capacitive_load_unit (pJ for 1 V and 1 pF); the library header has no energy unit of its own.
        return self.volt ** 2 * self.ff


def units(library):
    root = library.root

    def read(name, table):
        value = simple(root, name)
        if value is None:
            raise KitError(f"{library.place(root)}: library has no {name}")
        return unit(value, library.place(root, name), name, table)

    cap = complex_values(root, "capacitive_load_unit")
    if not cap:
        raise KitError(f"{library.place(root)}: library has no capacitive_load_unit")
    args, where = [as_text(a) for a in cap[0]], library.place(root, "capacitive_load_unit")
    if len(args) != 2:
        raise KitError(f"{where}: capacitive_load_unit ({', '.join(args)}) is not (number, unit)")
    return Units(ps=read("time_unit", TIME_PS),
                 ff=unit(args[0] + args[1], where, "capacitive_load_unit", CAP_FF),
                 volt=read("voltage_unit", VOLT_V),
                 nw=read("leakage_power_unit", POWER_NW))


# TABLES
SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXES = ("total_output_net_capacitance",)


@dataclass
class Table:
    name: str
    where: object    # Place of the table group
    slew: list       # ps
    load: list       # fF
    values: list     # [slew][load], library units

    def at(self, slew_ps, load_ff):
        # Name the table only on failure, so that its line is not looked up for every point.
        try:
            i, t = locate(self.slew, slew_ps, "input slew", "ps")
            j, u = locate(self.load, load_ff, "load", "fF")
        except KitError as e:
            raise KitError(f"{self.where}: {self.name}: {e}") from None
        v = self.values
        return ((1 - t) * (1 - u) * v[i][j] + (1 - t) * u * v[i][j + 1]
                + t * (1 - u) * v[i + 1][j] + t * u * v[i + 1][j + 1])


def locate(axis, x, what, unit_name):
    # Allow for rounding in the unit scaling only, so a node given in ps or fF still reads.
    slack = 1e-9 * (axis[-1] - axis[0])
    if not axis[0] - slack <= x <= axis[-1] + slack:
        raise KitError(f"{what} {x:g} {unit_name} is outside the table, "
                       f"{axis[0]:g} to {axis[-1]:g} {unit_name}; the reader does not extrapolate")
    x = min(max(x, axis[0]), axis[-1])
    k = min(bisect.bisect_right(axis, x) - 1, len(axis) - 2)
    return k, (x - axis[k]) / (axis[k + 1] - axis[k])


# LINE NUMBERS
# The package keeps no positions, so the group headers are found in the text and paired in file order
# with the parsed groups, and an attribute is looked for between its group's header and the next one.
# Messages give the file alone when the pairing fails.
HEADER = re.compile(r'"[^"\\]*(?:\\.[^"\\]*)*"|/\*.*?\*/|//[^\n]*|#[^\n]*'
                    r'|([A-Za-z_][\w.]*)\s*\((?:[^(){};"]|"[^"\\]*(?:\\.[^"\\]*)*")*\)\s*\{'
                    r'|[\w.]+|[^"/#\w.]+', re.S)


def walk(group):
    yield group
    for child in group.groups:
        yield from walk(child)


@dataclass(eq=False, repr=False)
class Place:
    library: "Library"
    group: Group
    name: str = None     # attribute within the group
    row: int = 0         # argument of a complex attribute

    def __str__(self):
        return self.library.where(self.group, self.name, self.row)

    __repr__ = __str__


class Library:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as e:
            raise KitError(f"{self.path}: {e}") from None
        if not self.text.strip():
            raise KitError(f"{self.path}: 0 library groups, one expected")
        # The package counts lines from 0.
        try:
            self.tops = parse_multi_liberty(self.text)
        except ExceptionWithLineNum as e:
            raise KitError(f"{self.path}:{e.line_num + 1}: {syntax(e.e)}") from None
        except LibertyParserError as e:
            raise KitError(f"{self.path}: {syntax(e)}") from None
        libs = [g for g in self.tops if g.group_name == "library"]
        if len(libs) != 1:
            raise KitError(f"{self.path}: {len(libs)} library groups, one expected")
        self.root = libs[0]
        self.name = as_text(self.root.args[0]) if self.root.args else ""
        self.units = units(self)
        value, where = self.attribute(self.root, "nom_voltage")
        self.vdd = number(value, where, "nom_voltage") * self.units.volt
        self.templates = {as_text(g.args[0]): g for g in self.root.groups
                          if g.group_name in ("lu_table_template", "power_lut_template") and g.args}
        self.cells = {as_text(g.args[0]): g for g in self.root.get_groups("cell") if g.args}

    def place(self, group, name=None, row=0):
        return Place(self, group, name, row)

    def attribute(self, group, name):
        value = simple(group, name)
        if value is None:
            raise KitError(f"{self.place(group)}: {label(group)} has no {name}")
        return value, self.place(group, name)

    @functools.cached_property
    def headers(self):
        found = [m for m in HEADER.finditer(self.text) if m.group(1)]
        groups = [g for top in self.tops for g in walk(top)]
        if [m.group(1) for m in found] != [g.group_name for g in groups]:
            return {}
        stops = [m.start() for m in found[1:]] + [len(self.text)]
        return {id(g): (m.start(), m.end(), stop) for g, m, stop in zip(groups, found, stops)}

    @functools.cached_property
    def line_starts(self):
        return [0] + [m.end() for m in re.finditer("\n", self.text)]

    def where(self, group, name=None, row=0):
        if id(group) not in self.headers:
            return str(self.path)
        offset, position, stop = self.headers[id(group)]
        found = re.compile(rf"\b{re.escape(name)}\s*[:(]").search(self.text, position, stop) if name else None
        if found:
            offset, position = found.start(), found.end()
            for arg in (complex_values(group, name) or [[]])[0][:row + 1]:
                quoted = f'"{arg.value}"' if isinstance(arg, EscapedString) else None
                at = self.text.find(quoted, position, stop) if quoted else -1
                if at < 0:
                    break
                offset, position = at, at + len(quoted)
        return f"{self.path}:{bisect.bisect_right(self.line_starts, offset)}"

    def cell(self, name):
        if name not in self.cells:
            raise KitError(f"{self.path}: no cell {name}")
        return Cell(self, self.cells[name])

    def table(self, group):
        name = label(group)
        template_name = as_text(group.args[0]) if group.args else None
        if template_name not in self.templates:
            raise KitError(f"{self.place(group)}: {name} names no template of the library")
        template = self.templates[template_name]
        axes = []
        for k in ("1", "2"):
            variable = simple(template, f"variable_{k}", "")
            if variable in SLEW_AXES:
                axes.append("slew")
            elif variable in LOAD_AXES:
                axes.append("load")
            else:
                raise KitError(f"{self.place(template)}: template {template_name} variable_{k} '{variable}' "
                               f"is neither input slew nor output load")
        if sorted(axes) != ["load", "slew"]:
            raise KitError(f"{self.place(template)}: template {template_name} has no slew and load pair")

        index = []
        for k in ("index_1", "index_2"):
            holder = group if complex_values(group, k) else template
            found = complex_values(holder, k)
            if not found or len(found[0]) != 1:
                raise KitError(f"{self.place(group)}: {name} has no {k}, nor has its template")
            where = self.place(holder, k)
            axis = numbers(as_text(found[0][0]), where, k)
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise KitError(f"{where}: {name} {k} is not at least two rising values")
            index.append(axis)

        found = complex_values(group, "values")
        if not found:
            raise KitError(f"{self.place(group)}: {name} has no values")
        rows = [numbers(as_text(row), self.place(group, "values", k), f"{name} value")
                for k, row in enumerate(found[0])]
        if len(rows) != len(index[0]) or any(len(r) != len(index[1]) for r in rows):
            raise KitError(f"{self.place(group, 'values')}: {name} values are not "
                           f"{len(index[0])} rows of {len(index[1])}")
        if axes[0] == "load":
            index.reverse()
            rows = [list(column) for column in zip(*rows)]
        return Table(name, self.place(group), [s * self.units.ps for s in index[0]],
                     [c * self.units.ff for c in index[1]], rows)


@dataclass
class Arc:
    pin: str
    when: str
    group: Group

    def label(self, output):
        return f"{self.pin}->{output}" + (f" when {self.when}" if self.when else "")


class Cell:
    def __init__(self, library, group):
        self.library, self.group, self.name = library, group, as_text(group.args[0])
        self.pins = {}
        for pin in group.get_groups("pin"):
            for name in pin.args:
                self.pins[as_text(name)] = pin

    @property
    def area(self):
        value, where = self.library.attribute(self.group, "area")
        return number(value, where, "area")

    def direction(self, pin):
        return self.library.attribute(self.pins[pin], "direction")[0]

    def output(self):
        outputs = [p for p in self.pins if self.direction(p) == "output"]
        if len(outputs) != 1:
            raise KitError(f"{self.library.place(self.group)}: cell {self.name} has {len(outputs)} output pins, "
                           f"one expected")
        return outputs[0]

    def input_cap(self, pin):
        """The capacitance seen while the pin rises, the edge on which its driver draws from VDD, in fF."""
        if pin not in self.pins or self.direction(pin) != "input":
            raise KitError(f"{self.library.place(self.group)}: cell {self.name} has no input pin {pin}")
        for name in ("rise_capacitance", "capacitance"):
            value = simple(self.pins[pin], name)
            if value is not None:
                return number(value, self.library.place(self.pins[pin], name), name) * self.library.units.ff
        raise KitError(f"{self.library.place(self.pins[pin])}: pin {pin} of {self.name} has no capacitance")

    def arcs(self, kind):
        """The output pin's timing or internal_power groups, one arc per related input pin."""
        out = self.output()
        found = []
        for group in self.pins[out].get_groups(kind):
            where = self.library.place(group)
            related = simple(group, "related_pin", "").split()
            if not related:
                raise KitError(f"{where}: {kind} of {self.name} has no related_pin")
            when = simple(group, "when", "")
            for pin in related:
                if pin not in self.pins or self.direction(pin) != "input":
                    raise KitError(f"{where}: related_pin {pin} is not an input of {self.name}")
                found.append(Arc(pin, when, group))
        if not found:
            raise KitError(f"{self.library.place(self.pins[out])}: pin {out} of {self.name} has no {kind} group")
        return found

    def table(self, arc, name):
        tables = arc.group.get_groups(name)
        if len(tables) != 1:
            raise KitError(f"{self.library.place(arc.group)}: arc {arc.label(self.output())} of {self.name} "
                           f"has {len(tables)} {name} tables, one expected")
        return self.library.table(tables[0])

    def leakage(self):
        """The worst leakage over the cell's states in nW, and its state."""
        states = self.group.get_groups("leakage_power")
        if not states:
            raise KitError(f"{self.library.place(self.group)}: cell {self.name} has no leakage_power state")
        worst = None
        for state in states:
            value, where = self.library.attribute(state, "value")
            nw = number(value, where, "leakage_power value") * self.library.units.nw
            if worst is None or nw > worst[0]:
                worst = (nw, simple(state, "when", ""))
        return worst


# FIGURES
TIMING_TYPES = {"combinational": ("cell_rise", "cell_fall"), "combinational_rise": ("cell_rise",),
                "combinational_fall": ("cell_fall",)}


def energy_arcs(cell):
    """The internal power groups to average: each pin's state-dependent groups, or its default group
    when it has none. The kit's default group repeats one of the states, so counting it as well would
    weigh that state twice."""
    arcs = cell.arcs("internal_power")
    chosen = []
    for pin in dict.fromkeys(a.pin for a in arcs):
        own = [a for a in arcs if a.pin == pin]
        states = [a for a in own if a.when]
        chosen += states or own
    return chosen


def figures(library, cell_name, load_ff, slew_ps):
    cell = library.cell(cell_name)
    out = cell.output()

    # DELAY, worst over every arc
    worst = {}
    for arc in cell.arcs("timing"):
        timing_type = simple(arc.group, "timing_type", "combinational")
        if timing_type not in TIMING_TYPES:
            raise KitError(f"{library.place(arc.group)}: timing_type {timing_type} of {cell_name} is not read")
        for name in TIMING_TYPES[timing_type]:
            ps = cell.table(arc, name).at(slew_ps, load_ff) * library.units.ps
            if name not in worst or ps > worst[name][0]:
                worst[name] = (ps, arc.label(out))
    for name in ("cell_rise", "cell_fall"):
        if name not in worst:
            raise KitError(f"{library.place(cell.group)}: {cell_name} has no {name} arc")
    rise, fall = worst["cell_rise"], worst["cell_fall"]
    delay = max((rise, "rise"), (fall, "fall"), key=lambda e: e[0][0])

    # ENERGY per evaluation
    # The internal energy is the mean over the single-input transitions, as the CRDL bench reports
    # the mean over its input vectors. Each transition adds its own input pin's charge.
    arcs = energy_arcs(cell)
    internal = sum(cell.table(a, "rise_power").at(slew_ps, load_ff)
                   + cell.table(a, "fall_power").at(slew_ps, load_ff) for a in arcs) / (2 * len(arcs))
    # The kit's internal energy does not hold the load's charge. It stays within a few fJ from 1 fF to
    # 300 fF, where the load alone would take 0.43 pJ a rising edge at 1.2 V, so the load term is added.
    internal_fj = internal * library.units.fj
    load_fj = load_ff * library.vdd ** 2 / 2
    input_fj = sum(cell.input_cap(a.pin) for a in arcs) / len(arcs) * library.vdd ** 2 / 2
    leakage_nw, leakage_state = cell.leakage()

    return {
        "cell": cell_name,
        "library": library.name,
        "vdd_v": library.vdd,
        "load_ff": load_ff,
        "slew_ps": slew_ps,
        "delay_ps": delay[0][0],
        "delay_arc": f"{delay[0][1]}, output {delay[1]}",
        "rise_ps": rise[0],
        "rise_arc": rise[1],
        "fall_ps": fall[0],
        "fall_arc": fall[1],
        "energy_fj": internal_fj + load_fj + input_fj,
        "energy_internal_fj": internal_fj,
        "energy_load_fj": load_fj,
        "energy_input_fj": input_fj,
        "energy_arcs": "; ".join(a.label(out) for a in arcs),
        "area_um2": cell.area,
        "leakage_nw": leakage_nw,
        "leakage_state": leakage_state,
    }


# KIT FILES
def liberty_path(corner):
    if corner not in CORNERS:
        raise KitError(f"no corner '{corner}'; the corners are {', '.join(CORNERS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it names the folder that holds ihp-sg13g2")
    path = Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                f"sg13g2_stdcell_{CORNERS[corner]['name']}.lib")
    if not path.is_file():
        raise KitError(f"{path}: no Liberty file for corner {corner}")
    return path


@functools.lru_cache(maxsize=8)
def cached(path, stamp):
    return Library(path)


def read(path):
    path = Path(path)
    try:
        stamp = path.stat().st_mtime_ns
    except OSError as e:
        raise KitError(f"{path}: {e}") from None
    return cached(path, stamp)


def kit_figures(cell, corner, load_ff, slew_ps):
    library = read(liberty_path(corner))
    c = CORNERS[corner]
    if library.name != f"sg13g2_stdcell_{c['name']}":
        raise KitError(f"{library.path}: library {library.name}, expected sg13g2_stdcell_{c['name']}")
    if abs(library.vdd - c["vdd"]) > 1e-9:
        raise KitError(f"{library.path}: nom_voltage {library.vdd} V, while corner {corner} runs at {c['vdd']} V")
    return {"corner": corner, **figures(library, cell, load_ff, slew_ps)}


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yacrdl.kit",
                                     description="A kit cell's delay, energy, area and leakage from its Liberty.")
    parser.add_argument("cell")
    parser.add_argument("corner", choices=list(CORNERS))
    parser.add_argument("load_ff", type=float)
    parser.add_argument("slew_ps", type=float)
    args = parser.parse_args(argv)
    try:
        result = kit_figures(args.cell, args.corner, args.load_ff, args.slew_ps)
    except KitError as e:
        print(f"kit: {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
