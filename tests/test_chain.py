import re
from pathlib import Path

import pytest

from yacrdl import bench, chain

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "bench"
TYP = (CASES / "xor2_1_typ.txt").read_text()
CONF = bench.settings(REPO / bench.SETTINGS)
VDD = 1.2
BROKEN = ["garbled_number", "missing_measure", "failed_level", "truncated", "two_passes"]


def edit(text, end, **values):
    """The log with measures of the last pass of a phase end replaced."""
    lines, inside, left = text.splitlines(), False, set(values)
    for i, line in enumerate(lines):
        if line.startswith("chain: c1 "):
            inside = f" end {end} " in line and f" pass {CONF['passes']} " in line
        elif line.startswith("chain: "):
            inside = False
        elif inside and line.split(" ")[0][3:] in values:
            name = line.split(" ")[0][3:]
            lines[i] = f"{'c1_' + name:<20}=  {values[name]:.6e}"
            left.discard(name)
    assert not left, f"no measure {left} in the last pass of end {end}"
    return "\n".join(lines) + "\n"


def mean_level(text, end):
    _, passes = chain.parse(text)
    last = [p for p in passes if p.end == end][-1]
    levels = [last.meas[f"c1_{side}_{k}"] for k in range(1, 5) for side in ("lx", "lxn")]
    return sum(levels) / len(levels)


def drivers_at(text, end, level):
    """The log with the drivers' level of the last pass of a phase end set to level in volts."""
    mark = re.compile(rf"^(chain: c1 \S+ end {end} .* pass {CONF['passes']} vpf )\S+( hold .*)?$", re.M)
    return mark.sub(lambda m: m.group(1) + repr(level / VDD) + (m.group(2) or ""), text)


def settled(text, end):
    return drivers_at(text, end, mean_level(text, end))


def vectors(text, end=1):
    return chain.figures(text, CONF)["c1"]["ends"][end]["vectors"]


# CLEAN RUN

def test_typ_log_is_clean():
    found = chain.figures(TYP, CONF)["c1"]
    assert found["cell"] == "crdl_xor2_1"
    assert sorted(found["ends"]) == [1, 2]
    for entry in found["ends"].values():
        assert entry["void"] == [] and entry["errors"] == []
        assert all(v["notes"] == [] and v["eieo"] is not None for v in entry["vectors"])


# VOID RUNS

@pytest.mark.parametrize("side", ["lx", "lxn"])
@pytest.mark.parametrize("level, void", [(0.23, True), (0.25, False)])
def test_output_at_20_percent(side, level, void):
    vec = vectors(settled(edit(TYP, 1, **{f"{side}_1": level}), 1))[0]
    assert bool(vec["void"]) == void
    if void:
        assert "below 20 %" in vec["void"][0]


# vector 1 (A=0, B=0) raises X_N, vector 2 (A=0, B=1) raises X
@pytest.mark.parametrize("k, name", [(1, "lxn_1"), (2, "lx_2")])
@pytest.mark.parametrize("level, void", [(0.97, True), (0.95, False)])
def test_rising_output_at_80_percent(k, name, level, void):
    vec = vectors(settled(edit(TYP, 1, **{name: level}), 1))[k - 1]
    assert bool(vec["void"]) == void
    if void:
        assert "above 80 %" in vec["void"][0]


@pytest.mark.parametrize("k, name", [(1, "lx_1"), (2, "lxn_2")])
def test_falling_output_above_80_percent_is_not_void(k, name):
    vec = vectors(settled(edit(TYP, 1, **{name: 0.97}), 1))[k - 1]
    assert vec["void"] == []


# CK TO OUTPUTS

@pytest.mark.parametrize("key", ["fall", "rise", "eo"])
def test_crossing_before_ck_is_an_error(key):
    entry = chain.figures(edit(TYP, 1, **{f"{key}_2": -50e-12}), CONF)["c1"]["ends"][1]
    assert len(entry["errors"]) == 1 and entry["errors"][0].startswith("01: ")
    assert entry["vectors"][1][key] is None


def test_crossing_before_ck_of_a_void_vector_is_no_error():
    text = settled(edit(TYP, 1, lx_2=0.97, fall_2=-50e-12), 1)
    entry = chain.figures(text, CONF)["c1"]["ends"][1]
    assert entry["void"] and entry["errors"] == []


