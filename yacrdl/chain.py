"""Figures of the chain-state bench, read from the ngspice log of a deck that yacrdl.bench wrote."""
import math
import re
from dataclasses import dataclass, field

from yacrdl import bench

MARK = re.compile(r"^chain: (c\d+) (\S+) end (\d+) high (\S+)n low (\S+)n pass (\d+) vpf (\S*)(?: hold (\S+)n (\S+)n)?\s*$")
VALUE = re.compile(r"^\s*(c\d+_\w+)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*\.meas\s+tran\s+(c\d+_\w+)\s.*failed!?\s*$", re.I)


class ChainError(Exception):
    """A log or a figure that cannot stand, with the reason; no number is given for it."""


class Unsettled(ChainError):
    """The stage's precharge level did not settle to its drivers' level: a result of the design, not of
    the run."""


@dataclass
class Pass:
    end: int
    number: int
    high_ns: float
    low_ns: float
    vpf: dict = field(default_factory=dict)
    meas: dict = field(default_factory=dict)     # name -> float, or None where ngspice failed it
    hold: dict = field(default_factory=dict)     # stage prefix -> (high ns, low ns) of its hold run


def _float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ChainError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ChainError(f"{where}: '{text}' is not a finite number")
    return value


def parse(log):
    """The passes of a log: stage prefix -> subckt, and every pass with its measures."""
    stages, passes, current, done = {}, [], None, False
    printed = {}     # name -> "failed!" or "value", in the current pass
    for no, line in enumerate(log.splitlines(), 1):
        where = f"log line {no}"
        if line.startswith("chain: done"):
            done = True
            break
        m = MARK.match(line)
        if m:
            prefix, subckt, end, high, low, number, vpf, hold_high, hold_low = m.groups()
            if stages.setdefault(prefix, subckt) != subckt:
                raise ChainError(f"{where}: stage {prefix} names two cells")
            key = (int(end), int(number))
            if current is None or (current.end, current.number) != key:
                current = Pass(int(end), int(number), _float(high, where), _float(low, where))
                passes.append(current)
                printed = {}
            current.vpf[prefix] = _float(vpf, where)
            if hold_high is not None:
                current.hold[prefix] = (_float(hold_high, where), _float(hold_low, where))
            continue
        if line.startswith("chain: end of pass"):
            if current is None:
                raise ChainError(f"{where}: end of a pass that never started")
            current = None
            continue
        if current is None:
            continue
        m = FAILED.match(line)
        if m:
            # ngspice writes a failed measure to stderr, so the rerun after the control block can put a
            # second copy ahead of stdout that is still buffered. The same failure twice is one failure.
            name = m.group(1).lower()
            if printed.setdefault(name, "failed!") != "failed!":
                raise ChainError(f"{where}: {name} is printed twice in one pass")
            current.meas[name] = None
            continue
        m = VALUE.match(line)
        if m:
            name = m.group(1).lower()
            if name in printed:
                raise ChainError(f"{where}: {name} is printed twice in one pass")
            printed[name] = "value"
            # a param measure over a failed one prints "failed" as its value
            failed = m.group(2).lower() == "failed"
            current.meas[name] = None if failed else _float(m.group(2), f"{where} ({name})")
    if not done:
        raise ChainError("the log ends before 'chain: done'; the run did not finish")
    if not passes:
        raise ChainError("the log holds no pass")
    return stages, passes


def final_passes(passes, count):
    """The last pass of each phase end, after checking that each end ran exactly count passes."""
    ends = {}
    for p in passes:
        ends.setdefault(p.end, []).append(p)
    out = {}
    for end, got in sorted(ends.items()):
        numbers = sorted(p.number for p in got)
        if numbers != list(range(1, count + 1)):
            raise ChainError(f"end {end}: passes {numbers}, not 1 to {count}")
        out[end] = max(got, key=lambda p: p.number)
    return out


def need(p, name):
    if name not in p.meas:
        raise ChainError(f"end {p.end}, pass {p.number}: no measure {name} in the log")
    if p.meas[name] is None:
        raise ChainError(f"end {p.end}, pass {p.number}: measure {name} failed")
    return p.meas[name]


def maybe(p, name):
    """A delay measure that may fail (the event did not happen); missing from the log is an error."""
    if name not in p.meas:
        raise ChainError(f"end {p.end}, pass {p.number}: no measure {name} in the log")
    return p.meas[name]


