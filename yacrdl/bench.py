"""Chain-state decks: the cell under test fed by copies of itself on the same CK (DR-7, DR-18)."""
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SETTINGS = Path("benches/chain_state.toml")


class BenchError(Exception):
    """A deck that cannot be written, with the reason."""


@dataclass(frozen=True)
class Family:
    ports: tuple          # subckt order
    pairs: tuple          # dual-rail data inputs, true rail first
    function: object      # bits of the pairs -> value of X
    vectors: tuple        # legal vectors in the bench's fixed order
    warmup: tuple         # one vector a warm-up period
    driver_bit: object    # bit -> the driver's own input bits, so that its X equals bit
    late: int             # the pair that may arrive last: it drives pass-transistor sources only (DR-20)
    skewed: tuple         # vectors run with the late pair's driver one stage late; every rule holds
    hazard: tuple         # (vector, pair): vectors run with another pair's driver one stage late;
                          # reported as the hazard it is, never a rule


FAMILIES = {
    "crdl_xor2": Family(
        ports=("A", "A_N", "B", "B_N", "CK", "EI", "EO", "X", "X_N", "VDD", "VSS"),
        pairs=(("A", "A_N"), ("B", "B_N")),
        function=lambda a, b: a ^ b,
        vectors=((0, 0), (0, 1), (1, 0), (1, 1)),
        warmup=((1, 0), (1, 1)),
        driver_bit=lambda bit: (bit, 0),
        late=0,
        # B at its rails gates the pass network; A, a stage late, reaches X and X_N through it. Both
        # senses of X, each a change from the period before.
        skewed=((0, 1), (1, 1)),
        # B a stage late: while B sits at its precharge level, all four pass transistors conduct and
        # A pulls X and X_N down together.
        hazard=(((1, 0), 1),),
    ),
}


def settings(path=SETTINGS):
    try:
        with Path(path).open("rb") as f:
            conf = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BenchError(f"{path}: {e}")
    need = ("passes", "settle_mv", "step_ps", "warmup", "out_ff", "eo_ff", "ck_edge_ps",
            "input_delay_ps", "input_ramp_ps", "ei_delay_ps", "ei_edge_ps", "current_window_ps")
    missing = [k for k in need if k not in conf]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    if not isinstance(conf["passes"], int) or conf["passes"] < 1:
        raise BenchError(f"{path}: passes must be a count of at least 1")
    return conf


def family_of(cell):
    fam, _, drive = cell.rpartition("_")
    if fam not in FAMILIES or not drive.isdigit():
        raise BenchError(f"{cell}: the chain-state bench knows no family for this cell")
    return fam


def phases(cell, root="."):
    """The cell's claimed CK phases in ns: ((high min, low min), (high max, low max))."""
    fam = family_of(cell)
    path = Path(root, "cells", fam, "ck_phases.toml")
    try:
        with path.open("rb") as f:
            entry = tomllib.load(f)[cell]
        high, low = entry["high_ns"], entry["low_ns"]
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BenchError(f"{path}: {e}")
    except (KeyError, TypeError):
        raise BenchError(f"{path}: no high_ns and low_ns for {cell}")
    for name, pair in (("high_ns", high), ("low_ns", low)):
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, (int, float)) and v > 0 for v in pair) or pair[0] > pair[1]):
            raise BenchError(f"{path}: {cell}.{name} must be [shortest, longest] in ns")
    return ((high[0], low[0]), (high[1], low[1]))


def ns(v):
    return f"{v:g}n"


@dataclass
class Stage:
    """One cell under test in a deck, with its prefix and phase ends."""
    cell: str
    prefix: str
    ends: tuple           # ((high ns, low ns), ...) in run order
    subckt: str = ""      # the netlist's name for the cell, where it is not the cell's own
    periods: list = field(default_factory=list)
    last: list = field(default_factory=list)      # measures taken after the last pass

    def __post_init__(self):
        self.subckt = self.subckt or self.cell

    @property
    def family(self):
        return FAMILIES[family_of(self.cell)]