@pytest.mark.parametrize("delay, kept", [(9.5e-9, 9500.0), (10.5e-9, None)])
def test_delay_against_ck_low(delay, kept):
    vec = vectors(edit(TYP, 1, rise_3=delay))[2]
    if kept is None:
        assert vec["rise"] is None and len(vec["notes"]) == 1
    else:
        assert vec["rise"] == pytest.approx(kept) and vec["notes"] == []
    assert vec["errors"] == []


@pytest.mark.parametrize("fall, rise", [(1.7e-9, 1.1e-9), (1.1e-9, 1.7e-9)])
def test_stage_delay_is_the_later_output(fall, rise):
    vec = vectors(edit(TYP, 1, fall_2=fall, rise_2=rise))[1]
    assert vec["stage"] == pytest.approx(1700.0)


def test_failed_rising_output_is_a_note():
    entry = chain.figures((CASES / "failed_rise.txt").read_text(), CONF)["c1"]["ends"][1]
    vec = entry["vectors"][2]
    assert vec["rise"] is None and vec["stage"] is None
    assert len(vec["notes"]) == 1
    assert entry["errors"] == []


# PRECHARGE PICKS

def precharge_of(text, end=1):
    return chain.figures(settled(text, end), CONF, full=False)["c1"]["ends"][end]["precharge"]


def calm(text):
    """The listing with each read after an idle CK low set to the read before it, as if the cell held its
    precharge through the idle CK low; the listing's cell, the layout of commit bea652d with the
    thin-oxide restore, does not (DR-30), and its after-idle reads would be the worst of every pick."""
    # The read at the start of the second long idle CK low is the read after the first
    calmed = {"aidle": "idle", "awidle": "widle", "w2idle": "widle", "aw2idle": "widle", "alidle": "lidle"}
    values = {f"{side}_{after}": measure(text, 1, f"c1_{side}_{before}")
              for after, before in calmed.items() for side in ("lx", "lxn", "hlx", "hlxn")}
    # With held inputs that cell still splits 77 mV at the hold run's first read, which follows the
    # long idle CK lows; it is set to the second's
    values.update({f"{side}_l1": measure(text, 1, f"c1_{side}_l2") for side in ("hlx", "hlxn")})
    return edit(text, 1, **values)


# X_N over X by 30 mV in one vector, X over X_N by 10 mV in the other
@pytest.mark.parametrize("first, second", [((0.600, 0.630), (0.625, 0.615)), ((0.625, 0.615), (0.600, 0.630))])
def test_split_is_the_widest_pair_of_any_sign(first, second):
    pre = precharge_of(edit(CALM, 1, lx_1=first[0], lxn_1=first[1], lx_3=second[0], lxn_3=second[1]))
    assert pre["split_mv"] == pytest.approx(30.0)


# The read after the idle CK low against a vector's, each the wider in turn; in the hold run too
@pytest.mark.parametrize("after, vector", [((0.600, 0.640), (0.630, 0.610)), ((0.630, 0.610), (0.600, 0.640))])
@pytest.mark.parametrize("idle, key, end", [("aidle", "2", 1), ("awidle", "3", 1), ("aw2idle", "s1", 1),
                                            ("alidle", "l2", 2)])
def test_split_after_an_idle_ck_low_is_read(after, vector, idle, key, end):
    text = edit(CALM, 1, **{f"lx_{idle}": after[0], f"lxn_{idle}": after[1],
                            f"lx_{key}": vector[0], f"lxn_{key}": vector[1]})
    pre = precharge_of(text, 1) if end == 1 else chain.figures(text, CONF, full=False)["c1"]["ends"][2]["precharge"]
    assert pre["split_mv"] == pytest.approx(40.0)
    assert pre["levels"][idle] == after


@pytest.mark.parametrize("held", [False, True])
@pytest.mark.parametrize("idle", ["aidle", "awidle", "aw2idle", "alidle"])
def test_a_listing_without_a_read_after_an_idle_ck_low_fails(held, idle):
    name = f"c1_{'h' if held else ''}lxn_{idle}"
    lines = [line for line in TYP.splitlines() if line.split(" ")[0] != name]
    with pytest.raises(chain.ChainError, match=name):
        chain.figures("\n".join(lines) + "\n", CONF, full=False)


