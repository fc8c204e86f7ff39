"""The sizing loop of one cell: draw, screen before layout, take the best through layout, extraction and
the chain-state bench at both corners, drop what misses a row, choose on the Pareto front.

    python3 -m yacrdl.loop CELL [--commit] [--n N] [--k K] [--seed S] [--out DIR] [--jobs J]
"""
import argparse
import csv
import io
import itertools
import json
import math
import os
import random
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from yacrdl import bench, chain, netlist, precharge, sim, template
from yacrdl.layout import fallback

LIMITS = Path("signoff/yacrdl.limits.toml")
CORNERS = ("typ", "slow")
GRID = 0.01   # um


class LoopError(Exception):
    """A space, record or front the loop cannot use, with the reason."""


# SPACE
NONE = "none"   # the model of an option that leaves the group's devices out


@dataclass
class Option:
    model: str
    w: tuple = None
    l: tuple = None

    @property
    def none(self):
        return self.model == NONE


@dataclass
class Space:
    cell: str
    family: str
    seed: int
    n: int
    k: int
    high_ns: list
    low_ns: list
    loads: dict
    rule: str
    tie_break: list
    reason: str
    groups: dict = field(default_factory=dict)    # group -> {option name: Option}; "" for a group of one
    within: dict = field(default_factory=dict)    # group -> the group it is drawn with ("with" in space.toml)

    @property
    def ends(self):
        return ((self.high_ns[0], self.low_ns[0]), (self.high_ns[1], self.low_ns[1]))

    def combos(self):
        """Every combination of the groups with more than one option, in the file's order. A group drawn
        with another takes its option none wherever that group's option is none, so such combinations
        are listed once."""
        choice = [g for g, opts in self.groups.items() if len(opts) > 1]
        out = []
        for names in itertools.product(*(self.groups[g] for g in choice)):
            combo = dict(zip(choice, names))
            for g in choice:
                if self.left_out(combo, self.within.get(g)):
                    combo[g] = NONE
            if combo not in out:
                out.append(combo)
        return out

    def left_out(self, combo, group):
        """Whether a combination leaves a group's devices out: its option is none, or the group it is
        drawn with is left out."""
        if group is None:
            return False
        if self.option(combo, group).none:
            return True
        return self.left_out(combo, self.within.get(group))

    def option(self, combo, group):
        """The option a combination takes for a group; a group of one option takes that one."""
        opts = self.groups[group]
        return opts[combo[group]] if group in combo else next(iter(opts.values()))


def _range(value, where):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in value)
            or value[0] > value[1]):
        raise LoopError(f"{where} must be [least, most] with 0 < least <= most")
    return tuple(float(v) for v in value)


def _count(conf, key, where):
    value = conf.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise LoopError(f"{where}: {key} must be a count of at least 1")
    return value


def read_space(cell, root=".", hand=None, bench_conf=None):
    fam = bench.family_of(cell)
    path = Path(root, "cells", fam, "space.toml")
    try:
        with path.open("rb") as f:
            conf = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise LoopError(f"{path}: {e}")
    seed = conf.get("seed")
    if not isinstance(seed, int) or isinstance(seed, bool):
        raise LoopError(f"{path}: seed must be an integer")
    n, k = _count(conf, "n", path), _count(conf, "k", path)
    high = _range(conf.get("ck_high_ns"), f"{path}: ck_high_ns")
    low = _range(conf.get("ck_low_ns"), f"{path}: ck_low_ns")
    loads = conf.get("loads", {})
    bench_conf = bench_conf or bench.settings(Path(root, bench.SETTINGS))
    for key in ("out_ff", "eo_ff"):
        if key not in loads:
            raise LoopError(f"{path}: no loads.{key}")
        if loads[key] != bench_conf[key]:
            raise LoopError(f"{path}: loads.{key} is {loads[key]} fF but the chain-state bench settings give "
                            f"{bench_conf[key]} fF; the loop and the precharge deck must load the cell alike")
    choice = conf.get("choice", {})
    if choice.get("rule") != "energy_delay":
        raise LoopError(f"{path}: choice.rule '{choice.get('rule')}' is not known (energy_delay)")
    tie = choice.get("tie_break")
    if tie != ["area", "draw"]:
        raise LoopError(f"{path}: choice.tie_break must be [\"area\", \"draw\"]")
    if not choice.get("reason"):
        raise LoopError(f"{path}: choice.reason is empty; the rule needs its reason")
    space = Space(cell, fam, seed, n, k, list(high), list(low), dict(loads), "energy_delay", tie, choice["reason"])

    hand = netlist.read(hand or Path(root, "cells", fam, f"{fam}.cdl"))
    kinds = {}
    for dev in hand.devices:
        kinds.setdefault(dev.group, dev.kind)
    groups = conf.get("group", {})
    missing, extra = sorted(set(kinds) - set(groups)), sorted(set(groups) - set(kinds))
    if missing or extra:
        raise LoopError(f"{path}: groups differ from the hand CDL's: missing {missing}, extra {extra}")
    # Every PMOS shares one row, so where any option puts a thick-oxide PMOS in it, every PMOS range
    # must fit the row's window beside a thick-oxide device (DR-21).
    hv_row = any(isinstance(o, dict) and str(o.get("model", "")).startswith("sg13_hv")
                 for entry in groups.values() if isinstance(entry, dict)
                 for o in ([entry] if "model" in entry else entry.values()))
    widest = {("n", False): fallback.widest("n", False), ("p", False): fallback.widest("p", hv_row),
              ("p", True): fallback.widest("p", True)}
    least_w = _least_width()
    for gname in kinds:
        entry = groups[gname]
        if not isinstance(entry, dict):
            raise LoopError(f"{path}: group.{gname} is not a table")
        entry = dict(entry)
        within = entry.pop("with", None)
        if within is not None:
            if within not in kinds or within == gname:
                raise LoopError(f"{path}: group.{gname} is drawn with '{within}', which is not another group")
            space.within[gname] = within
        table = {"": entry} if "model" in entry else entry
        if not table:
            raise LoopError(f"{path}: group.{gname} has no option")
        opts = {}
        for oname, o in table.items():
            where = f"{path}: group.{gname}" + (f".{oname}" if oname else "")
            if not isinstance(o, dict) or "model" not in o:
                raise LoopError(f"{where}: no model")
            model = o["model"]
            if model == NONE:
                if len(table) < 2 or set(o) != {"model"}:
                    raise LoopError(f"{where}: an option none leaves the devices out; it has no W or L and "
                                    "needs another option beside it")
                opts[oname] = Option(NONE)
                continue
            if model not in netlist.MODELS:
                raise LoopError(f"{where}: unknown model '{model}'")
            if netlist.MODELS[model] != kinds[gname]:
                raise LoopError(f"{where}: {model} is not of the group's kind")
            w, l = _range(o.get("w"), f"{where}.w"), _range(o.get("l"), f"{where}.l")
            hv = model.startswith("sg13_hv")
            top = widest[(kinds[gname], hv)]
            if w[0] < least_w - 1e-9 or w[1] > top + 1e-9:
                beside = " beside a thick-oxide device" if kinds[gname] == "p" and hv_row else ""
                raise LoopError(f"{where}.w {list(w)} lies outside the row's {least_w:g} to {top:g} um{beside}")
            least_l = _hv_least_l() if hv else 0.13
            if l[0] < least_l - 1e-9:
                raise LoopError(f"{where}.l {list(l)} starts below {least_l:g} um")
            opts[oname] = Option(model, w, l)
        space.groups[gname] = opts
    for gname, within in space.within.items():
        if not any(o.none for o in space.groups[within].values()):
            raise LoopError(f"{path}: group.{gname} is drawn with {within}, which has no option none")
        if len(space.groups[gname]) > 1 and not any(o.none for o in space.groups[gname].values()):
            raise LoopError(f"{path}: group.{gname} is drawn with {within} and has options, but no option none "
                            f"for where {within} is left out")
    if k > n:
        raise LoopError(f"{path}: k ({k}) is more than n ({n})")
    return space