@dataclass(frozen=True)
class Period:
    """One CK period of a run: CK rises at start, falls after high and rises again after low (ns)."""
    start: float
    high: float
    low: float
    key: str              # measure key; "" for a warm-up period
    bits: tuple           # the bit each pair's driver carries
    late: int = -1        # the pair whose driver is a stage late, or -1
    qbit: int = 0         # the bit that the late drivers' driver computes
    evaluate: bool = True
    hold: bool = False    # a period of the hold run

    @property
    def fall(self):
        return self.start + self.high

    @property
    def end(self):
        return self.start + self.high + self.low


# Where a stage has a long phase end, its short run ends with two idle periods of a short CK high and a
# long CK low: the read after the first follows one long idle CK low, the read after the second two in a
# row with a short CK high between them. The hold run's first long CK high starts after the second.
WIDE_IDLE = ("widle", "w2idle")


def idle_keys(hold, long):
    """The idle periods' keys of the short run, where long is whether the stage has a long end, or of
    the hold run."""
    return ["lidle"] if hold else ["idle"] + (list(WIDE_IDLE) if long else [])


def schedule(st, conf):
    """The periods of a stage's run: at the short phases the warm-up, the legal vectors, the skewed ones,
    an idle period (no driver evaluates, EI stays low) and the hazard vectors; then, where the stage has
    a long phase end, two idle periods of a short CK high and a long CK low, and the hold run: a first
    long CK high, each legal and skewed vector after a long CK high, and a long idle period."""
    fam = st.family
    (high, low), long_ = st.ends[0], (st.ends[1] if len(st.ends) > 1 else None)
    if len(fam.warmup) < conf["warmup"]:
        raise BenchError(f"{st.cell}: the family has fewer warm-up vectors than the settings ask")
    idle_bits = (0,) * len(fam.pairs)
    plan = [("", vec, -1, 0, True) for vec in fam.warmup[:conf["warmup"]]]
    plan += [(str(k), vec, -1, 0, True) for k, vec in enumerate(fam.vectors, 1)]
    plan += [(key, vec, fam.late, vec[fam.late], True) for key, vec in zip(skew_keys(fam), fam.skewed)]
    plan += [("idle", idle_bits, -1, 0, False)]
    plan += [(f"z{i}", vec, j, vec[j], True) for i, (vec, j) in enumerate(fam.hazard, 1)]
    out, t = [], 0.0
    for key, bits, late, qbit, evaluate in plan:
        out.append(Period(t, high, low, key, tuple(bits), late, qbit, evaluate))
        t += high + low
    if long_:
        for key in WIDE_IDLE:
            out.append(Period(t, high, long_[1], key, idle_bits, evaluate=False))
            t += high + long_[1]
        # A first long CK high sets the level of the next; it evaluates the last warm-up vector, as the
        # short run does before the first legal vector
        hold = [("", fam.warmup[max(conf["warmup"], 1) - 1], -1, 0)]
        hold += [(key, vec, -1, 0) for key, vec in zip(hold_keys(fam), fam.vectors)]
        hold += [(key, vec, fam.late, vec[fam.late]) for key, vec in zip(hold_skew_keys(fam), fam.skewed)]
        for key, vec, late, qbit in hold:
            out.append(Period(t, long_[0], low, key, tuple(vec), late, qbit, hold=True))
            t += long_[0] + low
        out.append(Period(t, long_[0], long_[1], "lidle", idle_bits, evaluate=False, hold=True))
    return out


def after_idle(q):
    """The end of the CK high that follows an idle period's CK low, in which nothing evaluated: the
    precharge rows hold there too."""
    return q.end + q.high


def after_key(idle):
    """The measure key of the read at after_idle: aidle, alidle."""
    return f"a{idle}"


def hold_start(periods):
    """Start of the hold run, or None."""
    return next((p.start for p in periods if p.hold), None)