# The idle EO of the short run is the highest over its idle CK lows, the short one and the two long
# ones each the highest in turn; in the chain state and with held inputs
@pytest.mark.parametrize("highest", ["idle", "widle", "w2idle"])
@pytest.mark.parametrize("held", [False, True])
def test_idle_eo_is_the_highest_over_the_idle_ck_lows(highest, held):
    eo = "heo" if held else "eo"
    values = {f"{eo}_{k}": (0.030 if k == highest else 0.010) for k in ("idle", "widle", "w2idle")}
    end = chain.figures(settled(edit(TYP, 1, **values), 1), CONF, full=False)["c1"]["ends"][1]
    assert end["held" if held else "precharge"]["eo_idle_pct"] == pytest.approx(0.030 / VDD * 100)


@pytest.mark.parametrize("lx_2, lxn_idle", [(0.55, 0.57), (0.57, 0.55)])
def test_lowest_level_is_the_least_output(lx_2, lxn_idle):
    pre = precharge_of(edit(TYP, 1, lx_2=lx_2, lxn_idle=lxn_idle))
    assert pre["min_level_pct"] == pytest.approx(0.55 / VDD * 100)


@pytest.mark.parametrize("lxn_1, lx_4", [(0.70, 0.68), (0.68, 0.70)])
def test_highest_level_is_the_greatest_output(lxn_1, lx_4):
    pre = precharge_of(edit(CALM, 1, lxn_1=lxn_1, lx_4=lx_4))
    assert pre["max_level_pct"] == pytest.approx(0.70 / VDD * 100)


# EI TO EO

def test_ei_after_eo_gives_a_negative_figure():
    vec = vectors(edit(TYP, 1, ei_2=1.9e-9))[1]
    assert vec["eieo"] == pytest.approx(1276.691 - 1900.0)
    assert vec["errors"] == [] and vec["notes"] == []


def test_failed_ei_gives_no_figure():
    vec = vectors((CASES / "failed_ei.txt").read_text())[1]
    assert vec["ei"] is None and vec["eieo"] is None
    assert vec["eieo_reason"]
    assert vec["eo"] is not None and vec["errors"] == []


# ENERGY

def test_energy_by_hand():
    text = edit(TYP, 1, qvdd_1=-25e-15, qck_1=2.5e-15, qei_1=1e-15, eck_1=0.5e-15, eei_1=-0.1e-15,
                ein_a_1=1e-15, ein_a_n_1=-0.5e-15, ein_b_1=0.0, ein_b_n_1=0.5e-15)
    vec = vectors(text)[0]
    assert vec["e_vdd"] == pytest.approx(30.0)
    assert vec["energy_vdd"] == pytest.approx(30.0)
    assert vec["energy"] == pytest.approx(30.0 + 1.0 + 3.0 + 1.2)
    assert vec["energy_allnet"] == pytest.approx(30.0 + 1.0 + 0.5 - 0.1)


# LOGS THAT CANNOT STAND

@pytest.mark.parametrize("name", BROKEN)
def test_broken_log_is_an_error(name):
    with pytest.raises(chain.ChainError):
        chain.figures((CASES / f"{name}.txt").read_text(), CONF)


@pytest.mark.parametrize("apart_mv, ok", [(4, True), (6, False)])
def test_drivers_level_settled(apart_mv, ok):
    text = drivers_at(TYP, 1, mean_level(TYP, 1) + apart_mv * 1e-3)
    if ok:
        assert chain.figures(text, CONF)["c1"]["ends"][1]["precharge"]["settle_mv"] == pytest.approx(apart_mv)
    else:
        with pytest.raises(chain.ChainError, match="not settled"):
            chain.figures(text, CONF)


def test_missing_first_delay_fails_the_chain_reading_but_not_the_precharge_one():
    # The precharge deck has no delay measures, so a chain-state log must not pass for one.
    text = (CASES / "missing_first_delay.txt").read_text()
    with pytest.raises(chain.ChainError, match="c1_fall_1"):
        chain.figures(text, CONF)
    pre = chain.figures(text, CONF, full=False)["c1"]["ends"][1]["precharge"]

    # last pass, short phases: the widest pair is after the short idle CK low, the highest level after
    # the second long one
    assert pre["split_mv"] == pytest.approx((1.295482 - 0.8234258) * 1e3)   # X_N, X after the idle CK low
    assert pre["min_level_pct"] == pytest.approx(0.6271973 / VDD * 100)     # X before the idle CK low
    assert pre["max_level_pct"] == pytest.approx(1.299595 / VDD * 100)      # X_N after the second long one
    assert pre["eo_idle_pct"] == pytest.approx(6.884165e-3 / VDD * 100)


# VALUES THAT ARE NO NUMBER, AND MEASURES PRINTED TWICE

