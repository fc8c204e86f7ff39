"""Chain-state decks: the cell under test fed by copies of itself on the same CK (DR-7, DR-18)."""
import tomllib
from dataclasses import dataclass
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
            "input_delay_ps", "input_ramp_ps", "ei_delay_ps", "ei_edge_ps")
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

    def __post_init__(self):
        self.subckt = self.subckt or self.cell

    @property
    def family(self):
        return FAMILIES[family_of(self.cell)]


def _times(st, conf):
    """The vector of each period before the idle one: warm-up, the legal vectors, the skewed ones."""
    fam = st.family
    seq = list(fam.warmup[:conf["warmup"]]) + list(fam.vectors) + list(fam.skewed)
    if len(seq) != conf["warmup"] + len(fam.vectors) + len(fam.skewed):
        raise BenchError(f"{st.cell}: the family has fewer warm-up vectors than the settings ask")
    return seq


def periods(st, conf):
    """Periods of a run: warm-up, legal vectors, skewed vectors, the idle period, the hazard vectors."""
    return len(_times(st, conf)) + 1 + len(st.family.hazard)


def skew_keys(fam):
    return [f"s{i}" for i in range(1, len(fam.skewed) + 1)]


def _pwl(name, node, bits, per, th):
    # A bit changes in the middle of CK high, where no driver input moves.
    points = [f"0 {bits[0]}"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = f"{{{k}*{per}+{th}/2}}"
            points.append(f"{t} {bits[k - 1]}")
            points.append(f"{{{k}*{per}+{th}/2+1p}} {bits[k]}")
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def _inputs(fam, bit, vpf, on):
    """Ideal sources of a stage that computes `bit`: {pin: expression}. Each input sits at vpf*vdd while
    CK is high and goes to its rail while `on`."""
    out = {}
    for i, (true, comp) in enumerate(fam.pairs):
        dbit = fam.driver_bit(0)[i], fam.driver_bit(1)[i]
        b = bit if dbit == (0, 1) else f"(1-{bit})" if dbit == (1, 0) else str(dbit[0])
        out[true] = f"{vpf}*vdd + (vdd*{b} - {vpf}*vdd)*{on}"
        out[comp] = f"{vpf}*vdd + (vdd - vdd*{b} - {vpf}*vdd)*{on}"
    return out


def harness(st, conf):
    """Stimulus, drivers, the late drivers' driver, cell under test, the cell with held inputs, ammeters
    and loads of one stage."""
    p, fam = st.prefix, st.family
    th, tl, per, vpf, stop = f"{p}_th", f"{p}_tl", f"{p}_per", f"{p}_vpf", f"{p}_stop"
    ck_edge, d_in, ramp = conf["ck_edge_ps"], conf["input_delay_ps"], conf["input_ramp_ps"]
    d_ei, ei_edge = conf["ei_delay_ps"], conf["ei_edge_ps"]
    seq = _times(st, conf)
    idle = len(seq)
    hazard = [vec for vec, _ in fam.hazard]
    high, low = st.ends[0]
    lines = [
        f"* STAGE {p}: {st.cell}",
        f".param {th}={ns(high)} {tl}={ns(low)} {vpf}=0.5",
        f".param {per}={{{th}+{tl}}} {stop}={{{idle}*{per}+{th}/2}} {p}_back={{{idle + 1}*{per}}}",
        f"VCK_{p} {p}_ck 0 PULSE(0 {{vdd}} 0 {ck_edge}p {ck_edge}p {{{th}-{ck_edge}p}} {{{per}}})",
        f"VDDD_{p} {p}_vddd 0 {{vdd}}",
        f"VDDC_{p} {p}_vddc 0 {{vdd}}",
        f"Vw_{p} {p}_w 0 PULSE(0 1 {{{th}+{d_in}p}} {ramp}p {ramp}p {{{tl}-{d_in + ramp}p}} {{{per}}})",
        f"Ve_{p} {p}_e 0 PULSE(0 1 {{{th}+{d_ei}p}} {ei_edge}p {ei_edge}p {{{tl}-{d_ei + ei_edge}p}} {{{per}}})",
    ]
    ports = fam.ports
    for j, pair in enumerate(fam.pairs):
        bits = [vec[j] for vec in seq] + [0] + [vec[j] for vec in hazard]
        lines.append(_pwl(f"bit{j}_{p}", f"{p}_bit{j}", bits, per, th))
    # Which driver is a stage late in each period, and the bit that the late drivers' driver computes
    late = [[0] * len(seq) + [0] + [0] * len(hazard) for _ in fam.pairs]
    qbit = [0] * (len(seq) + 1 + len(hazard))
    first = len(seq) - len(fam.skewed)
    for i, vec in enumerate(fam.skewed):
        late[fam.late][first + i], qbit[first + i] = 1, vec[fam.late]
    for i, (vec, j) in enumerate(fam.hazard):
        late[j][idle + 1 + i], qbit[idle + 1 + i] = 1, vec[j]
    for j in range(len(fam.pairs)):
        lines.append(_pwl(f"late{j}_{p}", f"{p}_late{j}", late[j], per, th))
    lines.append(_pwl(f"qbit_{p}", f"{p}_qbit", qbit, per, th))
    # Each stage fed by ideal sources sits at vpf*vdd while CK is high and goes to its rails while CK is
    # low, except in the idle period, where its inputs stay at that level and its EI stays low.
    on = f"v({p}_w)*((time < {stop}) + (time > {p}_back))"
    ei = f"vdd*v({p}_e)*((time < {stop}) + (time > {p}_back))"

    def stage(name, inputs, ei_node, x, xn, eo):
        nodes = dict(inputs, CK=f"{p}_ck", EI=ei_node, EO=eo, X=x, X_N=xn, VDD=f"{p}_vddd", VSS="0")
        return [f"X{p}_{name} {' '.join(nodes[q] for q in ports)} {st.subckt}",
                f"C{p}_{name}_x {x} 0 {conf['out_ff']}f", f"C{p}_{name}_xn {xn} 0 {conf['out_ff']}f",
                f"C{p}_{name}_eo {eo} 0 {conf['eo_ff']}f"]

    # THE LATE DRIVERS' DRIVER: a copy of the cell fed by ideal sources, whose outputs a late driver's
    # inputs copy, so that the late driver evaluates a stage after the others.
    nodes = {}
    for pin, expr in _inputs(fam, f"v({p}_qbit)", vpf, on).items():
        lines.append(f"B{p}_pre_{pin.lower()} {p}_pre_{pin.lower()} 0 v = {expr}")
        nodes[pin] = f"{p}_pre_{pin.lower()}"
    lines.append(f"B{p}_pre_ei {p}_pre_ei 0 v = {ei}")
    lines += stage("pre", nodes, f"{p}_pre_ei", f"{p}_pre_x", f"{p}_pre_xn", f"{p}_pre_eo")
    # DRIVERS
    for j, pair in enumerate(fam.pairs):
        nodes = {}
        sel = f"v({p}_late{j})"
        ideal = _inputs(fam, f"v({p}_bit{j})", vpf, on)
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
            lines.append(f"B{node} {node} 0 v = {vpf}*vdd + (vdd*{value} - {vpf}*vdd)*{on}")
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


def measures(st, conf, full):
    """The .meas lines of one stage: precharge figures of the cell under test and of the cell with held
    inputs, and with full also delays, energy, the drivers' crossings and the hazard's figures."""
    p, fam = st.prefix, st.family
    th, per = f"{p}_th", f"{p}_per"
    first = conf["warmup"]
    lines = [f".meas tran {p}_vdd find v({p}_vddc) at={{{th}/2}}"]
    if full:
        lines += integrators(st)
    legal = [(str(k), vec, first + k - 1) for k, vec in enumerate(fam.vectors, 1)]
    skewed = [(key, vec, first + len(fam.vectors) + i) for i, (key, vec) in enumerate(zip(skew_keys(fam), fam.skewed))]
    idle = first + len(fam.vectors) + len(fam.skewed)
    for k, vec, period in legal + skewed:
        t0 = f"{period}*{per}"
        lines += [f".meas tran {p}_lx_{k} find v({p}_x) at={{{t0}+{th}}}",
                  f".meas tran {p}_lxn_{k} find v({p}_xn) at={{{t0}+{th}}}",
                  f".meas tran {p}_hlx_{k} find v({p}_h_x) at={{{t0}+{th}}}",
                  f".meas tran {p}_hlxn_{k} find v({p}_h_xn) at={{{t0}+{th}}}"]
        if not full:
            continue
        x_value = fam.function(*vec)
        fall, rise = (f"{p}_xn", f"{p}_x") if x_value else (f"{p}_x", f"{p}_xn")
        ck = f"trig v({p}_ck) val={{vdd/2}} fall=1 td={{{t0}}}"
        lines += [
            f".meas tran {p}_fall_{k} {ck} targ v({fall}) val={{0.2*vdd}} fall=1 td={{{t0}}}",
            f".meas tran {p}_rise_{k} {ck} targ v({rise}) val={{0.8*vdd}} rise=1 td={{{t0}}}",
            f".meas tran {p}_eo_{k} {ck} targ v({p}_eo) val={{0.8*vdd}} rise=1 td={{{t0}}}",
            f".meas tran {p}_ei_{k} {ck} targ v({p}_eic) val={{0.8*vdd}} rise=1 td={{{t0}}}",
            f".meas tran {p}_hi_{k} find v({rise}) at={{{t0}+{per}}}",
        ]
        # Each driver's own crossings: the stage delay holds the driver's evaluation
        for j, (t, c) in enumerate(fam.pairs):
            dfall, drise = (f"{p}_{c.lower()}", f"{p}_{t.lower()}") if vec[j] else (f"{p}_{t.lower()}", f"{p}_{c.lower()}")
            lines += [f".meas tran {p}_dfall{j}_{k} {ck} targ v({dfall}) val={{0.2*vdd}} fall=1 td={{{t0}}}",
                      f".meas tran {p}_drise{j}_{k} {ck} targ v({drise}) val={{0.8*vdd}} rise=1 td={{{t0}}}"]
        if not k.isdigit():
            continue
        lines += [
            f".meas tran {p}_qvdd_{k}a find v({p}_q_vdd) at={{{t0}}}",
            f".meas tran {p}_qvdd_{k}b find v({p}_q_vdd) at={{{t0}+{per}}}",
            f".meas tran {p}_qvdd_{k} param='{p}_qvdd_{k}b-{p}_qvdd_{k}a'",
            f".meas tran {p}_qvdd_{k}m find v({p}_q_vdd) at={{{t0}+{th}}}",
            f".meas tran {p}_qck_{k}a find v({p}_q_ck) at={{{t0}}}",
            f".meas tran {p}_qck_{k}b find v({p}_q_ck) at={{{t0}+{th}}}",
            f".meas tran {p}_qck_{k} param='{p}_qck_{k}b-{p}_qck_{k}a'",
            f".meas tran {p}_qei_{k}a find v({p}_q_ei) at={{{t0}+{th}}}",
            f".meas tran {p}_qei_{k}b find v({p}_q_ei) at={{{t0}+{per}}}",
            f".meas tran {p}_qei_{k} param='{p}_qei_{k}b-{p}_qei_{k}a'",
            f".meas tran {p}_ipre_{k} find par('-i(VDDC_{p})') at={{{t0}+{th}}}",
            f".meas tran {p}_ieval_{k} find par('-i(VDDC_{p})') at={{{t0}+{per}-1p}}",
        ]
        for n in ["ck", "ei"] + [q.lower() for pair in fam.pairs for q in pair]:
            name = f"{p}_e{n}_{k}" if n in ("ck", "ei") else f"{p}_ein_{n}_{k}"
            lines += [f".meas tran {name}a find v({p}_e_{n}) at={{{t0}}}",
                      f".meas tran {name}b find v({p}_e_{n}) at={{{t0}+{per}}}",
                      f".meas tran {name} param='{name}b-{name}a'"]
    t0 = f"{idle}*{per}"
    lines += [f".meas tran {p}_lx_idle find v({p}_x) at={{{t0}+{th}}}",
              f".meas tran {p}_lxn_idle find v({p}_xn) at={{{t0}+{th}}}",
              f".meas tran {p}_eo_idle max v({p}_eo) from={{{t0}+{th}}} to={{{t0}+{per}}}",
              f".meas tran {p}_ei_idle max v({p}_eic) from={{{t0}+{th}}} to={{{t0}+{per}}}",
              f".meas tran {p}_hlx_idle find v({p}_h_x) at={{{t0}+{th}}}",
              f".meas tran {p}_hlxn_idle find v({p}_h_xn) at={{{t0}+{th}}}",
              f".meas tran {p}_heo_idle max v({p}_h_eo) from={{{t0}+{th}}} to={{{t0}+{per}}}"]
    if full:
        lines += [f".meas tran {p}_ipre_idle find par('-i(VDDC_{p})') at={{{t0}+{th}}}",
                  f".meas tran {p}_ieval_idle find par('-i(VDDC_{p})') at={{{t0}+{per}-1p}}"]
        # THE HAZARD: where X and X_N are at the end of CK low and when EO crosses 80 %, and when each
        # output first crosses 20 %
        for i, (vec, j) in enumerate(fam.hazard, 1):
            t0 = f"{idle + i}*{per}"
            ck = f"trig v({p}_ck) val={{vdd/2}} fall=1 td={{{t0}}}"
            eo = f"when v({p}_eo)={{0.8*vdd}} rise=1 td={{{t0}}}"
            lines += [f".meas tran {p}_zx_{i} find v({p}_x) at={{{t0}+{per}}}",
                      f".meas tran {p}_zxn_{i} find v({p}_xn) at={{{t0}+{per}}}",
                      f".meas tran {p}_zeo_{i} {ck} targ v({p}_eo) val={{0.8*vdd}} rise=1 td={{{t0}}}",
                      f".meas tran {p}_zxe_{i} find v({p}_x) {eo}",
                      f".meas tran {p}_zxne_{i} find v({p}_xn) {eo}",
                      f".meas tran {p}_zfx_{i} {ck} targ v({p}_x) val={{0.2*vdd}} fall=1 td={{{t0}}}",
                      f".meas tran {p}_zfxn_{i} {ck} targ v({p}_xn) val={{0.2*vdd}} fall=1 td={{{t0}}}"]
    return lines


def _control(stages, conf, early):
    """Each phase end a fixed count of passes; each pass sets the drivers' input level to the last
    pass's mean precharge level of the cell under test. With early, a pass before the last stops after
    the legal vectors; the precharge deck runs every pass whole, so that no measure of signoff's run
    has its window outside the run."""
    n_ends = len(stages[0].ends)
    if any(len(st.ends) != n_ends for st in stages):
        raise BenchError("every stage of a deck needs the same number of phase ends")
    lines = [".control", "set num_threads=1"]
    for e in range(n_ends):
        # Half a CK high past the last period, so that measures at a period's end fall inside the run
        stop = max((st.ends[e][0] + st.ends[e][1]) * periods(st, conf) + st.ends[e][0] / 2 for st in stages)
        # A pass before the last only sets the next one's driver level, from the legal vectors' levels,
        # so it may stop half a CK high after the last legal vector, where that vector's measures end
        short = max((st.ends[e][0] + st.ends[e][1]) * (conf["warmup"] + len(st.family.vectors)) + st.ends[e][0] / 2
                    for st in stages)
        for st in stages:
            h, l = st.ends[e]
            lines += [f"alterparam {st.prefix}_th = {ns(h)}", f"alterparam {st.prefix}_tl = {ns(l)}",
                      f"let {st.prefix}_vpf = 0.5", f"alterparam {st.prefix}_vpf = 0.5"]
        for n in range(1, conf["passes"] + 1):
            lines.append("reset")
            for st in stages:
                h, l = st.ends[e]
                lines.append(f'echo "chain: {st.prefix} {st.subckt} end {e + 1} high {ns(h)} low {ns(l)} '
                             f'pass {n} vpf $&{st.prefix}_vpf"')
            lines.append(f"tran 10p {ns(short if early and n < conf['passes'] else stop)} 0 {conf['step_ps']}p")
            lines.append('echo "chain: end of pass"')
            if n == conf["passes"]:
                continue
            for st in stages:
                p, (h, l) = st.prefix, st.ends[e]
                names = []
                for k in range(1, len(st.family.vectors) + 1):
                    at = ns((conf["warmup"] + k - 1) * (h + l) + h)
                    for side in ("x", "xn"):
                        lines.append(f"meas tran {p}_f{side}{k} find v({p}_{side}) at={at}")
                        names.append(f"{p}_f{side}{k}")
                lines.append(f"meas tran {p}_fv find v({p}_vddc) at={ns(h / 2)}")
                lines.append(f"let {p}_vpf = ({' + '.join(names)})/{len(names)}/{p}_fv")
                lines.append(f"alterparam {p}_vpf = $&{p}_vpf")
    lines += ['echo "chain: done"', ".endc"]
    return lines


def deck(cells, ends_of, title, full, conf=None, subckt=None, early=True):
    """A deck over cells; ends_of(cell) gives its phase ends in run order."""
    conf = conf or settings()
    if not cells:
        raise BenchError("a deck needs at least one cell")
    stages = [Stage(c, f"c{i}", tuple(ends_of(c)), (subckt or {}).get(c, "")) for i, c in enumerate(cells, 1)]
    lines = [f"* {title}"]
    for st in stages:
        lines += [""] + harness(st, conf) + [""] + measures(st, conf, full)
    lines += [""] + _control(stages, conf, early) + [".end", ""]
    return "\n".join(lines)


def precharge_deck(cells, root=".", conf=None):
    text = deck(cells, lambda c: phases(c, root), "precharge bench: every CRDL cell in the chain state at "
                "both ends of its CK phases; generated by python3 -m yacrdl.cli decks, do not edit",
                full=False, conf=conf, early=False)
    return text


def chain_deck(cell, ends, conf=None, subckt=None):
    """The chain-state bench of one cell, every figure; subckt names it in a netlist such as the hand CDL."""
    return deck([cell], lambda c: ends, f"chain-state bench of {cell}; generated by yacrdl.bench",
                full=True, conf=conf, subckt={cell: subckt} if subckt else None)