def skew_keys(fam):
    return [f"s{i}" for i in range(1, len(fam.skewed) + 1)]


def hold_keys(fam):
    return [f"l{k}" for k in range(1, len(fam.vectors) + 1)]


def hold_skew_keys(fam):
    return [f"l{key}" for key in skew_keys(fam)]


def _t(ns_value):
    return f"{ns_value:.6g}n"


def _pwl(name, node, points):
    return f"V{name} {node} 0 PWL({' '.join(f'{_t(t)} {v}' for t, v in points)})"


def _steps(periods, value):
    """A PWL that changes in the middle of CK high, where no driver input moves."""
    points = [(0, value(periods[0]))]
    for before, p in zip(periods, periods[1:]):
        if value(p) != value(before):
            t = p.start + p.high / 2
            points += [(t, value(before)), (t + 0.001, value(p))]
    return points


def _ramps(periods, delay_ps, edge_ps):
    """0 to 1 in CK low of each evaluating period, delay_ps after CK starts to fall; back to 0 in the
    edge after the period ends."""
    points = [(0, 0)]
    for p in periods:
        if not p.evaluate:
            continue
        rise = p.fall + delay_ps / 1000
        points += [(rise, 0), (rise + edge_ps / 1000, 1), (p.end, 1), (p.end + edge_ps / 1000, 0)]
    return points


def _clock(periods, edge_ps):
    edge = edge_ps / 1000
    points = []
    for p in periods:
        points += [(p.start, 0), (p.start + edge, "{vdd}"), (p.fall, "{vdd}"), (p.fall + edge, 0)]
    last = periods[-1].end
    return points + [(last, 0), (last + edge, "{vdd}")]


def _inputs(fam, bit, level, on):
    """Ideal sources of a stage that computes `bit`: {pin: expression}. Each input sits at the level
    while CK is high and goes to its rail while `on`."""
    out = {}
    for i, (true, comp) in enumerate(fam.pairs):
        dbit = fam.driver_bit(0)[i], fam.driver_bit(1)[i]
        b = bit if dbit == (0, 1) else f"(1-{bit})" if dbit == (1, 0) else str(dbit[0])
        out[true] = f"{level} + (vdd*{b} - {level})*{on}"
        out[comp] = f"{level} + (vdd - vdd*{b} - {level})*{on}"
    return out


