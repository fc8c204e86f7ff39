"""Liberty for the precharged cells, from ngspice on the netlist that `signoff extract` writes."""
import argparse
import bisect
import functools
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from yacrdl import sim

SIGNOFF = Path("signoff/yacrdl.toml")
RISE_PCT, FALL_PCT = 80, 20
# Edges of the vector steps, as signoff's benches draw them.
STEP_EDGE_NS = 0.0167
# An output that starts between the thresholds (at the precharge level) has no 20 % to 80 % time;
# its slew is the time it takes over the last 15 % of VDD before its threshold, scaled to 60 %.
NEAR_PCT = 15


class CharError(Exception):
    """A characterisation that cannot run or whose listing cannot be read, with the reason."""


class EarlyCrossing(CharError):
    """The output passed its threshold before the input reached its own (DR-2)."""


# CONFIGURATION

@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    vectors: list
    step_ns: float
    slews_ns: list
    loads_pf: list
    energy_load_pf: float
    max_step_ps: float
    specify_point: list
    function: dict
    x_function: dict
    leakage: list
    hold_steps: int
    sources: "Sources" = None
    ck_high_ns: float = 0.0
    ck_low_ns: float = 0.0
    area_um2: float = 0.0


@dataclass
class Sources:
    pins: list          # pass-transistor sources
    gates: list         # rails on the pass-transistor gates
    driver: str         # kit cell that drives a source pin
    low_pf: float
    high_pf: float
    steps: int
    level_pct: float    # the precharge level a source falls from, % of VDD