FAILED = " .meas tran {} trig v(c1_ck) val=0.6 fall=1 targ v(c1_xn) val=0.24 fall=1 failed!"


def around(end, name, before=None, after=None):
    """The typ log with lines put ahead of and after a measure's own line in the last pass of a phase
    end, and the number of its own line."""
    lines = TYP.splitlines()
    start = max(i for i, line in enumerate(lines) if line.startswith("chain: c1 ") and f" end {end} " in line)
    at = next(i for i in range(start, len(lines)) if lines[i].startswith(f"{name} "))
    lines[at:at + 1] = [line for line in (before, lines[at], after) if line is not None]
    return "\n".join(lines) + "\n", at + 1 + (before is not None)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "NaN", "-Infinity"])
def test_measure_not_finite_fails(word):
    text, no = around(1, "c1_lx_2")
    lines = text.splitlines()
    lines[no - 1] = f"c1_lx_2             =  {word}"
    with pytest.raises(chain.ChainError, match=rf"log line {no} \(c1_lx_2\): '{re.escape(word)}' is not a finite"):
        chain.parse("\n".join(lines) + "\n")


@pytest.mark.parametrize("level", [float("nan"), float("inf"), float("-inf")])
def test_drivers_level_not_finite_fails(level):
    with pytest.raises(chain.ChainError, match=r"log line \d+: '\S+' is not a finite"):
        chain.parse(drivers_at(TYP, 1, level))


@pytest.mark.parametrize("name, before, after", [
    ("c1_fall_1", None, FAILED.format("c1_fall_1")),
    ("c1_fall_1", FAILED.format("c1_fall_1"), None),
    ("c1_fall_1", None, "c1_fall_1           =  6.000000e-10"),
    ("c1_qvdd_1", "c1_qvdd_1           =   failed", None),
    ("c1_qvdd_1", None, "c1_qvdd_1           =   failed"),
], ids=["value-failed!", "failed!-value", "value-value", "failed-value", "value-failed"])
def test_measure_printed_twice_in_a_pass_fails(name, before, after):
    text, _ = around(1, name, before, after)
    with pytest.raises(chain.ChainError, match=rf"log line \d+: {name} is printed twice in one pass"):
        chain.parse(text)


def test_failure_printed_twice_in_a_pass_is_one_failure():
    # c1_zfx_1 failed in the last pass (X does not fall in the hazard's CK low; in this listing it
    # falls in the hold run), and ngspice may print its failure again there
    text, no = around(1, "c1_zfx_1", after=FAILED.format("c1_zfx_1"))
    lines = text.splitlines()
    lines[no - 1] = FAILED.format("c1_zfx_1")
    text = "\n".join(lines) + "\n"
    assert measure(text, 1, "c1_zfx_1") is None
    assert chain.figures(text, CONF)["c1"]["ends"][1]["hazard"] == chain.figures(TYP, CONF)["c1"]["ends"][1]["hazard"]


# THE SKEWED VECTORS: A, the late pair, from a driver one stage late (DR-20); every rule holds for them

def measure(text, end, name):
    """A measure of the last pass of a phase end, as the listing prints it."""
    _, passes = chain.parse(text)
    return [p for p in passes if p.end == end][-1].meas[name]


CALM = calm(TYP)


def test_skewed_vectors_read_from_the_listing():
    entry = chain.figures(TYP, CONF)["c1"]["ends"][1]
    assert [v["vector"] for v in entry["skewed"]] == ["01 with A a stage late", "11 with A a stage late"]
    for key, v in zip(("s1", "s2"), entry["skewed"]):
        fall, rise, eo = (measure(TYP, 1, f"c1_{m}_{key}") * 1e12 for m in ("fall", "rise", "eo"))
        assert (v["fall"], v["rise"], v["eo"]) == pytest.approx((fall, rise, eo))
        assert v["stage"] == pytest.approx(max(fall, rise))
        assert v["eo_minus_fall"] == pytest.approx(eo - fall)
        assert v["void"] == v["errors"] == v["notes"] == [] and "energy" not in v


@pytest.mark.parametrize("name, says", [("missing_skewed", "c1_fall_s1"), ("garbled_skewed", "c1_rise_s2")])
def test_a_listing_with_the_skewed_vector_missing_or_garbled_fails(name, says):
    with pytest.raises(chain.ChainError, match=says):
        chain.figures((CASES / f"{name}.txt").read_text(), CONF)