def harness(st, conf, periods):
    """Stimulus, drivers, the late drivers' driver, cell under test, the cell with held inputs, ammeters
    and loads of one stage."""
    p, fam = st.prefix, st.family
    vpf = f"{p}_vpf"
    lines = [
        f"* STAGE {p}: {st.cell}",
        f".param {vpf}=0.5",
        _pwl(f"CK_{p}", f"{p}_ck", _clock(periods, conf["ck_edge_ps"])),
        f"VDDD_{p} {p}_vddd 0 {{vdd}}",
        f"VDDC_{p} {p}_vddc 0 {{vdd}}",
        _pwl(f"w_{p}", f"{p}_w", _ramps(periods, conf["input_delay_ps"], conf["input_ramp_ps"])),
        _pwl(f"e_{p}", f"{p}_e", _ramps(periods, conf["ei_delay_ps"], conf["ei_edge_ps"])),
    ]
    # Every ideal source sits at the drivers' level while CK is high. In the hold run that level is the
    # cell under test's own mean level at the end of the CK high before, so the long phases need no
    # passes of their own: node lvl tracks the cell while CK is high and holds while CK is low, and node
    # hold copies lvl while CK is low and holds through CK high. 10 mS on 1 pF settles in 100 ps.
    start = hold_start(periods)
    level_target, level_track = f"{vpf}*vdd", "1"
    held_target, held_track = f"{vpf}*vdd", "1"
    if start is not None:
        after = f"u(time - {start * 1e-9:.6g})"
        level_target = f"({vpf}*vdd + (0.5*(v({p}_x) + v({p}_xn)) - {vpf}*vdd)*{after})"
        level_track = f"(1 + (v({p}_ck)/vdd - 1)*{after})"
        held_target = f"({vpf}*vdd + (v({p}_lvl) - {vpf}*vdd)*{after})"
        held_track = f"(1 - v({p}_ck)/vdd*{after})"
    lines += [f"B{p}_lvl 0 {p}_lvl i = 0.01*({level_target} - v({p}_lvl))*{level_track}", f"C{p}_lvl {p}_lvl 0 1p",
              f"B{p}_hold 0 {p}_hold i = 0.01*({held_target} - v({p}_hold))*{held_track}", f"C{p}_hold {p}_hold 0 1p"]
    level, on, ei = f"v({p}_hold)", f"v({p}_w)", f"vdd*v({p}_e)"
    for j in range(len(fam.pairs)):
        lines.append(_pwl(f"bit{j}_{p}", f"{p}_bit{j}", _steps(periods, lambda q: q.bits[j])))
    for j in range(len(fam.pairs)):
        lines.append(_pwl(f"late{j}_{p}", f"{p}_late{j}", _steps(periods, lambda q: int(q.late == j))))
    lines.append(_pwl(f"qbit_{p}", f"{p}_qbit", _steps(periods, lambda q: q.qbit)))
    ports = fam.ports

    def stage(name, inputs, ei_node, x, xn, eo):
        nodes = dict(inputs, CK=f"{p}_ck", EI=ei_node, EO=eo, X=x, X_N=xn, VDD=f"{p}_vddd", VSS="0")
        return [f"X{p}_{name} {' '.join(nodes[q] for q in ports)} {st.subckt}",
                f"C{p}_{name}_x {x} 0 {conf['out_ff']}f", f"C{p}_{name}_xn {xn} 0 {conf['out_ff']}f",
                f"C{p}_{name}_eo {eo} 0 {conf['eo_ff']}f"]

    # THE LATE DRIVERS' DRIVER: a copy of the cell fed by ideal sources, whose outputs a late driver's
    # inputs copy, so that the late driver evaluates a stage after the others.
    nodes = {}
    for pin, expr in _inputs(fam, f"v({p}_qbit)", level, on).items():
        lines.append(f"B{p}_pre_{pin.lower()} {p}_pre_{pin.lower()} 0 v = {expr}")
        nodes[pin] = f"{p}_pre_{pin.lower()}"
    lines.append(f"B{p}_pre_ei {p}_pre_ei 0 v = {ei}")
    lines += stage("pre", nodes, f"{p}_pre_ei", f"{p}_pre_x", f"{p}_pre_xn", f"{p}_pre_eo")
    # DRIVERS
    for j, pair in enumerate(fam.pairs):
        nodes = {}
        sel = f"v({p}_late{j})"
        ideal = _inputs(fam, f"v({p}_bit{j})", level, on)
        for i, (true, comp) in enumerate(fam.pairs):
            dbit = fam.driver_bit(0)[i], fam.driver_bit(1)[i]
            copy = {(0, 1): (f"v({p}_pre_x)", f"v({p}_pre_xn)"), (1, 0): (f"v({p}_pre_xn)", f"v({p}_pre_x)")}.get(dbit)
            for pin, k in ((true, 0), (comp, 1)):
                node = f"{p}_d{j}_{pin.lower()}"
                expr = ideal[pin] if copy is None else f"(1-{sel})*({ideal[pin]}) + {sel}*{copy[k]}"
                lines.append(f"B{node} {node} 0 v = {expr}")
                nodes[pin] = node
        lines.append(f"B{p}_d{j}_ei {p}_d{j}_ei 0 v = (1-{sel})*{ei} + {sel}*v({p}_pre_eo)")
        t, c = pair
        lines += stage(f"d{j}", nodes, f"{p}_d{j}_ei", f"{p}_{t.lower()}", f"{p}_{c.lower()}", f"{p}_d{j}_eo")
    # THE CELL WITH HELD INPUTS: its data inputs and EI from ideal sources, so nothing but its own MN1
    # equalises it through CK high (DR-24)
    nodes = {}
    for j, (t, c) in enumerate(fam.pairs):
        for pin, value in ((t, f"v({p}_bit{j})"), (c, f"(1-v({p}_bit{j}))")):
            node = f"{p}_h_{pin.lower()}"
            lines.append(f"B{node} {node} 0 v = {level} + (vdd*{value} - {level})*{on}")
            nodes[pin] = node
    lines.append(f"B{p}_h_ei {p}_h_ei 0 v = {ei}")
    lines += stage("h", nodes, f"{p}_h_ei", f"{p}_h_x", f"{p}_h_xn", f"{p}_h_eo")
    # CELL UNDER TEST
    # Every input pin through a 0 V source, so its current can be integrated.
    cut = {}
    for t, c in fam.pairs:
        for q in (t, c):
            lines.append(f"VI{p}_{q.lower()} {p}_{q.lower()} {p}_{q.lower()}c 0")
            cut[q] = f"{p}_{q.lower()}c"
    lines.append(f"VI{p}_ck {p}_ck {p}_ckc 0")
    lines.append(f"VI{p}_ei {p}_d{fam.late}_eo {p}_eic 0")
    cut.update(CK=f"{p}_ckc", EI=f"{p}_eic", EO=f"{p}_eo", X=f"{p}_x", X_N=f"{p}_xn",
               VDD=f"{p}_vddc", VSS="0")
    lines.append(f"X{p}_c {' '.join(cut[q] for q in ports)} {st.subckt}")
    lines += [f"C{p}_x {p}_x 0 {conf['out_ff']}f", f"C{p}_xn {p}_xn 0 {conf['out_ff']}f",
              f"C{p}_eo {p}_eo 0 {conf['eo_ff']}f"]
    return lines