def _load(path):
    try:
        with Path(path).open("rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CharError(f"{path}: {e}")


def family(cell):
    return re.sub(r"_\d+$", "", cell)


def read_cell(name, signoff=SIGNOFF, root="."):
    """The cell's characterisation settings, with its ports and vectors from signoff's cell entry."""
    root = Path(root)
    conf = _load(root / signoff)
    entries = [c for c in conf.get("cell", []) if c.get("name") == name]
    if not entries:
        raise CharError(f"{signoff}: no [[cell]] entry for {name}")
    entry = entries[0]
    for key in ("ports", "vectors", "step_ns"):
        if key not in entry:
            raise CharError(f"{signoff}: the entry of {name} has no {key}")
    path = root / "cells" / family(name) / "liberty.toml"
    own = _load(path).get(name)
    if own is None:
        raise CharError(f"{path}: no [{name}] table")
    need = ("slews_ns", "loads_pf", "energy_load_pf", "max_step_ps", "specify_point", "function",
            "x_function", "leakage")
    missing = [k for k in need if k not in own]
    if missing:
        raise CharError(f"{path}: [{name}] has no {', '.join(missing)}")
    for key in ("slews_ns", "loads_pf"):
        axis = own[key]
        if len(axis) < 2 or any(not isinstance(v, (int, float)) or v <= 0 for v in axis) \
                or sorted(set(axis)) != list(axis):
            raise CharError(f"{path}: {key} must hold at least two rising positive values")
    i, j = own["specify_point"]
    if not (0 <= i < len(own["slews_ns"]) and 0 <= j < len(own["loads_pf"])):
        raise CharError(f"{path}: specify_point {own['specify_point']} lies outside the grid")
    ports = entry["ports"].split()
    outputs = list(own["function"])
    inputs = [p for p in ports if p not in outputs and p not in ("VDD", "VSS")]
    cell = Cell(name=name, ports=ports, inputs=inputs, outputs=outputs, vectors=list(entry["vectors"]),
                step_ns=float(entry["step_ns"]), slews_ns=list(own["slews_ns"]),
                loads_pf=list(own["loads_pf"]), energy_load_pf=float(own["energy_load_pf"]),
                max_step_ps=float(own["max_step_ps"]), specify_point=[i, j],
                function=dict(own["function"]), x_function=dict(own["x_function"]),
                leakage=list(own["leakage"]["states"]), hold_steps=int(own["leakage"]["hold_steps"]))
    cell.sources = read_sources(own, path, inputs)
    phases = _load(root / "cells" / family(name) / "ck_phases.toml").get(name)
    if phases is None:
        raise CharError(f"cells/{family(name)}/ck_phases.toml: no [{name}] entry")
    cell.ck_high_ns, cell.ck_low_ns = float(min(phases["high_ns"])), float(min(phases["low_ns"]))
    return cell


def read_sources(own, path, inputs):
    table = own.get("sources")
    if not isinstance(table, dict):
        raise CharError(f"{path}: no sources table")
    keys = {"pins": list, "gates": list, "driver": str, "low_pf": (int, float), "high_pf": (int, float),
            "steps": int, "level_pct": (int, float)}
    for key, kind in keys.items():
        if key not in table:
            raise CharError(f"{path}: sources has no {key}")
        if not isinstance(table[key], kind) or isinstance(table[key], bool):
            raise CharError(f"{path}: sources.{key} = {table[key]!r} is of the wrong kind")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise CharError(f"{path}: sources has unknown keys {', '.join(unknown)}")
    for key in ("pins", "gates"):
        if not table[key] or any(p not in inputs for p in table[key]):
            raise CharError(f"{path}: sources.{key} must name input pins")
    if set(table["pins"]) & set(table["gates"]):
        raise CharError(f"{path}: a pin cannot be both a source and a gate")
    if not 0 < table["low_pf"] < table["high_pf"]:
        raise CharError(f"{path}: sources needs 0 < low_pf < high_pf")
    if table["steps"] < 1:
        raise CharError(f"{path}: sources.steps must be a count of at least 1")
    if not 0 < table["level_pct"] < 100:
        raise CharError(f"{path}: sources.level_pct must lie between 0 and 100")
    for key in ("pins", "gates"):
        if len(table[key]) != 2:
            raise CharError(f"{path}: sources.{key} must name one dual-rail pair")
    return Sources(pins=list(table["pins"]), gates=list(table["gates"]), driver=table["driver"],
                   low_pf=float(table["low_pf"]), high_pf=float(table["high_pf"]), steps=table["steps"],
                   level_pct=float(table["level_pct"]))


# LOGIC

def evaluate(expr, state):
    """A Liberty boolean expression (! & | ^, parentheses) at a state of 0s and 1s."""
    text = expr
    for name in sorted(state, key=len, reverse=True):
        text = re.sub(rf"\b{re.escape(name)}\b", str(int(state[name])), text)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    if re.search(r"[A-Za-z_]", text.replace("not", "").replace("and", "").replace("or", "")):
        raise CharError(f"'{expr}' names a pin that is not an input")
    if "^" in text:
        raise CharError(f"'{expr}': write ^ as &, | and !")
    try:
        return int(bool(eval(text, {"__builtins__": {}})))
    except SyntaxError:
        raise CharError(f"'{expr}' is no boolean expression")


def output_value(cell, pin, state):
    """0, 1, or None where the output sits at its precharge level."""
    if pin in cell.x_function and evaluate(cell.x_function[pin], state):
        return None
    return evaluate(cell.function[pin], state)


def parse_step(step, inputs):
    """'A=1 B=0' -> {A: 1, B: 0}; a '?' that signoff reads as 'not judged' is dropped."""
    values = {}
    for word in step.replace("?", " ").split():
        m = re.fullmatch(r"(\w+)=([01])", word)
        if not m or m.group(1) not in inputs:
            raise CharError(f"vector step '{step}': '{word}' is not INPUT=0 or INPUT=1")
        values[m.group(1)] = int(m.group(2))
    return values


def states(cell):
    """The input state after each vector step; every input starts at 0."""
    state = {p: 0 for p in cell.inputs}
    out = []
    for step in cell.vectors:
        state = dict(state, **parse_step(step, cell.inputs))
        out.append(state)
    if not out or out[0].get("CK") != 1:
        raise CharError(f"{cell.name}: the vectors must start with CK high")
    return out


@dataclass
class Event:
    index: int          # vector step of the measured edge
    start: int          # first step that the run replays
    pin: str
    rising: bool
    before: dict
    after: dict
    edges: dict = field(default_factory=dict)   # output -> (rising, from_precharge)
    lead: list = field(default_factory=list)    # steps replayed ahead of start


def where_of(cell, event):
    """Where a run's edge lies, for messages: its vector step, or the falling-source stimulus."""
    if event.index:
        return f"step {event.index}"
    gate = next(g for g in cell.sources.gates if event.after[g])
    return f"the falling-source run with {gate} high"


def rise_before(seq, k):
    """The last step at or before k that raises CK (step 0 starts high)."""
    for j in range(k, 0, -1):
        if seq[j]["CK"] == 1 and seq[j - 1]["CK"] == 0:
            return j
    return 0


def events(cell):
    """Every step that moves exactly one input, with the output edges the functions give."""
    seq = states(cell)
    found = []
    for k in range(1, len(seq)):
        before, after = seq[k - 1], seq[k]
        moved = [p for p in cell.inputs if before[p] != after[p]]
        if len(moved) != 1:
            continue
        e = Event(index=k, start=replay_start(seq, k), pin=moved[0], rising=bool(after[moved[0]]),
                  before=before, after=after, lead=lead(seq, k))
        for out in cell.outputs:
            old, new = output_value(cell, out, before), output_value(cell, out, after)
            if new is not None and new != old:
                e.edges[out] = (bool(new), old is None)
        found.append(e)
    return found


def replay_start(seq, k):
    """A run replays from the step before the last CK rise ahead of step k, so that the precharge
    it measures from lasts one step, as in signoff's runs."""
    return max(rise_before(seq, k - 1) - 1, 0)


def lead(seq, k):
    """The steps a run replays ahead of step 0.

    Step k ahead of the vectors' first CK rise would otherwise start from the operating point of a
    precharge that no evaluation came before (X and X_N near 75 % of VDD, not 50 to 60 %), so its run
    replays the vectors' last evaluation and precharge first. Their last state must be their first."""
    if rise_before(seq, k - 1) > 0:
        return []
    if seq[-1] != seq[0]:
        raise CharError("the vectors must end in the state they start in, since the steps ahead of "
                        "the first CK rise replay their last evaluation")
    last = rise_before(seq, len(seq) - 1)
    if last < 2:
        raise CharError("the vectors have no evaluation ahead of a CK rise")
    return list(range(last - 1, len(seq) - 1))


def when(cell, state, pin):
    """The side state of an arc as a Liberty condition."""
    return "&".join(p if state[p] else f"!{p}" for p in cell.inputs if p != pin)


# DECKS

def pwl(points):
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def held(values, step_ns):
    """PWL points of a source that holds values[n] through step n and moves between steps in
    STEP_EDGE_NS; returns them and the last value."""
    level = values[0]
    points = [(0, level)]
    for n, new in enumerate(values[1:], start=1):
        if new != level:
            t = n * step_ns
            points += [(t - STEP_EDGE_NS / 2, level), (t + STEP_EDGE_NS / 2, new)]
            level = new
    return points, level


def run_lines(cell, load_pf, stop_ns, max_step_ps, probes=()):
    """The loads on every output, the transient and the listing of a characterisation run."""
    lines = [f"cload_{out.lower()} {out} 0 {load_pf}p" for out in cell.outputs]
    probes = [f"v({p})" for p in cell.inputs + cell.outputs] + \
             [f"i(v{p.lower()})" for p in cell.inputs] + ["i(vvdd)"] + list(probes)
    return lines + [".control", "set wr_singlescale", "set wr_vecnames",
                    f"tran 1p {stop_ns:.6g}n 0 {max_step_ps}p",
                    f"wrdata run.txt {' '.join(probes)}", "quit", ".endc", ".end"]


def deck(cell, event, vdd, slew_ns, load_pf, max_step_ps, extra_steps=1, driver=None):
    """A run that replays steps event.lead, event.start .. event.index - 1 and then the measured edge.
    With a driver (a kit cell's name), the event's pin is driven by it from the node DRIVE."""
    seq = states(cell)
    steps = event.lead + list(range(event.start, event.index))
    t_edge = len(steps) * cell.step_ns
    ramp = slew_ns / 0.6
    stop = t_edge + extra_steps * cell.step_ns
    lines = [f"* {cell.name}: {event.pin} {'rise' if event.rising else 'fall'} at step {event.index}"]
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines.append(f"vvdd VDD 0 {vdd}")
    lines.append("vvss VSS 0 0")
    for p in cell.inputs:
        points, level = held([seq[k][p] * vdd for k in steps], cell.step_ns)
        if p == event.pin:
            new = event.after[p] * vdd
            points += [(t_edge, level), (t_edge + ramp, new)]
        node = "DRIVE" if driver and p == event.pin else p
        lines.append(f"v{p.lower()} {node} 0 pwl({pwl(points)})")
    if driver:
        lines.append(driver_line(driver, "DRIVE", event.pin))
    lines += run_lines(cell, load_pf, stop, max_step_ps, ["v(DRIVE)"] if driver else [])
    return "\n".join(lines) + "\n", t_edge, ramp


def leakage_deck(cell, state_text, vdd, load_pf, max_step_ps):
    """Holds the first vector state that equals state_text (other inputs 0) for hold_steps steps."""
    target = parse_step(state_text, cell.inputs)
    seq = states(cell)
    for k, s in enumerate(seq):
        if all(s[p] == target.get(p, 0) for p in cell.inputs):
            break
    else:
        raise CharError(f"{cell.name}: no vector step reaches the leakage state '{state_text}'")
    hold = Event(index=k + 1, start=replay_start(seq, k + 1) if k else 0, pin="", rising=True,
                 before=seq[k], after=seq[k])
    text, t_edge, _ = deck(cell, hold, vdd, 0.1, load_pf, max_step_ps, extra_steps=cell.hold_steps)
    return text, t_edge, seq[k], hold


# FALLING SOURCES
# A source pair that a CRDL stage drives sits at the precharge level while CK is high and after CK
# falls, and leaves it one rail up and one down once that stage evaluates, after the stage it feeds has
# opened a gate rail (DR-20). The vectors raise data rails from 0 V only, so these runs set their
# own stimulus: the source rails at the level, a gate rail up, then one source down and the other up.

def source_falls(cell):
    """An event for each source pin and gate rail: the source falls with the gate high, and the output
    it passes, the one the function gives 0, falls with it."""
    pins, gates = cell.sources.pins, cell.sources.gates
    found = []
    for pin in pins:
        for gate in gates:
            after = {p: 0 for p in cell.inputs} | {pin: 0, pins[1 - pins.index(pin)]: 1, gate: 1}
            low = [out for out in cell.outputs if output_value(cell, out, after) == 0
                   and output_value(cell, out, after | {pin: 1, pins[1 - pins.index(pin)]: 0}) == 1]
            if len(low) != 1:
                raise CharError(f"{cell.name}: {pin} falling with {gate} high moves {len(low)} outputs, "
                                "not one")
            before = dict(after, **{pin: 1})
            found.append(Event(index=0, start=0, pin=pin, rising=False, before=before, after=after,
                               edges={low[0]: (False, True)}))
    return found


def fall_deck(cell, event, vdd, slew_ns, load_pf, max_step_ps):
    """A falling source from the precharge level, a step after its gate rail rose. Steps of
    cell.step_ns: CK high with every data rail at the level; CK low; an evaluation of the same vector at
    the rails; CK high with the rails back at the level, as a CRDL driver gives them; CK low; the gate
    rail up and the other gate rail down; then the measured edge: the source falls from the level to 0 V
    and its complement rises to VDD, both at the slope of a full swing whose 20 % to 80 % time is the
    slew. Returns the deck, the edge's start and the source's ramp, in ns."""
    pins, gates = cell.sources.pins, cell.sources.gates
    pin = event.pin
    comp = pins[1 - pins.index(pin)]
    gate = next(g for g in gates if event.after[g])
    level = vdd * cell.sources.level_pct / 100
    rails = {gate: vdd, gates[1 - gates.index(gate)]: 0.0, pin: 0.0, comp: vdd}
    at_level = {p: level for p in pins + gates}
    steps = [{"CK": vdd, **at_level}, {"CK": 0.0, **at_level}, {"CK": 0.0, **rails},
             {"CK": vdd, **at_level}, {"CK": 0.0, **at_level},
             {"CK": 0.0, **at_level, gate: vdd, gates[1 - gates.index(gate)]: 0.0}]
    t_edge = len(steps) * cell.step_ns
    full = slew_ns / ((RISE_PCT - FALL_PCT) / 100)
    ramp = full * cell.sources.level_pct / 100
    lines = [f"* {cell.name}: {pin} falls from {cell.sources.level_pct:g} % of VDD with {gate} high"]
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines.append(f"vvdd VDD 0 {vdd}")
    lines.append("vvss VSS 0 0")
    for p in cell.inputs:
        points, value = held([st.get(p, 0.0) for st in steps], cell.step_ns)
        if p == pin:
            points += [(t_edge, value), (t_edge + ramp, 0.0)]
        elif p == comp:
            points += [(t_edge, value), (t_edge + full - ramp, vdd)]
        lines.append(f"v{p.lower()} {p} 0 pwl({pwl(points)})")
    lines += run_lines(cell, load_pf, t_edge + cell.step_ns, max_step_ps)
    return "\n".join(lines) + "\n", t_edge, ramp


# LISTINGS AND MEASURES

def read_listing(path):
    """wrdata with vector names: a header line, then rows of numbers, one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no listing")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise CharError(f"{path}: the first line is no header of vector names")
    names = header[1:]
    columns = {n: [] for n in ["time"] + names}
    for n, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise CharError(f"{path}:{n}: {len(words)} columns where the header has {len(header)}")
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise CharError(f"{path}:{n}: '{line.strip()[:40]}' is not a row of numbers")
        for key, word, v in zip(["time"] + names, words, row):
            if not math.isfinite(v):
                raise CharError(f"{path}:{n}: '{word}' in {key} is not a finite number")
            columns[key].append(v)
    if len(columns["time"]) < 2:
        raise CharError(f"{path}: fewer than two rows")
    return {k.lower(): v for k, v in columns.items()}


def crossing(t, v, level, rising, after=None):
    """First time at or after `after` at which v crosses level in the given sense, interpolated."""
    for k in range(1, len(t)):
        if after is not None and t[k] < after:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
    return None


def value_at(t, v, time):
    # ngspice ends a run within rounding of its stop time
    if time >= t[-1]:
        if time - t[-1] > 1e-12:
            raise CharError(f"no sample at {time * 1e9:.4g} ns")
        return v[-1]
    k = max(bisect.bisect_left(t, time), 1)
    if t[k] == t[k - 1]:
        return v[k]
    return v[k - 1] + (v[k] - v[k - 1]) * (time - t[k - 1]) / (t[k] - t[k - 1])


def delay(t, vin, vout, vdd, in_rising, out_rising, t_edge):
    """Input threshold to output threshold, with the output's slew, in seconds.

    A run is an error when the output has already passed its threshold when the edge starts, crosses
    it before the input does, or never crosses it."""
    in_level = vdd * (RISE_PCT if in_rising else FALL_PCT) / 100
    out_level = vdd * (RISE_PCT if out_rising else FALL_PCT) / 100
    trigger = crossing(t, vin, in_level, in_rising, after=t_edge)
    if trigger is None:
        raise CharError("the input never crosses its threshold")
    start = value_at(t, vout, t_edge)
    if (out_rising and start >= out_level) or (not out_rising and start <= out_level):
        raise EarlyCrossing(f"the output is already past {out_level:.3g} V when the edge starts "
                        f"({start:.3g} V)")
    near = out_level + (-1 if out_rising else 1) * vdd * NEAR_PCT / 100
    if (out_rising and start > near) or (not out_rising and start < near):
        raise EarlyCrossing(f"the output starts within {NEAR_PCT} % of VDD of {out_level:.3g} V "
                            f"({start:.3g} V)")
    target = crossing(t, vout, out_level, out_rising, after=t_edge)
    if target is None:
        raise CharError(f"the output never crosses {out_level:.3g} V")
    if target < trigger:
        raise EarlyCrossing(f"the output crosses {out_level:.3g} V {1e12 * (trigger - target):.1f} ps "
                        "before its trigger")
    other = vdd * (FALL_PCT if out_rising else RISE_PCT) / 100
    if (out_rising and start < other) or (not out_rising and start > other):
        first = crossing(t, vout, other, out_rising, after=t_edge)
        slew = target - first
    else:
        first = crossing(t, vout, near, out_rising, after=t_edge)
        if first is None:
            raise CharError(f"the output never crosses {near:.3g} V")
        slew = (target - first) * (RISE_PCT - FALL_PCT) / NEAR_PCT
    return target - trigger, slew


def integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], the ends interpolated."""
    if t1 <= t0:
        return 0.0
    inside = [k for k in range(len(t)) if t0 < t[k] < t1]
    points = [(t0, value_at(t, y, t0))] + [(t[k], y[k]) for k in inside] + [(t1, value_at(t, y, t1))]
    return sum(0.5 * (a[1] + b[1]) * (b[0] - a[0]) for a, b in zip(points, points[1:]))


# RUNS

def _run(job):
    deck_text, netlist, folder, corner, *includes = job
    sim.run(deck_text, netlist, folder, corner, *includes)
    return read_listing(Path(folder) / "run.txt")


def run_all(work, jobs):
    """One ngspice thread a run, one folder a run, `jobs` runs at once."""
    if jobs <= 1:
        return [_run(w) for w in work]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_run, work))