def test_skewed_vector_unresolved_within_ck_low_drops_the_point():
    from yacrdl import loop
    text = edit(CALM, 1, rise_s1=10.5e-9)
    figs = loop.summarise(chain.figures(text, CONF)["c1"], loop.phase_energy(text, CONF))
    reasons = loop.judge("typ", figs, loop.locked_rows(REPO / loop.LIMITS))
    assert reasons == ["typ, CK 10/10 ns: 01 with A a stage late: the rising output through 80 % is not reached "
                       "within CK low (10500 ps)"]


def test_skewed_vector_eo_before_its_falling_output_drops_the_point():
    from yacrdl import loop
    fall = measure(TYP, 1, "c1_fall_s2")
    text = edit(CALM, 1, eo_s2=fall - 5e-12)
    figs = loop.summarise(chain.figures(text, CONF)["c1"], loop.phase_energy(text, CONF))
    reasons = loop.judge("typ", figs, loop.locked_rows(REPO / loop.LIMITS))
    assert reasons == ["typ, CK 10/10 ns: 11 with A a stage late: EO crosses 80 % 5 ps before the falling output "
                       "crosses 20 %"]


# THE CELL WITH HELD INPUTS (DR-24)

@pytest.mark.parametrize("first, second", [((0.600, 0.630), (0.625, 0.615)), ((0.625, 0.615), (0.600, 0.630))])
def test_held_split_is_the_widest_pair_of_any_sign(first, second):
    text = edit(CALM, 1, hlx_1=first[0], hlxn_1=first[1], hlx_s2=second[0], hlxn_s2=second[1])
    assert chain.figures(text, CONF)["c1"]["ends"][1]["held"]["split_mv"] == pytest.approx(30.0)


@pytest.mark.parametrize("low, high", [((0.55, 0.57), (0.75, 0.74)), ((0.57, 0.55), (0.74, 0.75))])
def test_held_levels_are_the_least_and_greatest_output(low, high):
    text = edit(CALM, 1, hlx_l2=low[0], hlxn_lidle=low[1], hlxn_ls1=high[0], hlx_l4=high[1])
    held = chain.figures(text, CONF)["c1"]["ends"][2]["held"]
    assert held["min_level_pct"] == pytest.approx(0.55 / VDD * 100)
    assert held["max_level_pct"] == pytest.approx(0.75 / VDD * 100)


def test_held_figures_read_from_the_listing():
    held = chain.figures(TYP, CONF)["c1"]["ends"][1]["held"]
    idle = ["idle", "widle", "w2idle"]
    keys = [str(k) for k in range(1, 5)] + ["s1", "s2"] + idle + [f"a{k}" for k in idle]
    pairs = [(measure(TYP, 1, f"c1_hlx_{k}"), measure(TYP, 1, f"c1_hlxn_{k}")) for k in keys]
    assert held["split_mv"] == pytest.approx(max(abs(a - b) for a, b in pairs) * 1e3)
    assert held["min_level_pct"] == pytest.approx(min(min(p) for p in pairs) / VDD * 100)
    assert held["eo_idle_pct"] == pytest.approx(max(measure(TYP, 1, f"c1_heo_{k}") for k in idle) / VDD * 100)


@pytest.mark.parametrize("full", [True, False])
def test_a_listing_without_a_held_level_fails(full):
    with pytest.raises(chain.ChainError, match="c1_hlxn_2"):
        chain.figures((CASES / "missing_held.txt").read_text(), CONF, full=full)


# THE HAZARD: B, the gate pair, a stage late; reported, never a rule

def test_hazard_read_from_the_listing():
    h = chain.figures(TYP, CONF)["c1"]["ends"][1]["hazard"][0]
    assert h["vector"] == "10" and h["late"] == "B"
    assert h["x_mv"] == pytest.approx(measure(TYP, 1, "c1_zx_1") * 1e3)
    assert h["eo_ps"] == pytest.approx(measure(TYP, 1, "c1_zeo_1") * 1e12)
    assert h["right"]


def test_a_wrong_hazard_value_is_reported_and_drops_nothing():
    # both outputs low at the end of CK low, EO high: the value is wrong, and the point is judged as before
    from yacrdl import loop
    text = edit(CALM, 1, zx_1=0.13, zxn_1=0.14)
    found = chain.figures(text, CONF)["c1"]
    assert not found["ends"][1]["hazard"][0]["right"]
    assert found["ends"][2]["hazard"] == []
    figs = loop.summarise(found, loop.phase_energy(text, CONF))
    assert "10 with B a stage late: wrong value, X ends CK low at 130 mV, X_N at 140 mV" in figs["hazard"][0]
    assert loop.judge("typ", figs, loop.locked_rows(REPO / loop.LIMITS)) == []