def integrators(st):
    """Charge and energy of the cell's pins as node voltages, in C and J."""
    p, fam = st.prefix, st.family
    # A 1 F capacitor integrates each current with the solver's own step rule, so a pin's charge
    # balances exactly; .meas integ of the sampled current loses part of each step where it jumps.
    lines = [f"F{p}_q_vdd 0 {p}_q_vdd VDDC_{p} 1", f"F{p}_q_ck 0 {p}_q_ck VI{p}_ck 1",
             f"F{p}_q_ei 0 {p}_q_ei VI{p}_ei 1"]
    pins = ["ck", "ei"] + [q.lower() for pair in fam.pairs for q in pair]
    for n in pins:
        lines.append(f"B{p}_e_{n} 0 {p}_e_{n} i = v({p}_{n}c)*i(VI{p}_{n})")
    nodes = [f"{p}_q_{n}" for n in ("vdd", "ck", "ei")] + [f"{p}_e_{n}" for n in pins]
    lines += [f"C{p}_{node[len(p) + 1:]} {node} 0 1" for node in nodes]
    lines.append(".ic " + " ".join(f"v({node})=0" for node in nodes))
    return lines


def saved(st, full):
    """The vectors the measures read; ngspice keeps no other, which saves time and memory."""
    p, fam = st.prefix, st.family
    nodes = ["x", "xn", "eo", "eic", "ck", "vddc", "h_x", "h_xn", "h_eo"]
    if full:
        nodes += [q.lower() for pair in fam.pairs for q in pair]
        nodes += [f"q_{n}" for n in ("vdd", "ck", "ei")]
        nodes += [f"e_{n}" for n in ["ck", "ei"] + [q.lower() for pair in fam.pairs for q in pair]]
    lines = [".save " + " ".join(f"v({p}_{n})" for n in nodes)]
    if full:
        lines.append(f".save i(VDDC_{p})")
    return lines


