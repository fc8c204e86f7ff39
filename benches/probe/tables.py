"""Judges the runs of benches/probe/run.sh and writes their tables; run.sh calls it, it runs no ngspice.

A run folder holds params.inc (from run.sh: the corner libraries, `.param vdd=... th=...` and
the run's parameters) and meas.txt (from ngspice's log: a 'name value' line for each .meas of the deck,
value 'failed' where ngspice printed none, 'none' for an opt_* measure that found no event).
Rules (the design review, DR-2, and the probe's own):
- a measure the tables need that meas.txt lacks, or any measure reading 'failed' or 'none', is an
  error, except opt_* measures, which record events that may not happen;
- a meas.txt line that is not 'name value', with a finite number, 'failed' or 'none', is an error;
- a delay (d_*, opt_d_*) not inside its CK-low phase, 0 to th, is an error: a target before its
  trigger gives a negative delay (the -5 ns of a 50 % measure on the hv precharge level);
- a run with X or X_N below 20 % of VDD at the CK edge (lx*, lxn* measures) is void, with its reason;
- a chain-state run (chain, ck_width, dr1) whose lvl is 1 mV or more from the vp it ran with has not
  settled: an error. The hand checks are errors outside their stated bands.
Usage (exit 1 with a message on stderr for any error; a number is never printed for a bad input):
  tables.py vp RUN           'settled', or the vp to run next (the run's lvl)
  tables.py bshift RUN       ei_early: a held run gives the first bshift; a late one 'settled' or the next
  tables.py value RUN NAME   one measure or parameter of a run
  tables.py check RUN...     the rules above on the named runs
  tables.py tables OUT CMD NETLIST CELL CASE...   OUT/tables.md from every run of the cases, with the
                             sha256 of OUT/(NETLIST's file name), the copy run.sh simulated
"""
import hashlib
import math
import re
import sys
from pathlib import Path

VECTORS = ["00", "01", "10", "11"]
WIDTHS = ["0.5n", "1n", "2.5n", "10n", "50n"]
CORNERS = ["typ", "slow"]
VARIANTS = {"drawn": "as drawn", "lvp": "(a) MP3/MP4 sg13_lv_pmos, l 0.13 um", "nohold": "(b) no MN6/MN7"}
DR1_WIDTHS = ["2.5n", "50n"]
# the locked rows of the specification (precharge_split, precharge_level_low/high, eo_idle)
LIMITS = {"split_mv": 50.0, "level_low_pct": 30.0, "level_high_pct": 80.0, "eo_idle_pct": 10.0}
# hand checks: the simulated figure over the estimate must lie in this band ("First-cell probes",
# section "Hand checks")
BANDS = {"level_06": (0.75, 1.15), "level_sh": (0.85, 1.1), "delay": (0.9, 1.5), "energy": (1.0, 1.6)}
SUFFIX = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
CHAIN = ([f"{m}_{k}" for k in range(1, 5) for m in
          "lx lxn split d_fall d_rise hi lo sh d_in g d_ckeo d_eieo e".split()]
         + "e_avg lvl sh d_in g lx_idle lxn_idle split_idle eo_idle ei_idle eob_idle i_pre i_eval".split())
NEEDS = {
    "rails": "lx lxn split ivdd eo_pre eo_eval d_ckeo ex exn".split(),
    "chain": CHAIN,
    "ck_width": "lx_1 lxn_1 split_1 lvl lo_1 hi_1 eo_1 lx_idle lxn_idle split_idle eo_idle ei_idle".split(),
    "ei_early": ("lx_1 lxn_1 d_ck_ei x_ei xn_ei opt_d_ck_first opt_x_first opt_xn_first opt_d_ck_b "
                 "opt_d_ck_eo eo_max x_end xn_end eo_end").split(),
    "pin_energy": ([f"e{w}_{k}" for w in "ab" for k in range(1, 5)]
                   + "e_vdd e_a e_an e_b e_bn e_ck e_ei e_all ea_avg eb_avg ratio q_ckr e_ckr e_ckf".split()),
    "cgate": "c_ck e_cv2 e_cycle".split(),
    "dr1": "lx_1 lxn_1 lvl lx_idle lxn_idle split_idle eo_idle eo_idle_end ei_idle opt_d_ck_eo10".split(),
    "hand_cnode": "c_x c_pre c_eo".split(),
    "hand_ipass": "i_vp i_hi i_mid i_lo".split(),
    "hand_diode": "lvl_06 lvl_sh lvl_plan".split(),
}
SETTLED_KINDS = ("chain", "ck_width", "dr1")