def _least_width():
    k = fallback.kit_rules()
    return (k["Cnt_a"] + 2 * k["Cnt_c"]) / 1000


def _hv_least_l():
    return template.load()["thick_oxide"]["hv_pmos_gate_length_min"]["value"]


# DRAW
def snap(value):
    return round(round(value / GRID) * GRID, 2)


def draw(space):
    """N candidates with the seed; the combinations are taken in turn, so every one is drawn once N
    reaches their count. Every group draws its W and L from the seed's sequence, whatever its option,
    so a group left out does not shift the draws of the others; its size is then None."""
    rng = random.Random(space.seed)
    combos = space.combos()
    out = []
    for i in range(space.n):
        combo = combos[i % len(combos)]
        sizes = {}
        for g in space.groups:
            o = space.option(combo, g)
            w = rng.random()
            l = rng.random()
            if space.left_out(combo, g):
                sizes[g] = None
                continue
            sizes[g] = (o.model, snap(o.w[0] + w * (o.w[1] - o.w[0])), snap(o.l[0] + l * (o.l[1] - o.l[0])))
        out.append({"id": f"d{i + 1:03d}", "draw": i + 1, "options": dict(combo), "sizes": sizes})
    return out


def hand_point(space, hand):
    """The hand CDL's sizes as a candidate, with the option each group's model and L match."""
    sizes = {}
    for dev in netlist.read(hand).devices:
        sizes.setdefault(dev.group, (dev.model, dev.w, dev.l))
    return fixed_point(space, sizes, "hand", hand)


def fixed_point(space, sizes, name, where):
    """A candidate that is not drawn (the hand point, the committed chosen point); a group sized None
    is left out."""
    missing = sorted(set(space.groups) - set(sizes))
    if missing:
        raise LoopError(f"{where}: no size for group(s) {missing}")
    options = {}
    for g, opts in space.groups.items():
        if len(opts) == 1:
            continue
        if sizes[g] is None:
            fits = [option for option, o in opts.items() if o.none]
            what = "left out"
        else:
            model, w, l = sizes[g]
            fits = [option for option, o in opts.items() if o.model == model and o.l[0] <= l <= o.l[1]]
            what = f"{model}, L {l:g} um"
        if not fits:
            raise LoopError(f"{where}: group {g} ({what}) matches no option of the space")
        options[g] = fits[0]
    for g in space.groups:
        if space.left_out(options, g) != (sizes[g] is None):
            raise LoopError(f"{where}: group {g} is {'left out' if sizes[g] is None else 'sized'}, but the "
                            f"options {options} {'keep' if sizes[g] is None else 'leave out'} its devices")
    return {"id": name, "draw": 0, "options": options, "sizes": {g: sizes[g] for g in space.groups}}


def device_sizes(hand, cand):
    """Per device of the hand CDL (w, l, model) from a candidate's group sizes, or None where its group is
    left out."""
    cell = netlist.read(hand)
    out = {}
    for d in cell.devices:
        size = cand["sizes"][d.group]
        out[d.name] = None if size is None else (size[1], size[2], size[0])
    return out


# JUDGING
def locked_rows(path=LIMITS):
    """The precharge rows of the locked specification: {figure key: (min, max, row name)}."""
    try:
        with Path(path).open("rb") as f:
            specs = tomllib.load(f).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise LoopError(f"{path}: {e}")
    keys = {figure: key for figure, key, _ in precharge.ROWS}
    rows = {}
    for s in specs:
        bench_name, _, figure = str(s.get("figure", "")).partition(".")
        if bench_name != "precharge":
            continue
        if figure not in keys:
            raise LoopError(f"{path}: row {s.get('name')} names {s.get('figure')}, which the precharge bench does not print")
        rows[keys[figure]] = (s.get("min"), s.get("max"), s.get("name"))
    if len(rows) != len(keys):
        raise LoopError(f"{path}: {len(rows)} precharge rows, not {len(keys)}")
    return rows