def measures(st, conf, periods, full):
    """The .meas lines of one stage: precharge figures of the cell under test and of the cell with held
    inputs, and with full also delays, energy, the drivers' crossings and the hazard's figures."""
    p, fam = st.prefix, st.family
    # A VDD current is the mean over the phase's last window: a sample at one time point moves with
    # the solver's steps
    window = conf["current_window_ps"] / 1000
    lines = [f".meas tran {p}_vdd find v({p}_vddc) at={_t(periods[0].high / 2)}"]
    if full:
        lines += integrators(st)
    for q in periods:
        k = q.key
        if not k or k.startswith("z") or k.endswith("idle"):
            continue
        lines += [f".meas tran {p}_lx_{k} find v({p}_x) at={_t(q.fall)}",
                  f".meas tran {p}_lxn_{k} find v({p}_xn) at={_t(q.fall)}",
                  f".meas tran {p}_hlx_{k} find v({p}_h_x) at={_t(q.fall)}",
                  f".meas tran {p}_hlxn_{k} find v({p}_h_xn) at={_t(q.fall)}"]
        if not full:
            continue
        fall, rise = (f"{p}_xn", f"{p}_x") if fam.function(*q.bits) else (f"{p}_x", f"{p}_xn")
        ck = f"trig v({p}_ck) val={{vdd/2}} fall=1 td={_t(q.start)}"
        lines += [
            f".meas tran {p}_fall_{k} {ck} targ v({fall}) val={{0.2*vdd}} fall=1 td={_t(q.start)}",
            f".meas tran {p}_rise_{k} {ck} targ v({rise}) val={{0.8*vdd}} rise=1 td={_t(q.start)}",
            f".meas tran {p}_eo_{k} {ck} targ v({p}_eo) val={{0.8*vdd}} rise=1 td={_t(q.start)}",
            f".meas tran {p}_ei_{k} {ck} targ v({p}_eic) val={{0.8*vdd}} rise=1 td={_t(q.start)}",
            f".meas tran {p}_ipre_{k} avg i(VDDC_{p}) from={_t(q.fall - window)} to={_t(q.fall)}",
        ]
        # Each driver's own crossings: the stage delay holds the driver's evaluation
        for j, (t, c) in enumerate(fam.pairs):
            dfall, drise = (f"{p}_{c.lower()}", f"{p}_{t.lower()}") if q.bits[j] else (f"{p}_{t.lower()}", f"{p}_{c.lower()}")
            lines += [f".meas tran {p}_dfall{j}_{k} {ck} targ v({dfall}) val={{0.2*vdd}} fall=1 td={_t(q.start)}",
                      f".meas tran {p}_drise{j}_{k} {ck} targ v({drise}) val={{0.8*vdd}} rise=1 td={_t(q.start)}"]
        if k.startswith("l"):
            continue
        lines.append(f".meas tran {p}_hi_{k} find v({rise}) at={_t(q.end)}")
        if not k.isdigit():
            continue
        a, m, b = _t(q.start), _t(q.fall), _t(q.end)
        lines += [
            f".meas tran {p}_qvdd_{k}a find v({p}_q_vdd) at={a}",
            f".meas tran {p}_qvdd_{k}b find v({p}_q_vdd) at={b}",
            f".meas tran {p}_qvdd_{k} param='{p}_qvdd_{k}b-{p}_qvdd_{k}a'",
            f".meas tran {p}_qvdd_{k}m find v({p}_q_vdd) at={m}",
            f".meas tran {p}_qck_{k}a find v({p}_q_ck) at={a}",
            f".meas tran {p}_qck_{k}b find v({p}_q_ck) at={m}",
            f".meas tran {p}_qck_{k} param='{p}_qck_{k}b-{p}_qck_{k}a'",
            f".meas tran {p}_qei_{k}a find v({p}_q_ei) at={m}",
            f".meas tran {p}_qei_{k}b find v({p}_q_ei) at={b}",
            f".meas tran {p}_qei_{k} param='{p}_qei_{k}b-{p}_qei_{k}a'",
            f".meas tran {p}_ieval_{k} avg i(VDDC_{p}) from={_t(q.end - window)} to={_t(q.end)}",
        ]
        for n in ["ck", "ei"] + [q.lower() for pair in fam.pairs for q in pair]:
            name = f"{p}_e{n}_{k}" if n in ("ck", "ei") else f"{p}_ein_{n}_{k}"
            lines += [f".meas tran {name}a find v({p}_e_{n}) at={a}",
                      f".meas tran {name}b find v({p}_e_{n}) at={b}",
                      f".meas tran {name} param='{name}b-{name}a'"]
    for q in periods:
        if not q.key.endswith("idle"):
            continue
        k, m, b = q.key, _t(q.fall), _t(q.end)
        lines += [f".meas tran {p}_lx_{k} find v({p}_x) at={m}",
                  f".meas tran {p}_lxn_{k} find v({p}_xn) at={m}",
                  f".meas tran {p}_eo_{k} max v({p}_eo) from={m} to={b}",
                  f".meas tran {p}_ei_{k} max v({p}_eic) from={m} to={b}",
                  f".meas tran {p}_hlx_{k} find v({p}_h_x) at={m}",
                  f".meas tran {p}_hlxn_{k} find v({p}_h_xn) at={m}",
                  f".meas tran {p}_heo_{k} max v({p}_h_eo) from={m} to={b}"]
        a, ka = _t(after_idle(q)), after_key(k)
        lines += [f".meas tran {p}_lx_{ka} find v({p}_x) at={a}",
                  f".meas tran {p}_lxn_{ka} find v({p}_xn) at={a}",
                  f".meas tran {p}_hlx_{ka} find v({p}_h_x) at={a}",
                  f".meas tran {p}_hlxn_{ka} find v({p}_h_xn) at={a}"]
        if full:
            lines += [f".meas tran {p}_ipre_{k} avg i(VDDC_{p}) from={_t(q.fall - window)} to={m}",
                      f".meas tran {p}_ieval_{k} avg i(VDDC_{p}) from={_t(q.end - window)} to={b}"]
    if full:
        # THE HAZARD: where X and X_N are at the end of CK low and when EO crosses 80 %, and when each
        # output first crosses 20 %
        for q in periods:
            if not q.key.startswith("z"):
                continue
            i, t0 = q.key[1:], _t(q.start)
            ck = f"trig v({p}_ck) val={{vdd/2}} fall=1 td={t0}"
            eo = f"when v({p}_eo)={{0.8*vdd}} rise=1 td={t0}"
            lines += [f".meas tran {p}_zx_{i} find v({p}_x) at={_t(q.end)}",
                      f".meas tran {p}_zxn_{i} find v({p}_xn) at={_t(q.end)}",
                      f".meas tran {p}_zeo_{i} {ck} targ v({p}_eo) val={{0.8*vdd}} rise=1 td={t0}",
                      f".meas tran {p}_zxe_{i} find v({p}_x) {eo}",
                      f".meas tran {p}_zxne_{i} find v({p}_xn) {eo}",
                      f".meas tran {p}_zfx_{i} {ck} targ v({p}_x) val={{0.2*vdd}} fall=1 td={t0}",
                      f".meas tran {p}_zfxn_{i} {ck} targ v({p}_xn) val={{0.2*vdd}} fall=1 td={t0}"]
    return lines