def test_a_listing_without_the_hazard_fails():
    with pytest.raises(chain.ChainError, match="c1_zx_1"):
        chain.figures((CASES / "missing_hazard.txt").read_text(), CONF)


# THE DRIVERS' OWN CROSSINGS, and the stage delay less them

@pytest.mark.parametrize("d0, d1", [(1.3e-9, 1.1e-9), (1.1e-9, 1.3e-9)])
def test_driver_crossing_is_the_later_of_both_drivers(d0, d1):
    text = edit(TYP, 1, drise0_2=d0, drise1_2=d1, dfall0_2=0.5e-9, dfall1_2=0.6e-9)
    v = vectors(text)[1]
    assert v["driver"] == pytest.approx(1300.0)
    assert v["increment"] == pytest.approx(v["stage"] - 1300.0)


def test_driver_crossings_from_the_listing_come_before_the_cells():
    for entry in chain.figures(TYP, CONF)["c1"]["ends"].values():
        for v in entry["vectors"]:
            assert 0 < v["driver"] < v["stage"] and v["increment"] == pytest.approx(v["stage"] - v["driver"])


def test_a_failed_driver_crossing_gives_no_increment():
    text = edit(TYP, 1, drise1_3=-1e-12)
    v = vectors(text)[2]
    assert v["driver"] is None and v["increment"] is None and v["errors"] == []


def test_a_listing_without_a_driver_crossing_fails():
    with pytest.raises(chain.ChainError, match="c1_drise1_2"):
        chain.figures((CASES / "missing_driver.txt").read_text(), CONF)


# THE HOLD RUN: the long phases after the short passes

def test_hold_run_is_the_long_end():
    found = chain.figures(TYP, CONF)["c1"]
    short, long_ = found["ends"][1], found["ends"][2]
    assert (short["high_ns"], short["low_ns"]) == (10, 10)
    assert (long_["high_ns"], long_["low_ns"]) == (50, 50)
    # no level to settle to: the drivers' level follows the cell's own
    assert long_["precharge"]["settle_mv"] is None and short["precharge"]["settle_mv"] is not None
    assert [v["vector"] for v in long_["vectors"]] == ["00", "01", "10", "11"]
    assert [v["vector"] for v in long_["skewed"]] == ["01 with A a stage late", "11 with A a stage late"]
    assert long_["hazard"] == []
    for v in long_["vectors"]:
        assert "energy" not in v and v["hi"] is None and v["stage"] is not None


def test_hold_run_levels_read_from_the_listing():
    pre = chain.figures(TYP, CONF)["c1"]["ends"][2]["precharge"]
    keys = ["l1", "l2", "l3", "l4", "ls1", "ls2", "lidle", "alidle"]
    levels = [measure(TYP, 1, f"c1_{side}_{k}") for k in keys for side in ("lx", "lxn")]
    assert pre["min_level_pct"] == pytest.approx(min(levels) / VDD * 100)
    assert pre["max_level_pct"] == pytest.approx(max(levels) / VDD * 100)
    legal = [measure(TYP, 1, f"c1_{side}_l{k}") for k in range(1, 5) for side in ("lx", "lxn")]
    assert pre["level_mv"] == pytest.approx(sum(legal) / len(legal) * 1e3)
    assert pre["eo_idle_pct"] == pytest.approx(measure(TYP, 1, "c1_eo_lidle") / VDD * 100)


@pytest.mark.parametrize("lx_l3, lxn_lidle", [(0.55, 0.57), (0.57, 0.55)])
def test_hold_run_lowest_level_is_the_least_output(lx_l3, lxn_lidle):
    pre = chain.figures(edit(TYP, 1, lx_l3=lx_l3, lxn_lidle=lxn_lidle), CONF)["c1"]["ends"][2]["precharge"]
    assert pre["min_level_pct"] == pytest.approx(0.55 / VDD * 100)


def test_a_garbled_hold_in_the_marker_fails():
    text = re.sub(r"hold 50n 50n$", "hold 5On 50n", TYP, flags=re.M)
    assert text != TYP
    with pytest.raises(chain.ChainError, match="not a number"):
        chain.figures(text, CONF)