def judge(corner, figs, rows):
    """Reasons to drop a candidate at one corner; figs is the summary of summarise()."""
    reasons = []
    for e, end in figs["ends"].items():
        at = f"{corner}, CK {end['high_ns']:g}/{end['low_ns']:g} ns"
        # The rows hold in the chain state and with the data inputs held at the precharge level (DR-24)
        for where, values in ((at, end), (f"{at}, inputs held", end["held"])):
            for key, (least, most, name) in rows.items():
                v = values[key]
                if least is not None and v < least:
                    reasons.append(f"{where}: {name} {v:.4g} under {least:g}")
                if most is not None and v > most:
                    reasons.append(f"{where}: {name} {v:.4g} over {most:g}")
        for r in end["void"]:
            reasons.append(f"{at}: void run, {r}")
        for r in end["errors"]:
            reasons.append(f"{at}: {r}")
        for r in end["unresolved"]:
            reasons.append(f"{at}: {r}")
        # DR-17: EO must not rise before the falling output has fallen
        for vec, gap in end["eo_after_fall"]:
            if gap is not None and gap <= 0:
                reasons.append(f"{at}: {vec}: EO crosses 80 % {-gap:.0f} ps before the falling output crosses 20 %")
    return reasons


def _worst(values, pick):
    return pick(values) if values and all(v is not None for v in values) else None


def summarise(found, phase_split):
    """One corner's chain figures, condensed: per end the rows' figures and the drop inputs, and the
    figures of the front."""
    ends = {}
    for e, end in found["ends"].items():
        pre, vecs, skew = end["precharge"], end["vectors"], end["skewed"]
        # The hold run's vectors have a short CK low and no energy measures
        energy = "energy" in vecs[0]
        if energy and len(phase_split.get(e, [])) != len(vecs):
            raise chain.ChainError(f"end {e}: {len(phase_split.get(e, []))} rows of phase energy for {len(vecs)} vectors")
        unresolved = [f"{v['vector']}: {n}" for v in vecs + skew for n in v["notes"]]
        hold = end["held"]
        ends[e] = {
            "high_ns": end["high_ns"], "low_ns": end["low_ns"],
            "split_mv": pre["split_mv"], "min_level_pct": pre["min_level_pct"],
            "max_level_pct": pre["max_level_pct"], "eo_idle_pct": pre["eo_idle_pct"],
            "level_mv": pre["level_mv"],
            "held": {k: hold[k] for k in ("split_mv", "min_level_pct", "max_level_pct", "eo_idle_pct")},
            "held_split_mv": hold["split_mv"], "held_min_level_pct": hold["min_level_pct"],
            "held_max_level_pct": hold["max_level_pct"], "held_eo_idle_pct": hold["eo_idle_pct"],
            "void": end["void"], "errors": end["errors"], "unresolved": unresolved,
            "eo_after_fall": [(v["vector"], v["eo_minus_fall"]) for v in vecs + skew],
            "skew_stage_ps": _worst([v["stage"] for v in skew], max),
            "skew_eo_ps": _worst([v["eo"] for v in skew], max),
            "skew_eo_minus_fall_ps": _worst([v["eo_minus_fall"] for v in skew], min),
            "driver_ps": _worst([v["driver"] for v in vecs], max),
            "increment_ps": _worst([v["increment"] for v in vecs], max),
            "hazard": end["hazard"],
            "stage_ps": _worst([v["stage"] for v in vecs], max),
            "fall_ps": _worst([v["fall"] for v in vecs], max),
            "rise_ps": _worst([v["rise"] for v in vecs], max),
            "eo_ps": _worst([v["eo"] for v in vecs], max),
            "eo_minus_fall_ps": _worst([v["eo_minus_fall"] for v in vecs], min),
            "eo_minus_rise_ps": _worst([v["eo_minus_rise"] for v in vecs], min),
            "eieo_min_ps": min((v["eieo"] for v in vecs if v["eieo"] is not None), default=None),
            "eieo_max_ps": max((v["eieo"] for v in vecs if v["eieo"] is not None), default=None),
            "eieo_missing": [f"{v['vector']}: {v['eieo_reason']}" for v in vecs if v["eieo"] is None],
            "rise_end_mv": _worst([v["hi"] for v in vecs], min),
            "i_pre_ua": max(v["i_pre"] for v in vecs),
            "i_eval_idle_ua": end["i_eval_idle"],
        }
        if energy:
            ends[e].update({
                "ck_ff": sum(v["ck_ff"] for v in vecs) / len(vecs),
                "energy_fj": sum(v["energy"] for v in vecs) / len(vecs),
                "energy_vdd_fj": sum(v["energy_vdd"] for v in vecs) / len(vecs),
                "energy_allnet_fj": sum(v["energy_allnet"] for v in vecs) / len(vecs),
                "e_pre_fj": sum(s["pre"] for s in phase_split[e]) / len(vecs),
                "e_eval_fj": sum(s["eval"] for s in phase_split[e]) / len(vecs),
                "e_data_fj": sum(v["e_data"] for v in vecs) / len(vecs),
            })
    short = ends[1]
    stage = [v["stage_ps"] for v in ends.values()]
    return {
        "ends": ends,
        "stage_ps": _worst(stage, max),
        "driver_ps": _worst([v["driver_ps"] for v in ends.values()], max),
        "increment_ps": _worst([v["increment_ps"] for v in ends.values()], max),
        "skew_stage_ps": _worst([v["skew_stage_ps"] for v in ends.values()], max),
        "skew_eo_minus_fall_ps": _worst([v["skew_eo_minus_fall_ps"] for v in ends.values()], min),
        "ck_ff": short["ck_ff"],
        "hazard": [f"CK {v['high_ns']:g}/{v['low_ns']:g} ns: {chain.hazard_text(h)}" for v in ends.values()
                   for h in v["hazard"]],
        "fall_ps": _worst([v["fall_ps"] for v in ends.values()], max),
        "rise_ps": _worst([v["rise_ps"] for v in ends.values()], max),
        "eo_ps": _worst([v["eo_ps"] for v in ends.values()], max),
        "eo_minus_fall_ps": _worst([v["eo_minus_fall_ps"] for v in ends.values()], min),
        "eo_minus_rise_ps": _worst([v["eo_minus_rise_ps"] for v in ends.values()], min),
        "eieo_min_ps": min((v["eieo_min_ps"] for v in ends.values() if v["eieo_min_ps"] is not None), default=None),
        "eieo_max_ps": max((v["eieo_max_ps"] for v in ends.values() if v["eieo_max_ps"] is not None), default=None),
        "eieo_missing": [f"CK {v['high_ns']:g}/{v['low_ns']:g} ns: {m}" for v in ends.values() for m in v["eieo_missing"]],
        # Energy per evaluation at the shortest phases the cell claims
        "energy_fj": short["energy_fj"],
        "energy_vdd_fj": short["energy_vdd_fj"],
        "energy_allnet_fj": short["energy_allnet_fj"],
        "e_pre_fj": short["e_pre_fj"], "e_eval_fj": short["e_eval_fj"], "e_data_fj": short["e_data_fj"],
    }