def windowed(lines):
    """The .meas lines less those over a window, and those as control commands: ngspice gives 0 for a
    window that a pass stopped short of, and signoff reads an exact 0 as no value, so a window is
    measured after the last pass only."""
    kept, last = [], []
    for line in lines:
        if line.startswith(".meas") and line.split()[3] in ("max", "min", "avg", "integ"):
            last.append(line[1:])
        else:
            kept.append(line)
    return kept, last


def _control(stages, conf):
    """A fixed count of passes at the short phases, each setting the drivers' input level to the last
    pass's mean precharge level of the cell under test. A pass before the last stops after the legal
    vectors; the last runs every period and the hold run, and takes the measures over a window."""
    lines = [".control", "set num_threads=1"] + [f"let {st.prefix}_vpf = 0.5" for st in stages]
    # The last pass runs half a short CK high past the last period, or past the CK high that follows
    # the last idle CK low, whichever is later
    whole = max(max([st.periods[-1].end] + [after_idle(q) for q in st.periods if q.key.endswith("idle")])
                + st.ends[0][0] / 2 for st in stages)
    # A pass before the last only sets the next one's driver level, from the legal vectors' levels,
    # so it may stop half a CK high after the last legal vector, where that vector's measures end
    short = max(next(q for q in st.periods if q.key == str(len(st.family.vectors))).end + st.ends[0][0] / 2
                for st in stages)
    for n in range(1, conf["passes"] + 1):
        lines.append("reset")
        for st in stages:
            (h, l), hold = st.ends[0], (f" hold {ns(st.ends[1][0])} {ns(st.ends[1][1])}" if len(st.ends) > 1 else "")
            lines.append(f'echo "chain: {st.prefix} {st.subckt} end 1 high {ns(h)} low {ns(l)} '
                         f'pass {n} vpf $&{st.prefix}_vpf{hold}"')
        lines.append(f"tran 10p {_t(short if n < conf['passes'] else whole)} 0 {conf['step_ps']}p")
        if n == conf["passes"]:
            lines += [line for st in stages for line in st.last]
        lines.append('echo "chain: end of pass"')
        if n == conf["passes"]:
            continue
        for st in stages:
            p = st.prefix
            names = []
            for q in st.periods:
                if not q.key.isdigit():
                    continue
                for side in ("x", "xn"):
                    lines.append(f"meas tran {p}_f{side}{q.key} find v({p}_{side}) at={_t(q.fall)}")
                    names.append(f"{p}_f{side}{q.key}")
            lines.append(f"meas tran {p}_fv find v({p}_vddc) at={_t(st.periods[0].high / 2)}")
            lines.append(f"let {p}_vpf = ({' + '.join(names)})/{len(names)}/{p}_fv")
            lines.append(f"alterparam {p}_vpf = $&{p}_vpf")
    lines += ['echo "chain: done"', ".endc"]
    return lines