def _keys(family, hold, long):
    """The legal vectors' keys, every vector's keys and the idle keys of the short phases, or of the hold
    run; long is whether the stage has a long end."""
    if hold:
        legal = bench.hold_keys(family)
        return legal, legal + bench.hold_skew_keys(family), bench.idle_keys(True, long)
    legal = [str(k) for k in range(1, len(family.vectors) + 1)]
    return legal, legal + bench.skew_keys(family), bench.idle_keys(False, long)


def precharge(p, prefix, family, settle_mv, hold=False):
    """The precharge figures of one stage in one final pass, over the ends of the CK highs before each
    vector and before and after each idle CK low (the short run's long idle CK lows among them). In the
    hold run the drivers' level is the cell's own at the end of the CK high before, so there is no level
    to settle to."""
    vdd = need(p, f"{prefix}_vdd")
    if vdd <= 0:
        raise ChainError(f"end {p.end}: VDD of {prefix} is {vdd}")
    legal, vectors, idles = _keys(family, hold, prefix in p.hold)
    keys = vectors + idles + [bench.after_key(k) for k in idles]
    levels = {k: (need(p, f"{prefix}_lx_{k}"), need(p, f"{prefix}_lxn_{k}")) for k in keys}
    vector_levels = [v for k in legal for v in levels[k]]
    mean = sum(vector_levels) / len(vector_levels)
    settle = None
    if not hold:
        given = p.vpf.get(prefix)
        if given is None:
            raise ChainError(f"end {p.end}: no driver level for {prefix}")
        settle = abs(mean - given * vdd) * 1e3
        if settle > settle_mv:
            raise Unsettled(f"end {p.end}: {prefix} not settled: the drivers' level {given * vdd * 1e3:.1f} mV "
                             f"and the mean precharge level {mean * 1e3:.1f} mV differ by {settle:.1f} mV "
                             f"after the last pass (at most {settle_mv} mV)")
    flat = [v for pair in levels.values() for v in pair]
    return {
        "vdd": vdd,
        "levels": levels,
        "split_mv": max(abs(a - b) for a, b in levels.values()) * 1e3,
        "min_level_pct": min(flat) / vdd * 100,
        "max_level_pct": max(flat) / vdd * 100,
        "eo_idle_pct": max(need(p, f"{prefix}_eo_{k}") for k in idles) / vdd * 100,
        "ei_idle_pct": max(need(p, f"{prefix}_ei_{k}") for k in idles) / vdd * 100,
        "level_mv": mean * 1e3,
        "settle_mv": settle,
    }


def held(p, prefix, family, hold=False):
    """The precharge figures of the cell whose data inputs and EI come from ideal sources (DR-24)."""
    vdd = need(p, f"{prefix}_vdd")
    _, vectors, idles = _keys(family, hold, prefix in p.hold)
    levels = {k: (need(p, f"{prefix}_hlx_{k}"), need(p, f"{prefix}_hlxn_{k}"))
              for k in vectors + idles + [bench.after_key(k) for k in idles]}
    flat = [v for pair in levels.values() for v in pair]
    return {
        "split_mv": max(abs(a - b) for a, b in levels.values()) * 1e3,
        "min_level_pct": min(flat) / vdd * 100,
        "max_level_pct": max(flat) / vdd * 100,
        "eo_idle_pct": max(need(p, f"{prefix}_heo_{k}") for k in idles) / vdd * 100,
        "level_mv": sum(flat) / len(flat) * 1e3,
    }