def phase_energy(log, conf, cell=None, prefix="c1"):
    """Per end and vector, the energy of CK high (VDD while high, and the CK driver) and of CK low (VDD
    while low, and the EI driver), in fJ."""
    stages, passes = chain.parse(log)
    if prefix not in stages:
        raise chain.ChainError(f"no stage {prefix} in the log")
    count = len(bench.FAMILIES[bench.family_of(cell or stages[prefix])].vectors)
    finals = chain.final_passes(passes, conf["passes"])
    out = {}
    for e, p in finals.items():
        vdd = chain.need(p, f"{prefix}_vdd")
        rows = []
        for k in range(1, count + 1):
            a, m, b = (chain.need(p, f"{prefix}_qvdd_{k}{s}") for s in ("a", "m", "b"))
            ck, ei = chain.need(p, f"{prefix}_qck_{k}"), chain.need(p, f"{prefix}_qei_{k}")
            rows.append({"pre": (-vdd * (m - a) + vdd * ck) * 1e15, "eval": (-vdd * (b - m) + vdd * ei) * 1e15})
        if f"{prefix}_qvdd_{count + 1}a" in p.meas:
            raise chain.ChainError(f"end {e}: VDD charge measures of more than the cell's {count} vectors")
        out[e] = rows
    return out


# PARETO FRONT AND CHOICE
def _figures_ok(point, keys):
    for key in keys:
        v = point.get(key)
        if v is None or not isinstance(v, (int, float)) or math.isnan(v) or math.isinf(v):
            raise LoopError(f"candidate {point.get('id')}: figure {key} is {v!r}; the front needs a number")


FRONT = ("stage_ps", "energy_fj", "area_um2")


def front(points, keys=FRONT):
    """The points no other point dominates, minimising every key; equal points both stay."""
    for p in points:
        _figures_ok(p, keys)
    out = []
    for p in points:
        dominated = any(all(q[k] <= p[k] for k in keys) and any(q[k] < p[k] for k in keys)
                        for q in points if q is not p)
        if not dominated:
            out.append(p)
    return out


def choose(points):
    """Least energy times delay; ties go to the smaller area, then the earlier draw."""
    if not points:
        raise LoopError("the front is empty; nothing to choose")
    for p in points:
        _figures_ok(p, FRONT + ("draw",))
    return min(points, key=lambda p: (p["energy_fj"] * p["stage_ps"], p["area_um2"], p["draw"]))


# STEPS, each run in a worker process
def _sized(cand, space, folder, hand):
    text = netlist.sized_text(hand, space.cell, device_sizes(hand, cand),
                              source=f"the sizes of loop candidate {cand['id']}")
    path = Path(folder, f"{space.cell}.cdl")
    path.write_text(text)
    return path


def _bench(space, netlist_path, folder, corner):
    conf = dict(bench.settings(), out_ff=space.loads["out_ff"], eo_ff=space.loads["eo_ff"])
    deck = bench.chain_deck(space.cell, space.ends, conf, subckt=space.cell)
    log = sim.run(deck, netlist_path, folder, corner)
    found = chain.figures(log, conf, {"c1": space.cell})["c1"]
    return summarise(found, phase_energy(log, conf, space.cell))


def screen_task(args):
    cand, space, folder, hand, layout_toml = args
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    out = {"id": cand["id"]}
    try:
        cdl = _sized(cand, space, folder, hand)
        out["width_um"] = fallback.fit(cdl, layout_toml)
    except (fallback.LayoutError, netlist.NetlistError) as e:
        out["refused"] = f"the generator refuses it: {e}"
        return out
    try:
        out["typ"] = _bench(space, cdl, folder / "screen" / "typ", "typ")
    except chain.Unsettled as e:
        out["bench_error"] = f"typ, pre-layout: {e}"
    except (chain.ChainError, sim.SimError) as e:
        out["error"] = f"typ, pre-layout: {e}"
    out["seconds"] = time.monotonic() - start
    return out