@dataclass
class Tables:
    delay: dict = field(default_factory=dict)   # (pin, out, rising) -> [[s]] by slew, load
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)  # (pin, rising) -> [J] by slew
    charge: dict = field(default_factory=dict)  # pin -> [(event, C)]
    energy_events: dict = field(default_factory=dict)  # (pin, rising) -> [[(event, J)]] by slew
    leakage: list = field(default_factory=list)  # (state, W)
    sides: dict = field(default_factory=dict)    # (pin, out, rising) -> side state of the worst
    early: dict = field(default_factory=dict)    # (pin, out, rising) -> [(step, i, j, reason)]
    from_precharge: dict = field(default_factory=dict)  # (pin, out) -> [V at the edge]
    senses: dict = field(default_factory=dict)   # (pin, out, rising) -> {input rising}


def event_energy(cell, data, t0, vdd):
    """Energy from VDD over the step after an edge, less the static power at the step's end over
    the step and the energy that charges the output loads."""
    t = data["time"]
    t1 = t0 + cell.step_ns * 1e-9
    supply = -vdd * integral(t, data["i(vvdd)"], t0, t1)
    tail = (t1 - t0) / 10
    static = -vdd * integral(t, data["i(vvdd)"], t1 - tail, t1) / tail
    loads = 0.0
    for out in cell.outputs:
        v0, v1 = value_at(t, data[f"v({out.lower()})"], t0), value_at(t, data[f"v({out.lower()})"], t1)
        if v1 > v0:
            loads += cell.energy_load_pf * 1e-12 * vdd * (v1 - v0)
    return supply - static * (t1 - t0) - loads