def vector(p, prefix, family, k, vec, vdd, energy=True):
    """The figures of one vector: delays in ps, energy in fJ, currents in uA. k is the vector's key in the
    log: its number for a legal vector, s1, s2 ... for a skewed one, which has no energy measures, and
    l1, l2 ... in the hold run, whose short CK low holds no level at its end and no energy."""
    x_value = family.function(*vec)
    low_ns = p.low_ns
    lx, lxn = need(p, f"{prefix}_lx_{k}"), need(p, f"{prefix}_lxn_{k}")
    rising = lx if x_value else lxn
    out = {"vector": "".join(map(str, vec)), "void": [], "errors": [], "notes": []}

    # VOID RUNS
    if min(lx, lxn) < 0.2 * vdd:
        out["void"].append(f"an output is at {min(lx, lxn) / vdd * 100:.1f} % of VDD at the CK edge, below 20 %")
    if rising > 0.8 * vdd:
        out["void"].append(f"the rising output is at {rising / vdd * 100:.1f} % of VDD at the CK edge, above 80 %")

    # CK TO OUTPUTS
    for key, what in (("fall", "the falling output through 20 %"), ("rise", "the rising output through 80 %"),
                      ("eo", "EO through 80 %")):
        d = maybe(p, f"{prefix}_{key}_{k}")
        if d is None:
            out[key] = None
            out["notes"].append(f"{what} is not reached before the run ends")
        elif d < 0:
            out[key] = None
            if not out["void"]:
                out["errors"].append(f"{what} crosses {-d * 1e12:.0f} ps before CK falls")
        elif d > low_ns * 1e-9:
            out[key] = None
            out["notes"].append(f"{what} is not reached within CK low ({d * 1e12:.0f} ps)")
        else:
            out[key] = d * 1e12
    have = out["fall"] is not None and out["rise"] is not None
    out["stage"] = max(out["fall"], out["rise"]) if have else None
    out["eo_minus_fall"] = out["eo"] - out["fall"] if out["eo"] is not None and out["fall"] is not None else None
    out["eo_minus_rise"] = out["eo"] - out["rise"] if out["eo"] is not None and out["rise"] is not None else None

    # THE DRIVERS' OWN CROSSINGS: the later output of the later driver; the stage delay less it is what
    # a chain adds per stage
    crossings = [maybe(p, f"{prefix}_d{edge}{j}_{k}") for j in range(len(family.pairs)) for edge in ("fall", "rise")]
    out["driver"] = max(crossings) * 1e12 if all(c is not None and c > 0 for c in crossings) else None
    out["increment"] = out["stage"] - out["driver"] if out["stage"] is not None and out["driver"] is not None else None

    # EI TO EO, signed: both follow the same falling rail and race (DR-19)
    ei = maybe(p, f"{prefix}_ei_{k}")
    out["ei"] = ei * 1e12 if ei is not None else None
    if ei is None:
        out["eieo"] = None
        out["eieo_reason"] = "EI does not reach 80 % before the run ends"
    elif out["eo"] is None:
        out["eieo"] = None
        out["eieo_reason"] = "EO does not reach 80 % within CK low"
    else:
        out["eieo"] = out["eo"] - ei * 1e12
        out["eieo_reason"] = ""

    out["hi"] = None if k.startswith("l") else need(p, f"{prefix}_hi_{k}") * 1e3
    out["level_x"], out["level_xn"] = lx * 1e3, lxn * 1e3
    out["i_pre"] = -need(p, f"{prefix}_ipre_{k}") * 1e6
    if not energy:
        return out
    # ENERGY over the period, CK rise to CK rise
    e_vdd = -vdd * need(p, f"{prefix}_qvdd_{k}")
    e_data = sum(need(p, f"{prefix}_ein_{q.lower()}_{k}") for pair in family.pairs for q in pair)
    e_ck = vdd * need(p, f"{prefix}_qck_{k}")
    e_ei = vdd * need(p, f"{prefix}_qei_{k}")
    e_ck_net, e_ei_net = need(p, f"{prefix}_eck_{k}"), need(p, f"{prefix}_eei_{k}")
    out.update({
        "e_vdd": e_vdd * 1e15, "e_data": e_data * 1e15, "e_ck": e_ck * 1e15, "e_ei": e_ei * 1e15,
        "e_ck_net": e_ck_net * 1e15, "e_ei_net": e_ei_net * 1e15,
        "energy": (e_vdd + e_data + e_ck + e_ei) * 1e15,
        "energy_vdd": e_vdd * 1e15,
        "energy_allnet": (e_vdd + e_data + e_ck_net + e_ei_net) * 1e15,
        "i_eval": -need(p, f"{prefix}_ieval_{k}") * 1e6,
        "ck_ff": need(p, f"{prefix}_qck_{k}") / vdd * 1e15,
    })
    return out


def hazard(p, prefix, family, i, vec, pair, vdd):
    """The figures of one hazard vector (another pair's driver a stage late): where X and X_N end CK low
    and stand when EO crosses 80 %, when each first crosses 20 %, and whether X ends at the function's
    value. Reported, never a rule; a crossing that does not happen is None."""
    def ps(name):
        d = maybe(p, name)
        return d * 1e12 if d is not None and 0 <= d <= p.low_ns * 1e-9 else None
    x, xn = need(p, f"{prefix}_zx_{i}"), need(p, f"{prefix}_zxn_{i}")
    want = family.function(*vec)
    eo = ps(f"{prefix}_zeo_{i}")
    at_eo = (maybe(p, f"{prefix}_zxe_{i}"), maybe(p, f"{prefix}_zxne_{i}")) if eo is not None else (None, None)
    return {
        "vector": "".join(map(str, vec)), "late": family.pairs[pair][0],
        "x_mv": x * 1e3, "xn_mv": xn * 1e3,
        "right": (x > xn) == bool(want) and min(x, xn) < 0.2 * vdd and max(x, xn) > 0.8 * vdd,
        "eo_ps": eo, "x_at_eo_mv": at_eo[0] * 1e3 if at_eo[0] is not None else None,
        "xn_at_eo_mv": at_eo[1] * 1e3 if at_eo[1] is not None else None,
        "fall_x_ps": ps(f"{prefix}_zfx_{i}"), "fall_xn_ps": ps(f"{prefix}_zfxn_{i}"),
    }