def layout_task(args):
    cand, space, folder, layout_toml = args
    folder = Path(folder)
    start = time.monotonic()
    cdl = folder / f"{space.cell}.cdl"
    gds = folder / f"{space.cell}.gds"
    out = {"id": cand["id"]}
    try:
        gen = fallback.build(cdl, layout_toml, gds)
        out["route_rounds"] = gen.route_rounds
        out["width_um"] = gen.width / 1000
    except (fallback.LayoutError, netlist.NetlistError) as e:
        out["refused"] = f"the generator refuses it: {e}"
        out["seconds"] = time.monotonic() - start
        return out
    out["extracted"], err = extract(space.cell, folder)
    if err:
        out["error"] = err
    out["seconds"] = time.monotonic() - start
    return out


def extract(cell, folder):
    """Magic's extraction, C only, by `signoff extract`, with the candidate's folder as its root so that
    workers do not share build/extracted/. It also matches the layout against the sized CDL."""
    folder = Path(folder)
    conf = folder / "extract.toml"
    conf.write_text("\n".join([
        'kind = "cells"', 'kit = "ihp-sg13g2"',
        "[[corner]]", 'name = "typ_1p20V_25C"', 'process = "tt"', "vdd = 1.2", "temp = 25",
        "[library]", f'cells = ["{cell}"]', f'layout = "{cell}.gds"',
        "[[cell]]", f'name = "{cell}"', f'schematic = "{cell}.cdl"',
        'ports = "' + " ".join(bench.FAMILIES[bench.family_of(cell)].ports) + '"', ""]))
    if not shutil.which("signoff"):
        return None, "signoff is not on PATH; the loop extracts with `signoff extract`"
    done = subprocess.run(["signoff", "extract", "extract.toml", cell], cwd=folder, capture_output=True, text=True)
    (folder / "extract.out").write_text(done.stdout + done.stderr)
    spice = folder / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not spice.is_file():
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        return None, f"extraction failed: {last[0]}"
    return str(spice), None


def bench_task(args):
    cand_id, space, netlist_path, folder, corner = args
    start = time.monotonic()
    out = {"id": cand_id, "corner": corner}
    try:
        out["figures"] = _bench(space, netlist_path, folder, corner)
    except chain.Unsettled as e:
        out["unsettled"] = f"{corner}: {e}"
    except (chain.ChainError, sim.SimError) as e:
        out["error"] = f"{corner}: {e}"
    out["seconds"] = time.monotonic() - start
    return out


# THE LOOP
def run(space, out_dir, jobs, hand, layout_toml, log=print, header=""):
    """Every step of the loop. A tool fault (ngspice, extraction, an unreadable log) gives its candidate
    the status error and stops the loop after the step it happened in, with no choice."""
    rows = locked_rows()
    base = Path(out_dir, space.cell)
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)
    # The hand point and the committed chosen point always go through layout, beside the K drawn ones.
    fixed = [hand_point(space, hand)]
    committed = chosen_sizes(space.family, space.cell)
    if committed and committed != fixed[0]["sizes"]:
        fixed.append(fixed_point(space, committed, "committed", f"cells/{space.family}/chosen.toml"))
    cands = fixed + draw(space)
    by_id = {c["id"]: c for c in cands}
    post = []
    timing = {"start": time.monotonic()}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # SCREENING at typ before layout
        log(f"loop: {space.cell}: {space.n} points drawn (seed {space.seed}) and {', '.join(c['id'] for c in fixed)}; "
            f"screening at typ before layout, {jobs} workers")
        screened = list(pool.map(screen_task, [(c, space, str(base / c["id"]), str(hand), str(layout_toml))
                                               for c in cands]))
        for s in screened:
            c = by_id[s["id"]]
            c["screen"] = s
            c["width_um"] = s.get("width_um")
            c["area_um2"] = round(s["width_um"] * template.load()["cell"]["height"], 4) \
                if "width_um" in s else None
            if "error" in s:
                c["status"], c["reasons"] = "error", [s["error"]]
            elif "refused" in s:
                c["status"], c["reasons"] = "refused", [s["refused"]]
            elif "bench_error" in s:
                c["status"], c["reasons"] = "screened_out", [s["bench_error"]]
            else:
                c["reasons"] = judge("typ, pre-layout", s["typ"], rows)
                c["status"] = "screened_out" if c["reasons"] else "screened"
            c["screen_reasons"] = list(c["reasons"])
        timing["layout_start"] = time.monotonic()

        # LAYOUT AND EXTRACTION of the hand point, the committed point and the best K drawn
        if not _errors(cands):
            drawn = cands[len(fixed):]
            taken = pick_for_layout(drawn, space)
            post = [c for c in fixed if c["status"] != "refused"] + taken
            for c in drawn:
                if c not in taken and c["status"] == "screened":
                    c["status"] = "not_taken"
            log(f"loop: through layout: {' '.join(c['id'] for c in post)}")
            laid = list(pool.map(layout_task, [(c, space, str(base / c["id"]), str(layout_toml)) for c in post]))
            for res in laid:
                c = by_id[res["id"]]
                c["layout"] = res
                if "width_um" in res:
                    c["width_um"] = res["width_um"]
                    c["area_um2"] = round(res["width_um"] * template.load()["cell"]["height"], 4)
                if "error" in res:
                    c["status"], c["reasons"] = "error", [res["error"]]
                elif "refused" in res:
                    c["status"], c["reasons"] = "refused", [res["refused"]]

        # CHAIN-STATE BENCH at both corners on the extracted netlists
        if not _errors(cands):
            jobs_bench = [(c["id"], space, c["layout"]["extracted"], str(base / c["id"] / "chain" / corner), corner)
                          for c in post if c["status"] != "refused" for corner in CORNERS]
            for res in pool.map(bench_task, jobs_bench):
                by_id[res["id"]].setdefault("post", {})[res["corner"]] = res
    timing["end"] = time.monotonic()

    # JUDGING
    for c in post:
        if "post" not in c:
            continue
        reasons, faults = [], []
        for corner in CORNERS:
            res = c["post"][corner]
            if "error" in res:
                faults.append(res["error"])
            elif "unsettled" in res:
                reasons.append(res["unsettled"])
            else:
                reasons += judge(corner, res["figures"], rows)
        c["reasons"] = faults or reasons
        c["status"] = "error" if faults else "dropped" if reasons else "kept"
    on_front, chosen = [], None
    if not _errors(cands):
        kept = [flat(c) for c in post if c["status"] == "kept"]
        on_front = front(kept) if kept else []
        chosen = choose(on_front) if on_front else None
        for c in post:
            if any(p["id"] == c["id"] for p in on_front):
                c["status"] = "front"
        if chosen:
            by_id[chosen["id"]]["status"] = "chosen"
    write_records(base, space, cands, on_front, header)
    seconds = [c["layout"]["seconds"] + sum(c["post"][k]["seconds"] for k in CORNERS)
               for c in post if "post" in c]
    (base / "timing.txt").write_text(
        f"wall time {timing['end'] - timing['start']:.0f} s with {jobs} workers; screening "
        f"{timing['layout_start'] - timing['start']:.0f} s; post-layout {timing['end'] - timing['layout_start']:.0f} s\n"
        f"post-layout candidate (layout, extraction, typ and slow benches, one worker each step): "
        f"{min(seconds):.0f} to {max(seconds):.0f} s\n" if seconds else "no post-layout candidate\n")
    return cands, on_front, chosen