class ProbeError(Exception):
    pass


def kind(name):
    for k in sorted(NEEDS, key=len, reverse=True):
        if name == k or name.startswith(k + "_"):
            return k
    raise ProbeError(f"{name}: no rules for a run of this name")


def spice_number(text):
    low = text.lower()
    for s in SUFFIX:
        if low.endswith(s) and NUMBER.match(low[: -len(s)]):
            return float(low[: -len(s)]) * SUFFIX[s]
    if NUMBER.match(low):
        return float(low)
    return None


class Run:
    """One run folder: its parameters, its measures, and what the rules found."""

    def __init__(self, folder, final=True):
        """final: judge settlement too (run.sh's vp loop reads runs that have not settled yet)."""
        self.dir, self.name = Path(folder), Path(folder).name
        self.kind = kind(self.name)
        self.errors, self.voids, self.meas, self.params = [], [], {}, {}
        try:
            self._read()
        except ProbeError as e:
            self.errors.append(str(e))
            self.meas = {}
        if not self.errors:
            self._judge(final)

    def _read(self):
        p, m = self.dir / "params.inc", self.dir / "meas.txt"
        if not p.is_file():
            raise ProbeError(f"{self.name}: no params.inc")
        if not m.is_file():
            raise ProbeError(f"{self.name}: no meas.txt (the run failed: see its folder and run.sh's messages)")
        text = p.read_text()
        for line in text.splitlines():
            if line.lower().startswith(".param"):
                for tok in line.split()[1:]:
                    k, _, v = tok.partition("=")
                    self.params[k] = spice_number(v)
        for k in ("vdd", "th"):
            if self.params.get(k) is None:
                raise ProbeError(f"{self.name}: params.inc gives no number for {k}")
        for i, line in enumerate(m.read_text().splitlines(), 1):
            f = line.split()
            v = float(f[1]) if len(f) == 2 and NUMBER.match(f[1]) else None
            ok = len(f) == 2 and re.fullmatch(r"[a-z_][a-z0-9_]*", f[0]) and (
                f[1] in ("failed", "none") or (v is not None and math.isfinite(v)))
            if not ok or f[0] in self.meas:
                raise ProbeError(f"{self.name}: meas.txt line {i} garbled or repeated: {line!r}")
            self.meas[f[0]] = v if v is not None else f[1]

    def _judge(self, final):
        vdd, th = self.params["vdd"], self.params["th"]
        for k in NEEDS[self.kind]:
            if k not in self.meas:
                self.errors.append(f"{self.name}: .meas {k} missing")
        for k, v in self.meas.items():
            if isinstance(v, str):
                if not k.startswith("opt_"):
                    self.errors.append(f"{self.name}: .meas {k} {v}")
                self.meas[k] = None
            elif re.match(r"(opt_)?d_", k) and not 0 < v < th:
                self.errors.append(f"{self.name}: {k} = {v:.4g} s is not inside the CK-low phase (0, {th:.4g} s)")
            elif re.match(r"lxn?(_|$)", k) and v < 0.2 * vdd:
                self.voids.append(f"{k} = {v:.4g} V is below 20 % of VDD at the CK edge")
        lvl, vp = self.meas.get("lvl"), self.params.get("vp")
        if final and self.kind in SETTLED_KINDS and isinstance(lvl, float):
            if vp is None or abs(lvl - vp) >= 1e-3:
                self.errors.append(f"{self.name}: vp {self.params.get('vp')} did not settle within 1 mV "
                                   f"of lvl {lvl:.4f} (see iterations)")
        if self.name.endswith("_late") and "opt_d_ck_b" in self.meas and self.meas["opt_d_ck_b"] is None:
            self.errors.append(f"{self.name}: B's falling rail never crossed 20 % of VDD")

    def get(self, k):
        """A measure or parameter as a number; ProbeError if the run has no number for it."""
        v = self.meas.get(k, self.params.get(k))
        if not isinstance(v, float):
            raise ProbeError(f"{self.name}: no number for {k}" + (f" ({self.errors[0]})" if self.errors else ""))
        return v