def deck(cells, ends_of, title, full, conf=None, subckt=None, extra=()):
    """A deck over cells; ends_of(cell) gives the short phases and, where the cell claims longer ones,
    the long phases of its hold run. extra lines go after the stages, ahead of the control block."""
    conf = conf or settings()
    if not cells:
        raise BenchError("a deck needs at least one cell")
    stages = [Stage(c, f"c{i}", tuple(ends_of(c)), (subckt or {}).get(c, "")) for i, c in enumerate(cells, 1)]
    lines = [f"* {title}"]
    for st in stages:
        if not 1 <= len(st.ends) <= 2:
            raise BenchError(f"{st.cell}: a run takes the short phases and at most one long end")
        st.periods = schedule(st, conf)
        kept, st.last = windowed(measures(st, conf, st.periods, full))
        lines += [""] + harness(st, conf, st.periods) + [""] + saved(st, full) + kept
    if extra:
        lines += [""] + list(extra)
    lines += [""] + _control(stages, conf) + [".end", ""]
    return "\n".join(lines)


def precharge_deck(cells, root=".", conf=None):
    text = deck(cells, lambda c: phases(c, root), "precharge bench: every CRDL cell in the chain state at "
                "both ends of its CK phases; generated by python3 -m yacrdl.cli decks, do not edit",
                full=False, conf=conf)
    return text


def chain_deck(cell, ends, conf=None, subckt=None, extra=()):
    """The chain-state bench of one cell, every figure; subckt names it in a netlist such as the hand CDL."""
    return deck([cell], lambda c: ends, f"chain-state bench of {cell}; generated by yacrdl.bench",
                full=True, conf=conf, subckt={cell: subckt} if subckt else None, extra=extra)