def _errors(cands):
    return [c for c in cands if c.get("status") == "error"]


def pick_for_layout(cands, space):
    """The best K screened points: the best of each combination first, in the combinations' order,
    then the best left. A point that missed a rule before layout ranks after every one that met them,
    and among such points the one with fewer reasons ranks first."""
    ranked = sorted((c for c in cands if c["status"] in ("screened", "screened_out") and "typ" in c["screen"]),
                    key=lambda c: (c["status"] != "screened", len(c["reasons"]), _score(c["screen"]["typ"]),
                                   c["draw"]))
    taken = []
    for combo in space.combos():
        if len(taken) == space.k:
            break
        best = next((c for c in ranked if c["options"] == combo), None)
        if best:
            taken.append(best)
    for c in ranked:
        if len(taken) >= space.k:
            break
        if c not in taken:
            taken.append(c)
    return taken


def _score(figs):
    if figs["stage_ps"] is None:
        return math.inf
    return figs["energy_fj"] * figs["stage_ps"]


def flat(c):
    """The figures of a post-layout candidate that the front and the choice read."""
    typ = c["post"]["typ"]["figures"]
    return {"id": c["id"], "draw": c["draw"], "stage_ps": typ["stage_ps"], "energy_fj": typ["energy_fj"],
            "area_um2": c["area_um2"]}


# RECORDS
def columns(space):
    cols = ["id", "status"] + [g for g, o in space.groups.items() if len(o) > 1]
    for g in space.groups:
        cols += [f"{g}_w", f"{g}_l"]
    cols += ["width_um", "area_um2", "screen_stage_ps", "screen_energy_fj", "high_ns_1", "low_ns_1", "high_ns_2",
             "low_ns_2"]
    for corner in CORNERS:
        cols += [f"{name}_{corner}" for name in (
            "stage_ps", "driver_ps", "increment_ps", "fall_ps", "rise_ps", "eo_ps", "eo_minus_fall_ps",
            "eo_minus_rise_ps", "skew_stage_ps", "skew_eo_minus_fall_ps",
            "eieo_min_ps", "eieo_max_ps", "energy_fj", "energy_vdd_fj", "energy_allnet_fj",
            "e_pre_fj", "e_eval_fj", "e_data_fj", "ck_ff")]
        for e in (1, 2):
            cols += [f"{name}_{corner}_{e}" for name in END_FIGURES]
        cols += [f"eieo_missing_{corner}", f"hazard_{corner}"]
    return cols + ["screen_reason", "reason"]


# Per phase end: the precharge rows' figures, the delays and the rising output at the end of CK low.
END_FIGURES = ("level_mv", "min_level_pct", "max_level_pct", "split_mv", "eo_idle_pct", "held_split_mv",
               "held_min_level_pct", "held_max_level_pct", "held_eo_idle_pct", "i_pre_ua", "i_eval_idle_ua",
               "stage_ps", "fall_ps", "rise_ps", "eo_ps", "skew_stage_ps", "rise_end_mv")


def _fmt(v):
    if v is None:
        return ""
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)


def record_row(c, space):
    row = {"id": c["id"], "status": c["status"]}
    row.update(c["options"])
    for g, size in c["sizes"].items():
        if size is not None:
            row[f"{g}_w"], row[f"{g}_l"] = size[1], size[2]
    row["width_um"], row["area_um2"] = c.get("width_um"), c.get("area_um2")
    typ = c.get("screen", {}).get("typ")
    if typ:
        row["screen_stage_ps"], row["screen_energy_fj"] = typ["stage_ps"], typ["energy_fj"]
    for corner in CORNERS:
        figs = c.get("post", {}).get(corner, {}).get("figures")
        if not figs:
            continue
        for key, v in figs.items():
            if key not in ("ends", "eieo_missing", "hazard"):
                row[f"{key}_{corner}"] = v
        row[f"eieo_missing_{corner}"] = "; ".join(figs["eieo_missing"])
        row[f"hazard_{corner}"] = "; ".join(figs["hazard"])
        for e, end in figs["ends"].items():
            row[f"high_ns_{e}"], row[f"low_ns_{e}"] = end["high_ns"], end["low_ns"]
            for key in END_FIGURES:
                row[f"{key}_{corner}_{e}"] = end[key]
    row["screen_reason"] = "; ".join(c.get("screen_reasons", []))
    row["reason"] = "; ".join(c.get("reasons", []))
    return {k: _fmt(row.get(k)) for k in columns(space)}