# ---- picks: each takes every value it chooses among, in any order ----
def worst(values):
    return max(values)


def least(values):
    return min(values)


def first_low(x_at, xn_at):
    """Which output fell through 20 % first, from X and X_N at that moment (the one at 20 % is lower)."""
    if x_at is None or xn_at is None:
        return "none"
    return "X" if x_at < xn_at else "X_N" if xn_at < x_at else "both"


def which_low(x, xn, vdd):
    lx, ly = x < 0.2 * vdd, xn < 0.2 * vdd
    return "both" if lx and ly else "X" if lx else "X_N" if ly else "neither"


def limit_figures(runs):
    """The locked rows' figures over chain runs (vectors 1 to 4 and the idle period)."""
    levels, splits, eo = [], [], []
    for r in runs:
        vdd = r.get("vdd")
        for s in [f"_{k}" for k in range(1, 5)] + ["_idle"]:
            levels += [100 * r.get("lx" + s) / vdd, 100 * r.get("lxn" + s) / vdd]
            splits.append(1e3 * r.get("split" + s))
        eo.append(100 * r.get("eo_idle") / vdd)
    return {"split_mv": worst(splits), "level_low_pct": least(levels),
            "level_high_pct": worst(levels), "eo_idle_pct": worst(eo)}


def limit_verdicts(fig):
    return {"split_mv": fig["split_mv"] <= LIMITS["split_mv"],
            "level_low_pct": fig["level_low_pct"] >= LIMITS["level_low_pct"],
            "level_high_pct": fig["level_high_pct"] <= LIMITS["level_high_pct"],
            "eo_idle_pct": fig["eo_idle_pct"] <= LIMITS["eo_idle_pct"]}


def hand_figures(chain, cnode, ipass, diode):
    """Each hand estimate against the simulated figure it checks: {check: (estimate, figure)}."""
    vdd, vp, lvl = chain.get("vdd"), chain.get("vp"), chain.get("lvl")
    cx, ceo = cnode.get("c_x"), cnode.get("c_eo")
    d_fall = sum(chain.get(f"d_fall_{k}") for k in range(1, 5)) / 4
    return {"level_06": (diode.get("lvl_06"), lvl), "level_sh": (diode.get("lvl_sh"), lvl),
            "delay": (chain.get("d_in") + cx * (vp - 0.2 * vdd) / ipass.get("i_mid"), d_fall),
            "energy": (vdd * (cx * (vdd - vp) + ceo * vdd), chain.get("e_avg"))}


def sig3(x):
    if x == 0:
        return "0"
    d = 2 - math.floor(math.log10(abs(x)))
    return f"{x:.{d}f}" if d >= 0 else f"{round(x, d):.0f}"


UNIT = {"mV": 1e3, "uV": 1e6, "uA": 1e6, "ps": 1e12, "fJ": 1e15, "fF": 1e15, "": 1.0}
RAILS_COLS = [("X, end of CK high (mV)", "lx"), ("X_N (mV)", "lxn"), ("abs(X - X_N) (mV)", "split"),
              ("cell VDD current then (uA)", "ivdd"), ("EO peak, CK high (mV)", "eo_pre"),
              ("EO peak, CK low (mV)", "eo_eval"), ("CK to EO 80 % (ps)", "d_ckeo"),
              ("X, end of CK low (mV)", "ex"), ("X_N, end of CK low (mV)", "exn")]
CHAIN_COLS = [("X, end of CK high (mV)", "lx_{k}"), ("X_N (mV)", "lxn_{k}"), ("split (uV)", "split_{k}"),
              ("CK to falling output 20 % (ps)", "d_fall_{k}"), ("CK to rising output 80 % (ps)", "d_rise_{k}"),
              ("rising output, end of CK low (mV)", "hi_{k}"), ("CK to EO 80 % (ps)", "d_ckeo_{k}"),
              ("EI 80 % to EO 80 % (ps)", "d_eieo_{k}"), ("energy (fJ)", "e_{k}")]