def keep_worst(tables, arc, event, i, j, delay_s, slew_s, shape):
    """A grid point holds the slowest side state's delay and the slowest slew seen."""
    tables.senses.setdefault(arc, set()).add(event.rising)
    ns, nl = shape
    grid_d = tables.delay.setdefault(arc, [[None] * nl for _ in range(ns)])
    grid_s = tables.slew.setdefault(arc, [[None] * nl for _ in range(ns)])
    if grid_d[i][j] is None or delay_s > grid_d[i][j]:
        grid_d[i][j] = delay_s
        tables.sides[arc] = event.before
    if grid_s[i][j] is None or slew_s > grid_s[i][j]:
        grid_s[i][j] = slew_s


def check_early(tables):
    """An arc whose output passes its threshold first in every side state at some grid point has no
    delay there, so it is left out of the Liberty. Where some side states cross early and others give a
    delay at every grid point, the table holds the delays, each later than the early crossing."""
    for arc in tables.early:
        grid = tables.delay.get(arc)
        if grid is not None and any(d is None for row in grid for d in row):
            for table in (tables.delay, tables.slew, tables.sides, tables.senses):
                table.pop(arc, None)


def characterise(cell, netlist, corner, out_dir, jobs=1):
    """Every arc at every grid point, energy and charge per input edge, and the leakage states."""
    key, c = sim.corner(corner)
    vdd = c["vdd"]
    evs = events(cell)
    arcs = [e for e in evs if e.edges]
    if not arcs:
        raise CharError(f"{cell.name}: no vector step moves an output")
    out_dir = Path(out_dir) / key
    work, where = [], []
    for n, e in enumerate(arcs):
        for i, s in enumerate(cell.slews_ns):
            for j, load in enumerate(cell.loads_pf):
                text, t_edge, _ = deck(cell, e, vdd, s, load, cell.max_step_ps)
                work.append((text, netlist, out_dir / f"arc{n:02d}_{i}{j}", key))
                where.append(("arc", e, i, j, t_edge))
    for n, e in enumerate(source_falls(cell)):
        for i, s in enumerate(cell.slews_ns):
            for j, load in enumerate(cell.loads_pf):
                text, t_edge, _ = fall_deck(cell, e, vdd, s, load, cell.max_step_ps)
                work.append((text, netlist, out_dir / f"fall{n:02d}_{i}{j}", key))
                where.append(("arc", e, i, j, t_edge))
    for n, e in enumerate(evs):
        for i, s in enumerate(cell.slews_ns):
            text, t_edge, _ = deck(cell, e, vdd, s, cell.energy_load_pf, cell.max_step_ps)
            work.append((text, netlist, out_dir / f"edge{n:02d}_{i}", key))
            where.append(("edge", e, i, None, t_edge))
    for n, state in enumerate(cell.leakage):
        text, t_edge, st, e = leakage_deck(cell, state, vdd, cell.energy_load_pf, cell.max_step_ps)
        work.append((text, netlist, out_dir / f"leak{n}", key))
        where.append(("leak", e, n, st, t_edge))
    listings = run_all(work, jobs)

    tables = Tables()
    ns = len(cell.slews_ns)
    nl = len(cell.loads_pf)
    for (kind, e, i, j, t_edge), data in zip(where, listings):
        t = data["time"]
        if kind == "arc":
            for out, (rising, from_x) in e.edges.items():
                # An output that leaves the precharge level may start at or near its threshold (a
                # restore that lifts it before the data arrive leaves it there). Such an arc has no
                # delay from the input's threshold; it is left out where that holds at every grid
                # point, and its start levels go to the report.
                start = value_at(t, data[f"v({out.lower()})"], t_edge * 1e-9)
                try:
                    d, s = delay(t, data[f"v({e.pin.lower()})"], data[f"v({out.lower()})"], vdd,
                                 e.rising, rising, t_edge * 1e-9)
                except EarlyCrossing as err:
                    if not from_x or not e.index:
                        raise CharError(f"{cell.name} {corner}: {e.pin} to {out} at {where_of(cell, e)}, "
                                        f"slew {cell.slews_ns[i]} ns, load {cell.loads_pf[j]} pF: {err}")
                    tables.early.setdefault((e.pin, out, rising), []).append((e.index, i, j, str(err)))
                    tables.from_precharge.setdefault((e.pin, out), []).append(start)
                    continue
                except CharError as err:
                    raise CharError(f"{cell.name} {corner}: {e.pin} {'rise' if e.rising else 'fall'} "
                                    f"to {out} at {where_of(cell, e)}, slew {cell.slews_ns[i]} ns, load "
                                    f"{cell.loads_pf[j]} pF: {err}")
                keep_worst(tables, (e.pin, out, rising), e, i, j, d, s, (ns, nl))
        elif kind == "edge":
            t0 = t_edge * 1e-9
            energy = event_energy(cell, data, t0, vdd)
            tables.energy.setdefault((e.pin, e.rising), [[] for _ in range(ns)])[i].append(energy)
            tables.energy_events.setdefault((e.pin, e.rising), [[] for _ in range(ns)])[i].append((e, energy))
            # Pin capacitance: the charge a rising edge draws while it ramps, over the swing
            if i == cell.specify_point[0] and e.rising:
                ramp = cell.slews_ns[i] / 0.6 * 1e-9
                q = -integral(t, data[f"i(v{e.pin.lower()})"], t0, t0 + ramp)
                tables.charge.setdefault(e.pin, []).append((e, q / vdd))
        else:
            t1 = (t_edge + cell.hold_steps * cell.step_ns) * 1e-9
            tail = cell.step_ns * 1e-9 / 4
            power = -vdd * integral(t, data["i(vvdd)"], t1 - tail, t1) / tail
            tables.leakage.append((j, power))
    check_early(tables)
    missing = [f"{a[0]}->{a[1]}" for a, g in tables.delay.items() if any(v is None for r in g for v in r)]
    if missing:
        raise CharError(f"{cell.name} {corner}: grid points missing for {', '.join(missing)}")
    return tables, len(work)


def ei_charge(cell, netlist, corner, out_dir):
    """EI has no arc (DR-8): its charge over swing from one rising edge while the cell is precharged."""
    key, c = sim.corner(corner)
    vdd = c["vdd"]
    seq = states(cell)
    e = Event(index=1, start=0, pin="EI", rising=True, before=seq[0], after=dict(seq[0], EI=1))
    text, t_edge, _ = deck(cell, e, vdd, cell.slews_ns[cell.specify_point[0]], cell.energy_load_pf,
                           cell.max_step_ps)
    data = _run((text, netlist, Path(out_dir) / key / "ei", key))
    t0 = t_edge * 1e-9
    return -integral(data["time"], data["i(vei)"], t0, t0 + cell.slews_ns[cell.specify_point[0]] / 0.6 * 1e-9) / vdd


# SOURCE PIN CAPACITANCE

def driver_ports(name):
    """Port order of a kit buffer, whose ports must be A, X, VDD and VSS."""
    return _subckt_ports(sim.stdcells(), name)


@functools.cache
def _subckt_ports(path, name):
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", Path(path).read_text(), re.M | re.I)
    if not m:
        raise CharError(f"the kit's standard cells have no subcircuit {name}")
    ports = m.group(1).split()
    if sorted(ports) != ["A", "VDD", "VSS", "X"]:
        raise CharError(f"{name} has the ports {' '.join(ports)}, not those of a buffer (A X VDD VSS)")
    return ports