def csv_text(rows, cols, header=""):
    buf = io.StringIO()
    if header:
        buf.write(header)
    w = csv.DictWriter(buf, fieldnames=cols, lineterminator="\n")
    w.writeheader()
    for r in rows:
        w.writerow(r)
    return buf.getvalue()


def record_texts(space, cands, on_front, header=""):
    """The records of every candidate and of the front, as CSV text."""
    cols = columns(space)
    rows = [record_row(c, space) for c in cands]
    ids = {p["id"] for p in on_front}
    return csv_text(rows, cols, header), csv_text([r for r in rows if r["id"] in ids], cols, header)


def write_records(base, space, cands, on_front, header=""):
    records, pareto = record_texts(space, cands, on_front, header)
    (base / "records.csv").write_text(records)
    (base / "pareto.csv").write_text(pareto)
    (base / "records.json").write_text(json.dumps(cands, indent=1, default=str, sort_keys=True) + "\n")


# SUMMARY
def best_by_option(cands, space):
    """For each option of each group with several, its best post-layout point: a kept one by energy
    times delay, else the dropped one with the fewest reasons."""
    post = [c for c in cands if "post" in c]
    out = []
    for g, opts in space.groups.items():
        if len(opts) < 2:
            continue
        for name in opts:
            mine = [c for c in post if c["options"].get(g) == name]
            if not mine:
                out.append((g, name, None))
                continue
            def rank(c):
                typ = c["post"]["typ"].get("figures")
                score = _score(typ) if typ else math.inf
                return (c["status"] not in ("kept", "front", "chosen"), len(c["reasons"]), score, c["draw"])
            out.append((g, name, min(mine, key=rank)))
    return out


def _ps(v):
    return "-" if v is None else f"{v:.0f} ps"


def summary(cands, on_front, chosen, space):
    lines = [f"loop {space.cell}: seed {space.seed}, n {space.n}, k {space.k}, CK phases "
             f"{space.high_ns[0]:g} to {space.high_ns[1]:g} ns high, {space.low_ns[0]:g} to {space.low_ns[1]:g} ns low"]
    counts = {}
    for c in cands:
        counts[c["status"]] = counts.get(c["status"], 0) + 1
    lines.append("status: " + ", ".join(f"{k} {v}" for k, v in sorted(counts.items())))
    faults = _errors(cands)
    if faults:
        lines.append("tool faults; the loop stopped after the step they happened in and chose nothing:")
        lines += [f"  {c['id']}: " + "; ".join(c["reasons"]) for c in faults]
        return "\n".join(lines) + "\n"
    lines.append("best point of each option (post-layout; level in mV at the short and long phase ends):")
    for g, name, c in best_by_option(cands, space):
        if c is None:
            lines.append(f"  {g} {name}: no point went through layout")
            continue
        levels = []
        for corner in CORNERS:
            figs = c["post"].get(corner, {}).get("figures") if "post" in c else None
            if figs:
                levels.append(f"{corner} " + "/".join(f"{end['level_mv']:.0f}" for end in figs["ends"].values()))
        typ = c.get("post", {}).get("typ", {}).get("figures")
        delay = (f"stage {typ['stage_ps']:.0f} ps (increment {_ps(typ['increment_ps'])}), {typ['energy_fj']:.1f} fJ, "
                 f"CK pin {typ['ck_ff']:.2f} fF" if typ and typ["stage_ps"] else "stage -")
        lines.append(f"  {g} {name}: {c['id']} ({c['status']}), {delay}, {c['area_um2']:.2f} um2, "
                     f"level {', '.join(levels) or '-'}" + (f"; {c['reasons'][0]}" if c["reasons"] else ""))
    if chosen:
        lines.append(f"front: {len(on_front)} points; chosen {chosen['id']}: stage {chosen['stage_ps']:.0f} ps, "
                     f"{chosen['energy_fj']:.2f} fJ, {chosen['area_um2']:.2f} um2")
    else:
        lines.append("front: empty; every point through layout was dropped:")
        for c in cands:
            if "layout" in c:
                lines.append(f"  {c['id']}: " + "; ".join(c["reasons"]))
    return "\n".join(lines) + "\n"