IDLE_COLS = [("vp (mV)", "vp"), ("energy, mean of 4 (fJ)", "e_avg"), ("X, end of idle CK high (mV)", "lx_idle"),
             ("X_N (mV)", "lxn_idle"), ("split (uV)", "split_idle"), ("EO idle peak (mV)", "eo_idle"),
             ("EO idle peak (% VDD)", "eo_idle"), ("EI idle peak (mV)", "ei_idle"),
             ("driver B EO idle peak (mV)", "eob_idle"), ("cell VDD current, end of idle CK high (uA)", "i_pre"),
             ("same, end of idle CK low (uA)", "i_eval")]
WIDTH_COLS = [("vp (mV)", "vp"), ("X, end of CK high (mV)", "lx_1"), ("X_N (mV)", "lxn_1"), ("split (uV)", "split_1"),
              ("X_N (falls), end of CK low (mV)", "lo_1"), ("X (rises), end of CK low (mV)", "hi_1"),
              ("EO peak, CK low (mV)", "eo_1"), ("X, end of idle CK high (mV)", "lx_idle"),
              ("split, idle (uV)", "split_idle"), ("EO idle peak (mV)", "eo_idle"),
              ("EO idle peak (% VDD)", "eo_idle"), ("EI idle peak (mV)", "ei_idle")]
DR1_COLS = [("vp (mV)", "vp"), ("X, end of idle CK high (mV)", "lx_idle"), ("same (% VDD)", "lx_idle"),
            ("EO idle peak (mV)", "eo_idle"), ("EO idle peak (% VDD)", "eo_idle"),
            ("EO, end of idle CK low (mV)", "eo_idle_end"), ("CK to EO 10 % (ps)", "opt_d_ck_eo10"),
            ("EI idle peak (mV)", "ei_idle")]
EI_COLS = [("CK to EI 80 % (ps)", "d_ck_ei"), ("X at EI 80 % (mV)", "x_ei"), ("X_N at EI 80 % (mV)", "xn_ei"),
           ("CK to the first below 20 % (ps)", "opt_d_ck_first"), ("CK to EO 80 % (ps)", "opt_d_ck_eo"),
           ("EO peak (mV)", "eo_max"), ("X, end of CK low (mV)", "x_end"), ("X_N, end (mV)", "xn_end")]