def driver_line(name, node_in, node_out):
    nodes = {"A": node_in, "X": node_out, "VDD": "VDD", "VSS": "VSS"}
    return f"xdriver {' '.join(nodes[p] for p in driver_ports(name))} {name}"


def driver_deck(cell, vdd, cap_pf):
    """The source pins' driver on a plain capacitor, with the input ramp of the pin's own runs."""
    ramp = cell.slews_ns[cell.specify_point[0]] / 0.6
    t_edge = cell.step_ns
    lines = [f"* {cell.sources.driver} on {cap_pf * 1e3:.6g} fF",
             driver_line(cell.sources.driver, "DRIVE", "PIN"),
             f"vvdd VDD 0 {vdd}", "vvss VSS 0 0",
             f"vdrive DRIVE 0 pwl({pwl([(0, 0), (t_edge, 0), (t_edge + ramp, vdd)])})",
             f"cpin PIN 0 {cap_pf:.9g}p",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {2 * t_edge:.6g}n 0 {cell.max_step_ps}p", "wrdata run.txt v(DRIVE) v(PIN)", "quit",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", t_edge


def driver_delay(t, v_drive, v_pin, vdd, t_edge_s):
    """The driver's delay from its input's 80 % to the pin's 80 %, both rising."""
    d, _ = delay(t, v_drive, v_pin, vdd, True, True, t_edge_s)
    return d


def bisect_capacitance(target_s, delay_of, low_pf, high_pf, steps):
    """The plain capacitor in pF whose driver delay (delay_of, rising with the capacitance) is target_s."""
    at_low, at_high = delay_of(low_pf), delay_of(high_pf)
    if target_s < at_low:
        raise CharError(f"the pin's driver delay {target_s * 1e12:.2f} ps lies below "
                        f"{at_low * 1e12:.2f} ps at low_pf {low_pf} pF")
    if target_s > at_high:
        raise CharError(f"the pin's driver delay {target_s * 1e12:.2f} ps lies above "
                        f"{at_high * 1e12:.2f} ps at high_pf {high_pf} pF")
    low, high = low_pf, high_pf
    for _ in range(steps):
        middle = (low + high) / 2
        if delay_of(middle) < target_s:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def worst_state(delays):
    """The (event, delay) of the largest driver delay."""
    if not delays:
        raise CharError("no vector step raises the pin with a gate rail high")
    return max(delays, key=lambda pair: pair[1])


def source_events(cell, pin):
    """The steps that raise a source pin while a gate rail is high."""
    return [e for e in events(cell)
            if e.pin == pin and e.rising and any(e.before[g] for g in cell.sources.gates)]


@dataclass
class SourceCap:
    farads: float
    event: Event
    delay_s: float


def _bisect_job(job):
    cell, netlist, corner, pin, target_s, folder = job
    _, c = sim.corner(corner)
    tries = []

    def delay_of(cap_pf):
        text, t_edge = driver_deck(cell, c["vdd"], cap_pf)
        data = _run((text, netlist, Path(folder) / f"cap{len(tries):02d}", corner, [sim.stdcells()]))
        tries.append(cap_pf)
        return driver_delay(data["time"], data["v(drive)"], data["v(pin)"], c["vdd"], t_edge * 1e-9)

    try:
        return bisect_capacitance(target_s, delay_of, cell.sources.low_pf, cell.sources.high_pf,
                                  cell.sources.steps) * 1e-12
    except CharError as err:
        raise CharError(f"{cell.name} {corner}: {pin}: {err}")


def source_capacitances(cell, netlist, corner, out_dir, jobs=1):
    """Each source pin's capacitance: the plain capacitor that gives its driver the delay the pin gives
    it in its worst state. Returns {pin: SourceCap} and the run count."""
    key, c = sim.corner(corner)
    vdd = c["vdd"]
    out_dir = Path(out_dir) / key
    slew = cell.slews_ns[cell.specify_point[0]]
    work, where = [], []
    for pin in cell.sources.pins:
        found = source_events(cell, pin)
        if not found:
            raise CharError(f"{cell.name}: no vector step raises {pin} with a gate rail high")
        for e in found:
            text, t_edge, _ = deck(cell, e, vdd, slew, max(cell.loads_pf), cell.max_step_ps,
                                   driver=cell.sources.driver)
            work.append((text, netlist, out_dir / f"source_{pin}_{e.index:02d}", key, [sim.stdcells()]))
            where.append((pin, e, t_edge))
    delays = {}
    for (pin, e, t_edge), data in zip(where, run_all(work, jobs)):
        try:
            d = driver_delay(data["time"], data["v(drive)"], data[f"v({pin.lower()})"], vdd, t_edge * 1e-9)
        except CharError as err:
            raise CharError(f"{cell.name} {corner}: {cell.sources.driver} on {pin} at step {e.index}: {err}")
        delays.setdefault(pin, []).append((e, d))
    worst = {pin: worst_state(delays[pin]) for pin in cell.sources.pins}
    jobs_list = [(cell, netlist, key, pin, worst[pin][1], out_dir / f"bisect_{pin}") for pin in cell.sources.pins]
    if jobs <= 1:
        caps = [_bisect_job(j) for j in jobs_list]
    else:
        with ProcessPoolExecutor(max_workers=min(jobs, len(jobs_list))) as pool:
            caps = list(pool.map(_bisect_job, jobs_list))
    found = {pin: SourceCap(farads=cap, event=worst[pin][0], delay_s=worst[pin][1])
             for pin, cap in zip(cell.sources.pins, caps)}
    runs = len(work) + len(cell.sources.pins) * (2 + cell.sources.steps)
    return found, runs


# LIBERTY

def _values(rows, scale):
    return [EscapedString(", ".join(f"{v * scale:.5g}" for v in row)) for row in rows]


def _index(values):
    return [EscapedString(", ".join(f"{v:.5g}" for v in values))]


def timing_sense(edges):
    """(input rising, output rising) of each table of an arc -> its Liberty timing_sense."""
    same = {i == o for i, o in edges}
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"


def library(cell, corner, tables, ei_f, sources, run_count):
    key, c = sim.corner(corner)
    name = f"yacrdl_{c['name']}"
    lib = Group("library", [name])
    a = lib.attributes
    for k, v in [("comment", EscapedString("Generated by yacrdl.characterise (make lib); do not edit.")),
                 ("delay_model", "table_lookup"), ("time_unit", EscapedString("1ns")),
                 ("voltage_unit", EscapedString("1V")), ("current_unit", EscapedString("1uA")),
                 ("leakage_power_unit", EscapedString("1pW")), ("pulling_resistance_unit", EscapedString("1kohm"))]:
        a.append(Attribute(k, v))
    a.append(Attribute("capacitive_load_unit", [1, "pf"]))
    for k, v in [("input_threshold_pct_fall", FALL_PCT), ("input_threshold_pct_rise", RISE_PCT),
                 ("output_threshold_pct_fall", FALL_PCT), ("output_threshold_pct_rise", RISE_PCT),
                 ("slew_lower_threshold_pct_fall", FALL_PCT), ("slew_lower_threshold_pct_rise", FALL_PCT),
                 ("slew_upper_threshold_pct_fall", RISE_PCT), ("slew_upper_threshold_pct_rise", RISE_PCT),
                 ("slew_derate_from_library", 1), ("nom_process", 1), ("nom_temperature", c["temp"]),
                 ("nom_voltage", c["vdd"]), ("default_cell_leakage_power", 0),
                 ("default_input_pin_cap", 0), ("default_output_pin_cap", 0),
                 ("default_inout_pin_cap", 0), ("default_fanout_load", 1),
                 ("default_max_transition", max(cell.slews_ns)),
                 ("default_leakage_power_density", 0),
                 ("default_operating_conditions", name)]:
        a.append(Attribute(k, v))
    lib.groups.append(Group("operating_conditions", [name], [
        Attribute("process", 1), Attribute("temperature", c["temp"]), Attribute("voltage", c["vdd"])]))
    lib.groups.append(Group("lu_table_template", ["delay_template"], [
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", _index(cell.slews_ns)), Attribute("index_2", _index(cell.loads_pf))]))
    lib.groups.append(Group("power_lut_template", ["energy_template"], [
        Attribute("variable_1", "input_transition_time"), Attribute("index_1", _index(cell.slews_ns))]))

    cg = Group("cell", [cell.name])
    cg.attributes.append(Attribute("area", round(cell.area_um2, 4)))
    states_w = tables.leakage
    mean = sum(p for _, p in states_w) / len(states_w)
    cg.attributes.append(Attribute("cell_leakage_power", f"{mean * 1e12:.5g}"))
    for state, power in states_w:
        cg.groups.append(Group("leakage_power", [], [
            Attribute("when", EscapedString(when(cell, state, ""))),
            Attribute("value", f"{power * 1e12:.5g}")]))
    cg.groups.append(Group("pg_pin", ["VDD"], [Attribute("pg_type", "primary_power"),
                                              Attribute("voltage_name", "VDD")]))
    cg.groups.append(Group("pg_pin", ["VSS"], [Attribute("pg_type", "primary_ground"),
                                              Attribute("voltage_name", "VSS")]))
    for p in cell.inputs:
        pin = Group("pin", [p], [Attribute("direction", "input")])
        if p == "EI":
            cap = ei_f
        elif p in cell.sources.pins:
            if p not in sources:
                raise CharError(f"{cell.name}: no driver-equivalent capacitance of {p}")
            cap = sources[p].farads
        else:
            q = tables.charge.get(p)
            if not q:
                raise CharError(f"{cell.name}: no vector step moves {p} alone, so it has no capacitance")
            cap = sum(f for _, f in q) / len(q)
        pin.attributes.append(Attribute("capacitance", f"{cap * 1e12:.5g}"))
        pin.attributes.append(Attribute("max_transition", max(cell.slews_ns)))
        if p == "CK":
            pin.attributes.append(Attribute("clock", "true"))
            pin.attributes.append(Attribute("min_pulse_width_high", cell.ck_high_ns))
            pin.attributes.append(Attribute("min_pulse_width_low", cell.ck_low_ns))
        power = Group("internal_power", [])
        for rising in (True, False):
            per_slew = tables.energy.get((p, rising))
            if per_slew:
                row = [sum(v) / len(v) for v in per_slew]
                power.groups.append(Group("rise_power" if rising else "fall_power", ["energy_template"],
                                          [Attribute("values", _values([row], 1e12))]))
        if power.groups:
            pin.groups.append(power)
        cg.groups.append(pin)
    for out in cell.outputs:
        pin = Group("pin", [out], [Attribute("direction", "output"),
                                   Attribute("function", EscapedString(cell.function[out])),
                                   Attribute("max_capacitance", max(cell.loads_pf))])
        if out in cell.x_function:
            pin.attributes.append(Attribute("x_function", EscapedString(cell.x_function[out])))
        for p in cell.inputs:
            edges = [r for r in (True, False) if (p, out, r) in tables.delay]
            if not edges:
                continue
            sense = timing_sense([(i, r) for r in edges for i in sorted(tables.senses[(p, out, r)])])
            timing = Group("timing", [], [Attribute("related_pin", EscapedString(p)),
                                          Attribute("timing_sense", sense),
                                          Attribute("timing_type", "combinational")])
            for rising in edges:
                word = "rise" if rising else "fall"
                timing.groups.append(Group(f"cell_{word}", ["delay_template"], [
                    Attribute("values", _values(tables.delay[(p, out, rising)], 1e9))]))
                timing.groups.append(Group(f"{word}_transition", ["delay_template"], [
                    Attribute("values", _values(tables.slew[(p, out, rising)], 1e9))]))
            pin.groups.append(timing)
        cg.groups.append(pin)
    lib.groups.append(cg)
    text = str(lib) + "\n"
    head = (f"/* {name}: crdl cells at {c['name']} ({c['vdd']} V, {c['temp']} C), from ngspice on the\n"
            f"   netlists that signoff extract writes; {run_count} transient runs. Generated by\n"
            "   yacrdl.characterise (make lib): do not edit. Delays run from an input's 80 % (rising)\n"
            "   or 20 % (falling) point to an output's 80 % or 20 % point. The capacitance of\n"
            f"   {' and '.join(cell.sources.pins)} is the plain capacitor that gives {cell.sources.driver} the delay the pin gives\n"
            "   it in its worst state; that of every other pin is its charge over the swing. */\n")
    parse_liberty(text)
    return head + text


def high_inputs(event):
    return " ".join(f"{p}=1" for p, v in event.before.items() if v) or "every input low"


def summary(cell, corner, tables, sources, runs, seconds):
    """Rows of the report's tables for one corner: runs, energy, source pins and arcs left out."""
    _, c = sim.corner(corner)
    left = sorted({arc for arc in tables.early if arc not in tables.delay})
    rows = {"runs": [f"| {c['name']} | {runs} | {seconds:.0f} | {len(tables.delay)} | {len(left)} |"],
            "energy": [], "sources": [], "left": [], "kept": []}
    i = cell.specify_point[0]
    for (pin, rising), per_slew in sorted(tables.energy_events.items(), key=lambda kv: (
            cell.inputs.index(kv[0][0]), not kv[0][1])):
        fj = [1e15 * j for _, j in per_slew[i]]
        rows["energy"].append(f"| {c['name']} | {pin} | {'rise' if rising else 'fall'} | {len(fj)} | "
                              f"{sum(fj) / len(fj):.2f} | {min(fj):.2f} to {max(fj):.2f} |")
    for pin in cell.sources.pins:
        found = sources[pin]
        charge = tables.charge.get(pin, [])
        gated = [1e15 * f for e, f in charge if any(e.before[g] for g in cell.sources.gates)]
        free = [1e15 * f for e, f in charge if not any(e.before[g] for g in cell.sources.gates)]
        if not gated or not free:
            raise CharError(f"{cell.name} {corner}: {pin} has no charge figure with the gate rails low "
                            "and with one high")
        mean = sum(gated + free) / len(gated + free)
        rows["sources"].append(
            f"| {c['name']} | {pin} | {1e15 * found.farads:.2f} | step {found.event.index} "
            f"({high_inputs(found.event)}) | {1e12 * found.delay_s:.1f} | {mean:.2f} | "
            f"{min(free):.2f} to {max(free):.2f} | {min(gated):.2f} to {max(gated):.2f} |")
    for (pin, out), levels in sorted(tables.from_precharge.items()):
        kept = any(arc[:2] == (pin, out) and arc not in left for arc in tables.early)
        rows["kept" if kept else "left"].append(
            f"| {c['name']} | {pin} | {out} | {100 * min(levels) / c['vdd']:.1f} to "
            f"{100 * max(levels) / c['vdd']:.1f} |")
    return rows


def report(path, cell, rows, command):
    slew = cell.slews_ns[cell.specify_point[0]]
    src = cell.sources
    pins = " and ".join(src.pins)
    text = [
        f"# Liberty of {cell.name}", "",
        f"Generated by `{command}` (make lib); do not edit.", "",
        "Every run replays the cell entry's vectors of signoff/yacrdl.toml from the step before the last",
        "CK rise ahead of the measured edge: the data rails are low while CK is high and one rail of each",
        "pair rises after CK falls. A step ahead of the vectors' first CK rise is replayed after their",
        "last evaluation and precharge, so every measured edge follows a precharge that follows an",
        f"evaluation. The tables hold the input slews {', '.join(f'{v:g}' for v in cell.slews_ns)} ns and "
        f"the loads {', '.join(f'{1e3 * v:g}' for v in cell.loads_pf)} fF.",
        "The slowest rising data input of the grid is also each input pin's max_transition, because a",
        "slower gate edge lets a falling output pass 20 % of VDD before the input reaches 80 %.", "",
        f"The arcs from a falling {pins} have runs of their own, since the vectors raise data rails from",
        f"0 V only. A source pair that a CRDL stage drives sits at the precharge level while CK is high,",
        "and leaves it one rail up and one down after the stage it feeds has opened a gate rail. Each run",
        f"holds every data rail at {src.level_pct:g} % of VDD while CK is high, evaluates the same vector once at the",
        "rails and precharges again with the rails at the level, then raises the gate rail a step after CK",
        "falls and, a step later, takes the source from the level to 0 V and its complement to VDD, both at",
        "the slope of a full swing whose 20 % to 80 % time is the slew, with EI low. The output that the",
        "source passes falls with it.", "",
        "| corner | runs | seconds | arcs written | arcs left out |", "|---|---|---|---|---|", *rows["runs"], "",
        "## Energy", "",
        "The energy of an input edge is counted over one vector step. The window opens when the input's",
        f"ramp starts and closes {cell.step_ns:g} ns later, and the run replays the steps ahead of it as",
        "described above. From the energy that the VDD source delivers in the window we take out:", "",
        "- the static power at the window's end (the mean over its last tenth) times the window's length;",
        "- the energy that charges the output loads, C VDD dV for each output that ends the window higher",
        "  than it starts it.", "",
        "An internal_power entry is the mean of that energy over the vector steps that move its pin alone",
        "in its sense, at each input slew of the grid, with the energy load of "
        f"{1e3 * cell.energy_load_pf:g} fF on every output.",
        "The steps of an entry differ in their history, so their energies spread about the mean.",
        f"The entries at the input slew of {slew:g} ns, in fJ:", "",
        "| corner | pin | edge | steps | entry | spread |", "|---|---|---|---|---|---|", *rows["energy"], "",
        "## Pin capacitance", "",
        f"{pins} drive pass-transistor sources only. The charge such a pin draws depends on whether a",
        f"gate rail ({' or '.join(src.gates)}) is high, and on the node and load the pass device then "
        "connects.",
        f"Its capacitance is therefore the plain capacitor that gives the kit's {src.driver} the same",
        "delay as the pin in its worst state. The buffer's input takes the ramp of the "
        f"{slew:g} ns slew, and",
        "the delay runs from its input's 80 % point to its output's 80 % point, both rising, as every",
        "delay of the Liberty does. The worst state is the vector step, among those that raise the pin",
        "while a gate rail is high, that gives the buffer the largest delay, with "
        f"{1e3 * max(cell.loads_pf):g} fF (the largest",
        f"load of the grid) on every output. A bisection of {src.steps} steps between "
        f"{1e3 * src.low_pf:g} fF and {1e3 * src.high_pf:g} fF finds",
        "the capacitor, and a pin whose delay lies outside the delays at the two bounds is an error.", "",
        "The gate pins and CK keep the charge a rising ramp draws over the swing, with the energy load",
        f"on every output, and EI its own (DR-8). For {pins} the same charge stands beside the new",
        "figure: its mean over the steps that raise the pin was their capacitance before.", "",
        "| corner | pin | capacitance (fF) | worst state | driver delay (ps) | charge mean (fF) | "
        "gate rails low (fF) | a gate rail high (fF) |",
        "|---|---|---|---|---|---|---|---|", *rows["sources"], "",
        "## Arcs left out", "",
        "An arc whose output leaves the precharge level is left out where, at every grid point, the output",
        f"starts within {NEAR_PCT} % of VDD of its threshold or past it, or crosses it before the input does.",
        "The arcs left out, with the output's level at the input edge in % of VDD:", "",
        "| corner | input | output | start level |", "|---|---|---|---|", *rows["left"], "",
        "An arc kept in the Liberty may still start early in some side states at some grid points. Its",
        "table holds the side states that gave a delay, each later than the early crossing. The outputs'",
        "levels at the input edge in those runs, in % of VDD:", "",
        "| corner | input | output | start level |", "|---|---|---|---|", *rows["kept"], ""]
    Path(path).write_text("\n".join(text))


# CHECK AGAINST FRESH RUNS

def within(table_s, sim_s, rel=0.05, abs_s=2e-12):
    """A table value agrees with a fresh run within 5 % or 2 ps."""
    return abs(table_s - sim_s) <= max(rel * abs(sim_s), abs_s)


def liberty_tables(lib_text, cell_name):
    """(related pin, output, rising) -> (cell table, transition table) in seconds, by slew and load."""
    lib = parse_liberty(lib_text)
    cells = lib.get_groups("cell", cell_name)
    if len(cells) != 1:
        raise CharError(f"the Liberty holds {len(cells)} cells named {cell_name}")
    found = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            for rising, word in ((True, "rise"), (False, "fall")):
                cell_t = timing.get_groups(f"cell_{word}")
                slew_t = timing.get_groups(f"{word}_transition")
                if cell_t and slew_t:
                    found[(related, str(pin.args[0]), rising)] = (
                        cell_t[0].get_array("values") * 1e-9, slew_t[0].get_array("values") * 1e-9)
                elif cell_t or slew_t:
                    raise CharError(f"{related} to {pin.args[0]}: a {word} delay without its "
                                    "transition, or the other way round")
    return found


def check_points(cell):
    """The grid points that lib-check runs: the specify point and the slowest input at the largest load."""
    return list(dict.fromkeys([tuple(cell.specify_point), (len(cell.slews_ns) - 1, len(cell.loads_pf) - 1)]))


def check(cell, netlist, corner, lib_text, out_dir, jobs=1):
    """Each arc of the Liberty at two grid points against fresh runs of its side states: the slowest
    run must agree with the table's delay and slew. Returns lines and the count of misses."""
    key, c = sim.corner(corner)
    vdd = c["vdd"]
    tables = liberty_tables(lib_text, cell.name)
    work, where = [], []
    for n, e in enumerate(ev for ev in events(cell) if ev.edges):
        for i, j in check_points(cell):
            text, t_edge, _ = deck(cell, e, vdd, cell.slews_ns[i], cell.loads_pf[j], cell.max_step_ps)
            work.append((text, netlist, Path(out_dir) / key / f"check{n:02d}_{i}{j}", key))
            where.append((e, i, j, t_edge))
    for n, e in enumerate(source_falls(cell)):
        for i, j in check_points(cell):
            text, t_edge, _ = fall_deck(cell, e, vdd, cell.slews_ns[i], cell.loads_pf[j], cell.max_step_ps)
            work.append((text, netlist, Path(out_dir) / key / f"fall{n:02d}_{i}{j}", key))
            where.append((e, i, j, t_edge))
    fresh, early = {}, {}
    for (e, i, j, t_edge), data in zip(where, run_all(work, jobs)):
        for out, (rising, from_x) in e.edges.items():
            try:
                d, s = delay(data["time"], data[f"v({e.pin.lower()})"], data[f"v({out.lower()})"], vdd,
                             e.rising, rising, t_edge * 1e-9)
            except EarlyCrossing as err:
                if not from_x or not e.index:
                    raise
                early.setdefault((e.pin, out, rising, i, j), str(err))
                continue
            got = fresh.setdefault((e.pin, out, rising, i, j), [0.0, 0.0])
            got[0], got[1] = max(got[0], d), max(got[1], s)
    return compare(cell, c["name"], tables, fresh, early)


def compare(cell, corner_name, tables, fresh, early):
    """Lines and the count of misses for the Liberty's tables at the checked grid points against fresh
    values, (pin, out, rising, i, j) -> (delay, slew). A table value without a fresh one is a miss, and
    its line gives the early crossing where a run gave one. A fresh arc without a table is a miss too."""
    points = check_points(cell)
    keys = set(fresh) | {(*arc, i, j) for arc in tables for i, j in points}
    lines, misses = [], 0
    for pin, out, rising, i, j in sorted(keys):
        arc = (pin, out, rising)
        edge = "rise" if rising else "fall"
        if arc not in tables:
            # left out by the characteriser where some grid point gives no delay in any side state
            holes = [(i2, j2) for i2, j2 in points if (*arc, i2, j2) in early and (*arc, i2, j2) not in fresh]
            if holes:
                lines.append(f"pass {corner_name} {pin}->{out} {edge}: no table, and no delay at "
                             f"{cell.slews_ns[holes[0][0]]} ns, {cell.loads_pf[holes[0][1]] * 1e3:g} fF: "
                             f"{early[(*arc, *holes[0])]}")
            else:
                lines.append(f"miss {corner_name} {pin}->{out} {edge}: no table")
                misses += 1
            continue
        got = fresh.get((*arc, i, j))
        for k, what in enumerate(("delay", "slew")):
            table = tables[arc][k][i][j]
            text = (f"{corner_name} {pin}->{out} {edge} {what} at {cell.slews_ns[i]} ns, "
                    f"{cell.loads_pf[j] * 1e3:g} fF: table {table * 1e12:.1f} ps")
            if got is None:
                reason = early.get((*arc, i, j), "no vector step shows this arc")
                lines.append(f"miss {text}, no fresh value: {reason}")
                misses += 1
                continue
            ok = within(table, got[k])
            misses += not ok
            lines.append(f"{'pass' if ok else 'miss'} {text}, ngspice {got[k] * 1e12:.1f} ps")
    return lines, misses


# VERILOG SPECIFY

SPECIFY_BEGIN = "  // SPECIFY: generated by yacrdl.characterise specify from the typ Liberty; do not edit"
SPECIFY_END = "  // END SPECIFY"


def specify(verilog, lib_text, cell_name, point):
    """The Verilog model with its specify block rewritten from the Liberty tables at one point."""
    lib = parse_liberty(re.sub(r"/\*.*?\*/", "", lib_text, flags=re.S))
    cells = lib.get_groups("cell", cell_name)
    if len(cells) != 1:
        raise CharError(f"the Liberty holds {len(cells)} cells named {cell_name}")
    i, j = point
    lines = [SPECIFY_BEGIN, "  specify"]
    for pin in cells[0].get_groups("pin"):
        out = str(pin.args[0])
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            values = {}
            for word in ("rise", "fall"):
                g = timing.get_groups(f"cell_{word}")
                if g:
                    values[word] = g[0].get_array("values")[i][j]
            if "rise" in values and "fall" in values:
                text = f"({values['rise']:.4f}, {values['fall']:.4f})"
            else:
                text = f"{next(iter(values.values())):.4f}"
            lines.append(f"    ({related} => {out}) = {text};")
    lines += ["  endspecify", SPECIFY_END]
    body = verilog
    if SPECIFY_BEGIN in body:
        if SPECIFY_END not in body:
            raise CharError("the Verilog model opens its specify block but never closes it")
        a = body.index(SPECIFY_BEGIN)
        b = body.index(SPECIFY_END) + len(SPECIFY_END)
        return body[:a] + "\n".join(lines) + body[b:]
    if "endmodule" not in body:
        raise CharError("the Verilog model has no endmodule")
    k = body.rindex("endmodule")
    return body[:k] + "\n".join(lines) + "\n" + body[k:]


# COMMAND LINE

def area(cell, root="."):
    lef = Path(root, "lef", f"{cell}.lef")
    m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text()) if lef.is_file() else None
    if not m:
        raise CharError(f"{lef}: no SIZE")
    return float(m.group(1)) * float(m.group(2))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m yacrdl.characterise")
    sub = ap.add_subparsers(dest="command", required=True)
    lib_cmd = sub.add_parser("lib", help="write lib/yacrdl_CORNER.lib")
    check_cmd = sub.add_parser("check", help="each arc of the committed Liberty against fresh runs")
    for cmd, work in ((lib_cmd, "build/lib"), (check_cmd, "build/lib_check")):
        cmd.add_argument("cells", nargs="+")
        cmd.add_argument("--corner", action="append", choices=list(sim.CORNERS))
        cmd.add_argument("--netlists", default="build/extracted")
        cmd.add_argument("--work", default=work)
        cmd.add_argument("--jobs", type=int, default=1)
    lib_cmd.add_argument("--out", default="lib")
    lib_cmd.add_argument("--report", help="a short report of the runs and the arcs left out")
    check_cmd.add_argument("--libs", default="lib")
    spec_cmd = sub.add_parser("specify", help="rewrite the specify block of cells/FAMILY/FAMILY.v")
    spec_cmd.add_argument("cells", nargs="+")
    spec_cmd.add_argument("--lib", default="lib/yacrdl_typ_1p20V_25C.lib")
    spec_cmd.add_argument("--out", help="folder for the model; default: rewrite it in place")
    args = ap.parse_args(argv)
    try:
        if args.command == "lib":
            if len(args.cells) != 1:
                raise CharError("one cell a library for now: the library holds crdl_xor2_1 alone")
            rows = {}
            name = args.cells[0]
            for corner in args.corner or list(sim.CORNERS):
                started = time.monotonic()
                cell = read_cell(name)
                cell.area_um2 = area(name)
                netlist = Path(args.netlists) / f"{name}.spice"
                if not netlist.is_file():
                    raise CharError(f"{netlist}: no extracted netlist; run signoff extract first")
                tables, count = characterise(cell, netlist, corner, args.work, args.jobs)
                ei = ei_charge(cell, netlist, corner, args.work)
                sources, source_runs = source_capacitances(cell, netlist, corner, args.work, args.jobs)
                count += 1 + source_runs
                text = library(cell, corner, tables, ei, sources, count)
                path = Path(args.out) / f"yacrdl_{sim.corner(corner)[1]['name']}.lib"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
                print(f"wrote {path} ({count} runs)")
                for part, lines in summary(cell, corner, tables, sources, count,
                                           time.monotonic() - started).items():
                    rows.setdefault(part, []).extend(lines)
            if args.report:
                report(args.report, cell, rows,
                       f"python3 -m yacrdl.characterise lib {name} --jobs {args.jobs} --report {args.report}")
                print(f"wrote {args.report}")
        elif args.command == "check":
            misses = 0
            for name in args.cells:
                cell = read_cell(name)
                netlist = Path(args.netlists) / f"{name}.spice"
                if not netlist.is_file():
                    raise CharError(f"{netlist}: no extracted netlist; run signoff extract first")
                for corner in args.corner or list(sim.CORNERS):
                    lib = Path(args.libs) / f"yacrdl_{sim.corner(corner)[1]['name']}.lib"
                    if not lib.is_file():
                        raise CharError(f"{lib}: no Liberty")
                    lines, n = check(cell, netlist, corner, lib.read_text(), args.work, args.jobs)
                    print("\n".join(lines))
                    misses += n
            print(f"{misses} misses")
            if misses:
                return 1
        else:
            lib_text = Path(args.lib).read_text()
            for name in args.cells:
                cell = read_cell(name)
                path = Path("cells", family(name), f"{family(name)}.v")
                target = Path(args.out, path.name) if args.out else path
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text(specify(path.read_text(), lib_text, name, cell.specify_point))
                print(f"wrote {target}")
    except (CharError, sim.SimError, OSError) as e:
        print(f"characterise: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