# COMMIT
def source_commit():
    """The commit the run starts from, and whether tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"{head}{' with changes' if dirty else ''}" if head else "no git commit"


def record_header(space, command, source):
    return (f"# Generated by `{command}` (seed {space.seed}, n {space.n}, k {space.k}, CK high {space.high_ns[0]:g} "
            f"to {space.high_ns[1]:g} ns, low {space.low_ns[0]:g} to {space.low_ns[1]:g} ns) on commit {source}; "
            "do not edit, run the loop again.\n")


def commit(space, cands, on_front, chosen, base, command, source):
    header = record_header(space, command, source)
    out = Path("reports/loop")
    out.mkdir(parents=True, exist_ok=True)
    records, pareto = record_texts(space, cands, on_front, header)
    (out / f"{space.cell}.csv").write_text(records)
    (out / f"{space.cell}.pareto.csv").write_text(pareto)
    c = next(x for x in cands if x["id"] == chosen["id"])
    chosen_toml = Path("cells", space.family, "chosen.toml")
    lines = [header.rstrip(), "", f"[{space.cell}]", f'id = "{c["id"]}"']
    lines += [f'{g} = "{o}"' for g, o in c["options"].items()]
    lines += [f"high_ns = [{space.high_ns[0]:g}, {space.high_ns[1]:g}]",
              f"low_ns = [{space.low_ns[0]:g}, {space.low_ns[1]:g}]", "", f"[{space.cell}.sizes]"]
    lines += [f'{g} = "{NONE}"' if size is None else
              f'{g} = {{ model = "{size[0]}", w = {size[1]:g}, l = {size[2]:g} }}' for g, size in c["sizes"].items()]
    _update_table(chosen_toml, space.cell, "\n".join(lines[2:]) + "\n", header)
    phases = Path("cells", space.family, "ck_phases.toml")
    _update_table(phases, space.cell, f"[{space.cell}]\nhigh_ns = [{space.high_ns[0]:g}, {space.high_ns[1]:g}]\n"
                  f"low_ns = [{space.low_ns[0]:g}, {space.low_ns[1]:g}]\n", None)


def _update_table(path, cell, block, header):
    """Replace the tables of one cell in a TOML file of one table per cell, keeping the others."""
    text = path.read_text() if path.exists() else ""
    keep, skip = [], False
    for line in text.splitlines():
        if line.startswith("["):
            name = line.strip("[] ").split(".")[0]
            skip = name == cell
        if not skip:
            keep.append(line)
    if header:
        keep = [l for l in keep if not l.startswith("# Generated by `")]
        keep.insert(0, header.rstrip())
    body = "\n".join(keep).rstrip() + "\n\n" + block
    path.write_text(body)
    with path.open("rb") as f:
        tomllib.load(f)


def chosen_sizes(family, cell, root="."):
    """The chosen point of a cell from cells/FAMILY/chosen.toml as {group: (model, w, l)}, a group whose
    devices are left out as None (written "none"), or None where the loop has chosen none yet."""
    path = Path(root, "cells", family, "chosen.toml")
    if not path.exists():
        return None
    try:
        with path.open("rb") as f:
            entry = tomllib.load(f).get(cell)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise LoopError(f"{path}: {e}")
    if entry is None:
        return None
    sizes = entry.get("sizes")
    if not isinstance(sizes, dict) or not sizes:
        raise LoopError(f"{path}: {cell} has no sizes")
    out = {}
    for g, v in sizes.items():
        if v == NONE:
            out[g] = None   # the group's devices are left out
            continue
        try:
            model, w, l = v["model"], float(v["w"]), float(v["l"])
        except (KeyError, TypeError, ValueError):
            raise LoopError(f"{path}: {cell}.sizes.{g} needs model, w and l")
        if model not in netlist.MODELS:
            raise LoopError(f"{path}: {cell}.sizes.{g}: unknown model '{model}'")
        out[g] = (model, w, l)
    return out


def sized_cdl(family, cell, root="."):
    """The sized CDL of a cell: the hand CDL with the chosen point's sizes, or with hand sizes before
    the loop has chosen."""
    hand = Path(root, "cells", family, f"{family}.cdl")
    sizes = chosen_sizes(family, cell, root)
    if sizes is None:
        return netlist.sized_text(hand, cell)
    groups = {d.group for d in netlist.read(hand).devices}
    if set(sizes) != groups:
        raise LoopError(f"cells/{family}/chosen.toml: {cell} sizes groups {sorted(sizes)}, the hand CDL "
                        f"has {sorted(groups)}")
    return netlist.sized_text(hand, cell, device_sizes(hand, {"sizes": sizes}),
                              source=f"the sizes of cells/{family}/chosen.toml")


# COMMAND LINE
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="yacrdl loop", description="the sizing loop of one cell")
    ap.add_argument("cell")
    ap.add_argument("--commit", action="store_true", help="write reports/loop, chosen.toml and the sized CDL")
    ap.add_argument("--n", type=int, help="points drawn, in place of space.toml's n")
    ap.add_argument("--k", type=int, help="points taken through layout, in place of space.toml's k")
    ap.add_argument("--out", default="build/loop", help="run folder; each candidate in OUT/CELL/ID/")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="workers (default: the cores)")
    ap.add_argument("--high-ns", type=float, nargs=2, metavar=("SHORT", "LONG"),
                    help="CK high at the two phase ends, in place of space.toml's (not with --commit)")
    ap.add_argument("--low-ns", type=float, nargs=2, metavar=("SHORT", "LONG"),
                    help="CK low at the two phase ends, in place of space.toml's (not with --commit)")
    args = ap.parse_args(argv)
    command = "yacrdl loop " + " ".join(argv)
    try:
        space = read_space(args.cell)
        if args.n is not None:
            space.n = args.n
        if args.k is not None:
            space.k = args.k
        if space.n < 1 or space.k < 1 or space.k > space.n or args.jobs < 1:
            raise LoopError("n, k and jobs must be counts of at least 1, with k at most n")
        if args.commit and Path(args.out).resolve() != Path("build/loop").resolve():
            raise LoopError("--commit takes the run in build/loop only")
        if args.commit and (args.high_ns or args.low_ns):
            raise LoopError("--commit takes the CK phases of space.toml only")
        if args.high_ns:
            space.high_ns = list(_range(args.high_ns, "--high-ns"))
        if args.low_ns:
            space.low_ns = list(_range(args.low_ns, "--low-ns"))
        hand = Path("cells", space.family, f"{space.family}.cdl")
        layout_toml = Path("cells", space.family, "layout.toml")
        source = source_commit()
        cands, on_front, chosen = run(space, args.out, args.jobs, hand, layout_toml,
                                      header=record_header(space, command, source))
        text = summary(cands, on_front, chosen, space)
        base = Path(args.out, space.cell)
        (base / "summary.txt").write_text(text)
        print(text, end="")
        if _errors(cands) or not chosen:
            return 1
        if args.commit:
            commit(space, cands, on_front, chosen, base, command, source)
            Path("cells", space.family, f"{space.cell}.cdl").write_text(sized_cdl(space.family, space.cell))
            print(f"loop: wrote reports/loop/{space.cell}.csv, .pareto.csv, cells/{space.family}/chosen.toml, "
                  f"ck_phases.toml and {space.cell}.cdl")
    except (LoopError, bench.BenchError, netlist.NetlistError, fallback.LayoutError, chain.ChainError,
            sim.SimError) as e:
        print(f"yacrdl loop: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