class Tables:
    """Run folders read once each, and their figures as table cells."""

    def __init__(self, out):
        self.out, self.runs, self.lines = Path(out), {}, []

    def run(self, name):
        if name not in self.runs:
            self.runs[name] = Run(self.out / name)
        return self.runs[name]

    def cell(self, name, key, unit="", scale=1.0):
        """A figure in the unit of its column head, 3 significant digits, or why there is none."""
        r = self.run(name)
        if r.errors and not r.meas:
            return "no run"
        if key not in r.meas and key not in r.params:
            return "missing"
        v = r.meas.get(key, r.params.get(key))
        if not isinstance(v, float):
            return "none" if key.startswith("opt_") else "failed"
        if unit == "% VDD":
            return sig3(100 * v / r.params["vdd"])
        return sig3(v * UNIT[unit] * scale)

    def cells(self, name, cols, **fmt):
        return [self.cell(name, key.format(**fmt), re.search(r"\(([^)]*)\)$", head).group(1)) for head, key in cols]

    def table(self, title, heads, rows):
        self.lines += ["", f"## {title}", "", "| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
        self.lines += ["| " + " | ".join(r) + " |" for r in rows]

    def void(self, name):
        return " (void)" if self.run(name).voids else ""


def heads(cols):
    return [h for h, _ in cols]


def write_tables(out, cmd, netlist, cell, cases):
    t = Tables(out)
    sha = hashlib.sha256((Path(out) / Path(netlist).name).read_bytes()).hexdigest()[:12]
    t.lines = [f"# Probe tables for {cell}", "", f"Made by `{cmd}`; netlist {netlist} (sha256 {sha}), "
               f"subckt {cell}; units in the column heads; 3 significant digits."]
    ab = {v: f"{v[0]} {v[1]}" for v in VECTORS}
    if "rails" in cases:
        t.table("rails (typ, data inputs held at the rails, EI low)", ["A B"] + heads(RAILS_COLS),
                [[ab[v] + t.void(f"rails_{v}")] + t.cells(f"rails_{v}", RAILS_COLS) for v in VECTORS])
    if "chain" in cases:
        t.table("chain (chain state, CK 5 ns)", ["corner", "A B"] + heads(CHAIN_COLS),
                [[c, ab[v] + t.void(f"chain_{c}")] + t.cells(f"chain_{c}", CHAIN_COLS, k=k)
                 for c in CORNERS for k, v in enumerate(VECTORS, 1)])
        t.table("chain, idle period and means", ["corner"] + heads(IDLE_COLS),
                [[c] + t.cells(f"chain_{c}", IDLE_COLS) for c in CORNERS])
        rows, figs = [], {}
        try:
            figs = {c: limit_figures([t.run(f"chain_{c}")]) for c in CORNERS}
            figs["both"] = limit_figures([t.run(f"chain_{c}") for c in CORNERS])
        except ProbeError as e:
            rows.append([str(e), "", "", "", "", ""])
        for c, f in figs.items():
            ok = limit_verdicts(f)
            rows.append([c] + [sig3(f[k]) + ("" if ok[k] else " FAILS") for k in LIMITS]
                        + ["all met" if all(ok.values()) else "not met"])
        t.table("chain against the locked limits (vectors 1 to 4 and the idle period)",
                ["corner", f"worst split (mV), max {LIMITS['split_mv']:g}",
                 f"lowest level (% VDD), min {LIMITS['level_low_pct']:g}",
                 f"highest level (% VDD), max {LIMITS['level_high_pct']:g}",
                 f"EO idle peak (% VDD), max {LIMITS['eo_idle_pct']:g}", "limits"], rows)
    if "ck_width" in cases:
        t.table("ck_width (chain state, CK low = CK high)", ["corner", "CK high (ns)"] + heads(WIDTH_COLS),
                [[c, w[:-1] + t.void(f"ck_width_{c}_{w}")] + t.cells(f"ck_width_{c}_{w}", WIDTH_COLS)
                 for c in CORNERS for w in WIDTHS])
    if "dr1" in cases:
        t.table("dr1 (chain state, idle period: data inputs at their precharge level, EI low; CK low = CK high)",
                ["cell under test", "CK low (ns)", "corner"] + heads(DR1_COLS),
                [[what, w[:-1], c + t.void(f"dr1_{v}_{c}_{w}")] + t.cells(f"dr1_{v}_{c}_{w}", DR1_COLS)
                 for v, what in VARIANTS.items() for w in DR1_WIDTHS for c in CORNERS])
    if "ei_early" in cases:
        rows = []
        for v in VECTORS:
            for k in ("held", "late"):
                r, run = f"ei_early_{v}_{k}", t.run(f"ei_early_{v}_{k}")
                first, low, ba = "?", "?", "-"
                try:
                    first = first_low(run.meas.get("opt_x_first"), run.meas.get("opt_xn_first"))
                    low = which_low(run.get("x_end"), run.get("xn_end"), run.get("vdd"))
                    if k == "late":
                        ba = sig3(1e12 * (run.get("opt_d_ck_b") - run.get("d_ck_ei")))
                except ProbeError:
                    pass
                exp = "-" if k == "held" else "X" if v[0] == v[1] else "X_N"
                rows.append([ab[v] + t.void(r), k, ba, first] + t.cells(r, EI_COLS) + [low, exp])
        t.table("ei_early (typ, chain state; B held at its precharge level, or late)",
                ["A B", "B", "B's falling rail 20 % after EI 80 % (ps)", "first below 20 %"] + heads(EI_COLS)
                + ["low at the end", "low if correct"], rows)
    if "pin_energy" in cases:
        r, run = "pin_energy", t.run("pin_energy")

        def ratio(a, b):
            try:
                return sig3(run.get(b) / run.get(a))
            except ProbeError:
                return "failed"
        t.table("pin_energy (typ, chain state, CK 5 ns)",
                ["A B", "(a) cell VDD only (fJ)", "(b) net, every pin (fJ)", "(b)/(a)"],
                [[ab[v], t.cell(r, f"ea_{k}", "fJ"), t.cell(r, f"eb_{k}", "fJ"), ratio(f"ea_{k}", f"eb_{k}")]
                 for k, v in enumerate(VECTORS, 1)]
                + [["mean", t.cell(r, "ea_avg", "fJ"), t.cell(r, "eb_avg", "fJ"), t.cell(r, "ratio")]])
        t.table("pin_energy per pin", ["per evaluation (fJ), mean of 4", "VDD", "A", "A_N", "B", "B_N", "CK", "EI",
                                       "sum"],
                [["net integral of v times i"] + [t.cell(r, k, "fJ", 0.25) for k in
                                                  "e_vdd e_a e_an e_b e_bn e_ck e_ei e_all".split()]])
        t.table("CK hand check", ["C_gate at CK, MN1 + MN5 (fF)", "C_gate VDD^2 (fJ)",
                                  "VDD x gate charge between the cycle's end states (fJ)",
                                  "VDD x charge into CK over rise and high, in the chain (fJ)",
                                  "integral of v i at CK, rise and high (fJ)", "same, CK low half (fJ)",
                                  "net per period (fJ)"],
                [[t.cell("cgate", "c_ck", "fF"), t.cell("cgate", "e_cv2", "fJ"), t.cell("cgate", "e_cycle", "fJ"),
                  t.cell(r, "q_ckr", "fJ", run.params.get("vdd") or float("nan")), t.cell(r, "e_ckr", "fJ"),
                  t.cell(r, "e_ckf", "fJ"), t.cell(r, "e_ck", "fJ", 0.25)]])
    hand_errors = []
    if "hand" in cases:
        rows = {"level": [], "delay": [], "energy": []}
        for c in CORNERS:
            ch, cn, ip, di = f"chain_{c}", f"hand_cnode_{c}", f"hand_ipass_{c}", f"hand_diode_{c}"
            try:
                f = hand_figures(t.run(ch), t.run(cn), t.run(ip), t.run(di))
            except ProbeError as e:
                hand_errors.append(str(e))
                f = {}
            est, fig, ratio = {}, {}, {}
            for k in BANDS:
                est[k] = fig[k] = ratio[k] = "no figure"
                if k in f:
                    (e, sim), (lo, hi) = f[k], BANDS[k]
                    ok = lo <= sim / e <= hi
                    unit = {"delay": 1e12, "energy": 1e15}.get(k, 1e3)
                    est[k], fig[k] = sig3(e * unit), sig3(sim * unit)
                    ratio[k] = sig3(sim / e) + ("" if ok else " OUTSIDE")
                    if not ok:
                        hand_errors.append(f"hand check {k}, {c}: {sim:.4g} over {e:.4g} is outside {lo} to {hi}")
            rows["level"].append([c, t.cell(cn, "c_pre", "fF"), t.cell(ch, "sh", "mV"), est["level_06"],
                                  est["level_sh"], t.cell(ch, "lvl", "mV"), ratio["level_06"], ratio["level_sh"],
                                  t.cell(di, "lvl_plan", "mV")])
            rows["delay"].append([c, t.cell(cn, "c_x", "fF"), t.cell(ch, "vp", "mV"), t.cell(ch, "g", "mV"),
                                  t.cell(ip, "i_vp", "uA"), t.cell(ip, "i_mid", "uA"), t.cell(ch, "d_in", "ps"),
                                  est["delay"], fig["delay"], ratio["delay"]])
            rows["energy"].append([c, t.cell(cn, "c_x", "fF"), t.cell(cn, "c_eo", "fF"), t.cell(ch, "vp", "mV"),
                                   est["energy"], fig["energy"], ratio["energy"]])
        b = {k: f"{lo:g} to {hi:g}" for k, (lo, hi) in BANDS.items()}
        t.table("hand check (i): precharge level against a diode-connected sg13_hv_pmos (W 0.5 um, L 0.45 um) "
                "charging C_X for one CK-high phase (2.5 ns)",
                ["corner", "C_X, precharge (fF)", "sh: X, X_N shared (mV)", "probe from 0.6 V (mV)",
                 "probe from sh (mV)", "precharge level lvl (mV)", f"lvl / probe from 0.6 V ({b['level_06']})",
                 f"lvl / probe from sh ({b['level_sh']})", "the plan's probe: 5 fF, from 0.6 V, 5 ns (mV)"],
                rows["level"])
        t.table("hand check (ii): CK to falling output against d_in + C_X (vp - 0.2 VDD) / I",
                ["corner", "C_X (fF)", "vp (mV)", "pass gate when halfway, g (mV)", "I, gate at vp (uA)",
                 "I, gate at g (uA)", "CK to falling input rail 20 %, d_in (ps)", "estimate (ps)",
                 "CK to falling output, mean of 4 (ps)", f"ratio ({b['delay']})"], rows["delay"])
        t.table("hand check (iii): energy per evaluation against VDD (C_X (VDD - vp) + C_EO VDD)",
                ["corner", "C_X (fF)", "C_EO (fF)", "vp (mV)", "estimate (fJ)", "energy, mean of 4 (fJ)",
                 f"ratio ({b['energy']})"], rows["energy"])
    (Path(out) / "tables.md").write_text("\n".join(t.lines) + "\n")
    return t, hand_errors


def expected_runs(cases):
    runs = []
    if "rails" in cases:
        runs += [f"rails_{v}" for v in VECTORS]
    if {"chain", "pin_energy", "ei_early", "hand"} & set(cases):
        runs.append("chain_typ")
    if {"chain", "hand"} & set(cases):
        runs.append("chain_slow")
    if "ck_width" in cases:
        runs += [f"ck_width_{c}_{w}" for c in CORNERS for w in WIDTHS]
    if "dr1" in cases:
        runs += [f"dr1_{v}_{c}_{w}" for v in VARIANTS for c in CORNERS for w in DR1_WIDTHS]
    if "ei_early" in cases:
        runs += [f"ei_early_{v}_{k}" for v in VECTORS for k in ("held", "late")]
    if "pin_energy" in cases:
        runs += ["pin_energy", "cgate"]
    if "hand" in cases:
        runs += [f"hand_{d}_{c}" for d in ("cnode", "ipass", "diode") for c in CORNERS]
    return list(dict.fromkeys(runs))


def main(argv):
    if not argv:
        raise ProbeError("no command (see the header of tables.py)")
    cmd, args = argv[0], argv[1:]
    if cmd == "vp" and len(args) == 1:
        r = Run(args[0], final=False)
        lvl, vp = r.get("lvl"), r.get("vp")
        print("settled" if abs(lvl - vp) < 1e-3 else f"{lvl:.4f}")
    elif cmd == "bshift" and len(args) == 1:
        r = Run(args[0])
        if r.name.endswith("_held"):
            print(f"{r.get('d_ck_ei') + 50e-12:.4e}")
        else:
            a = r.get("opt_d_ck_b") - r.get("d_ck_ei")
            print("settled" if abs(a - 200e-12) < 2e-12 else f"{r.get('bshift') + 200e-12 - a:.4e}")
    elif cmd == "value" and len(args) == 2:
        print(f"{Run(args[0]).get(args[1]):.6g}")
    elif cmd == "check" and args:
        status = 0
        for a in args:
            r = Run(a)
            for e in r.errors:
                print("ERROR", e, file=sys.stderr)
                status = 1
            for v in r.voids:
                print(f"{r.name}: void: {v}")
        return status
    elif cmd == "tables" and len(args) >= 5:
        out, command, netlist, cell, cases = args[0], args[1], args[2], args[3], args[4:]
        t, hand_errors = write_tables(out, command, netlist, cell, cases)
        print((Path(out) / "tables.md").read_text())
        status = 0
        for name in expected_runs(cases):
            r = t.run(name)
            for e in r.errors:
                print("ERROR", e, file=sys.stderr)
                status = 1
            for v in r.voids:
                print(f"{name}: void: {v}")
        for e in hand_errors:
            print("ERROR", e, file=sys.stderr)
            status = 1
        print(f"tables.py: {'all measures found' if status == 0 else 'FAILED'}; tables in {out}/tables.md")
        return status
    else:
        raise ProbeError(f"bad arguments {argv} (see the header of tables.py)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ProbeError as e:
        print(f"tables.py: {e}", file=sys.stderr)
        sys.exit(1)