def hazard_text(h):
    """One hazard vector's figures in a line of the record."""
    def mv(v):
        return "none" if v is None else f"{v:.0f} mV"
    eo = (f"EO through 80 % at {h['eo_ps']:.0f} ps with X {mv(h['x_at_eo_mv'])}, X_N {mv(h['xn_at_eo_mv'])}"
          if h["eo_ps"] is not None else "EO does not reach 80 % within CK low")
    return (f"{h['vector']} with {h['late']} a stage late: {'right' if h['right'] else 'wrong'} value, X ends CK low "
            f"at {mv(h['x_mv'])}, X_N at {mv(h['xn_mv'])}; {eo}")


def figures(log, conf, cells=None, full=True):
    """Every stage of a chain-state log: {prefix: {"cell", "ends": {end: {...}}}}. Errors raise.
    A final pass with a hold run gives the next end. full is False for the precharge deck, which has
    no delay or energy measures."""
    stages, passes = parse(log)
    finals = final_passes(passes, conf["passes"])
    out = {}
    for prefix, subckt in stages.items():
        cell = (cells or {}).get(prefix, subckt)
        family = bench.FAMILIES[bench.family_of(cell)]
        ends = {}
        for end, p in finals.items():
            if prefix not in p.vpf:
                raise ChainError(f"end {end}: stage {prefix} did not run")
            pre = precharge(p, prefix, family, conf["settle_mv"])
            entry = {"high_ns": p.high_ns, "low_ns": p.low_ns, "precharge": pre, "held": held(p, prefix, family)}
            if full:
                entry["vectors"] = [vector(p, prefix, family, str(k), vec, pre["vdd"])
                                    for k, vec in enumerate(family.vectors, 1)]
                entry["skewed"] = skewed(p, prefix, family, bench.skew_keys(family), pre["vdd"])
                entry["hazard"] = [hazard(p, prefix, family, i, vec, j, pre["vdd"])
                                   for i, (vec, j) in enumerate(family.hazard, 1)]
                _idle(entry, p, prefix, "idle")
            ends[end] = entry
            if prefix in p.hold:
                ends[end + 1] = hold_run(p, prefix, family, conf, full)
        out[prefix] = {"cell": cell, "subckt": subckt, "ends": ends}
    return out


def skewed(p, prefix, family, keys, vdd):
    late = family.pairs[family.late][0]
    out = []
    for key, vec in zip(keys, family.skewed):
        v = vector(p, prefix, family, key, vec, vdd, energy=False)
        v["vector"] = f"{v['vector']} with {late} a stage late"
        out.append(v)
    return out


def _idle(entry, p, prefix, idle):
    vecs = entry["vectors"] + entry["skewed"]
    entry["void"] = [f"{v['vector']}: {r}" for v in vecs for r in v["void"]]
    entry["errors"] = [f"{v['vector']}: {r}" for v in vecs for r in v["errors"]]
    entry["i_pre_idle"] = -need(p, f"{prefix}_ipre_{idle}") * 1e6
    entry["i_eval_idle"] = -need(p, f"{prefix}_ieval_{idle}") * 1e6


def hold_run(p, prefix, family, conf, full):
    """The long phase end, from the hold run of a final pass: each legal and skewed vector after a long
    CK high (its CK low is the short one), and the precharge rows over every long CK high and the long
    idle CK low."""
    high, low = p.hold[prefix]
    pre = precharge(p, prefix, family, conf["settle_mv"], hold=True)
    entry = {"high_ns": high, "low_ns": low, "precharge": pre, "held": held(p, prefix, family, hold=True)}
    if full:
        entry["vectors"] = [vector(p, prefix, family, key, vec, pre["vdd"], energy=False)
                            for key, vec in zip(bench.hold_keys(family), family.vectors)]
        entry["skewed"] = skewed(p, prefix, family, bench.hold_skew_keys(family), pre["vdd"])
        entry["hazard"] = []
        _idle(entry, p, prefix, "lidle")
    return entry
