import re
from pathlib import Path

import pytest

from yacrdl import characterise as ch

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests/cases/characterise"
VDD = 1.2


def ramp(t0, t1, v0, v1, stop=2e-9, step=1e-12):
    """A straight edge from v0 at t0 to v1 at t1, flat on either side, sampled every step."""
    t, v = [], []
    n = int(round(stop / step))
    for k in range(n + 1):
        time = k * step
        if time <= t0:
            value = v0
        elif time >= t1:
            value = v1
        else:
            value = v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        t.append(time)
        v.append(value)
    return t, v


def listing(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


# THRESHOLDS
@pytest.mark.parametrize("offset_mv, crosses", [(10, True), (-10, False)])
def test_rising_output_10_mv_about_80_percent(offset_mv, crosses):
    t, vin = ramp(0.1e-9, 0.2e-9, 0, VDD)
    _, vout = ramp(0.3e-9, 0.6e-9, 0.0, 0.8 * VDD + offset_mv / 1e3)
    if crosses:
        d, _ = ch.delay(t, vin, vout, VDD, True, True, 0.1e-9)
        # input at 80 % at 0.18 ns; the output reaches 0.96 V just before 0.6 ns
        assert d == pytest.approx(0.6e-9 - 0.18e-9 - 0.3e-9 * (offset_mv / 1e3) / (0.96 + offset_mv / 1e3),
                                  abs=2e-12)
    else:
        with pytest.raises(ch.CharError, match="never crosses 0.96 V"):
            ch.delay(t, vin, vout, VDD, True, True, 0.1e-9)


@pytest.mark.parametrize("offset_mv, crosses", [(-10, True), (10, False)])
def test_falling_output_10_mv_about_20_percent(offset_mv, crosses):
    t, vin = ramp(0.1e-9, 0.2e-9, 0, VDD)
    _, vout = ramp(0.3e-9, 0.6e-9, 0.9, 0.2 * VDD + offset_mv / 1e3)
    if crosses:
        d, _ = ch.delay(t, vin, vout, VDD, True, False, 0.1e-9)
        assert 0.3e-9 < d < 0.42e-9
    else:
        with pytest.raises(ch.CharError, match="never crosses 0.24 V"):
            ch.delay(t, vin, vout, VDD, True, False, 0.1e-9)


@pytest.mark.parametrize("in_offset_mv, counted", [(10, True), (-10, False)])
def test_input_10_mv_about_80_percent(in_offset_mv, counted):
    t, vin = ramp(0.1e-9, 0.2e-9, 0, 0.8 * VDD + in_offset_mv / 1e3)
    _, vout = ramp(0.3e-9, 0.6e-9, 0.9, 0.0)
    if counted:
        d, _ = ch.delay(t, vin, vout, VDD, True, False, 0.1e-9)
        assert d > 0.3e-9
    else:
        with pytest.raises(ch.CharError, match="input never crosses"):
            ch.delay(t, vin, vout, VDD, True, False, 0.1e-9)


def test_crossing_before_trigger_fails():
    # the output is at 20 % 50 ps before the input reaches 80 %
    t, vin = ramp(0.1e-9, 0.6e-9, 0, VDD)
    _, vout = ramp(0.2e-9, 0.4e-9, 0.6, 0.0)
    with pytest.raises(ch.EarlyCrossing, match="before its trigger"):
        ch.delay(t, vin, vout, VDD, True, False, 0.1e-9)


def test_output_past_threshold_at_edge_fails():
    t, vin = ramp(0.1e-9, 0.2e-9, 0, VDD)
    _, vout = ramp(0.0, 0.05e-9, 0.6, 0.2)
    with pytest.raises(ch.EarlyCrossing, match="already past"):
        ch.delay(t, vin, vout, VDD, True, False, 0.1e-9)


@pytest.mark.parametrize("start_v, left_out", [(0.96 - 0.18 - 0.01, False), (0.96 - 0.18 + 0.01, True)])
def test_output_10_mv_about_15_percent_below_its_threshold(start_v, left_out):
    # a rising output that starts less than 15 % of VDD below 80 % has no slew and no delay
    t, vin = ramp(0.1e-9, 0.2e-9, 0, VDD)
    _, vout = ramp(0.3e-9, 0.6e-9, start_v, VDD)
    if left_out:
        with pytest.raises(ch.EarlyCrossing, match="starts within 15 %"):
            ch.delay(t, vin, vout, VDD, True, True, 0.1e-9)
    else:
        d, _ = ch.delay(t, vin, vout, VDD, True, True, 0.1e-9)
        assert d > 0


def test_edges_are_not_swapped():
    # a falling output timed at 20 %, a rising one at 80 %, each from the input's 80 %
    t, vin = ramp(0.1e-9, 0.2e-9, 0, VDD)
    _, fall = ramp(0.2e-9, 0.7e-9, VDD, 0.0)
    _, rise = ramp(0.2e-9, 0.7e-9, 0.0, VDD)
    d_fall, s_fall = ch.delay(t, vin, fall, VDD, True, False, 0.1e-9)
    d_rise, s_rise = ch.delay(t, vin, rise, VDD, True, True, 0.1e-9)
    assert d_fall == pytest.approx(0.6e-9 - 0.18e-9, abs=2e-12)
    assert d_rise == pytest.approx(0.6e-9 - 0.18e-9, abs=2e-12)
    assert s_fall == pytest.approx(0.3e-9, abs=2e-12)
    assert s_rise == pytest.approx(0.3e-9, abs=2e-12)


def test_slew_from_the_precharge_level():
    # starting at 50 %, the output has no 20 % point; its time over 65 % to 80 % is scaled to 60 %
    t, vin = ramp(0.1e-9, 0.2e-9, 0, VDD)
    _, vout = ramp(0.2e-9, 0.5e-9, 0.6, VDD)
    _, slew = ch.delay(t, vin, vout, VDD, True, True, 0.1e-9)
    assert slew == pytest.approx(0.6e-9 * 0.6, rel=0.01)


# LISTINGS
def test_listing_reads_columns(tmp_path):
    path = listing(tmp_path, " time v(A) i(vvdd)\n 0 0 -1e-6\n 1e-9 1.2 -2e-6\n")
    data = ch.read_listing(path)
    assert data["v(a)"] == [0.0, 1.2]
    assert data["i(vvdd)"] == [-1e-6, -2e-6]


@pytest.mark.parametrize("text, match", [
    ("", "no header"),
    (" v(A) time\n 0 0\n 1 1\n", "no header"),
    (" time v(A)\n 0 0\n 1e-9 1.2 3\n", "3 columns"),
    (" time v(A)\n 0 0\n 1e-9 nan?\n", "not a row of numbers"),
    (" time v(A)\n 0 0\n", "fewer than two rows"),
])
def test_garbled_listing_fails(tmp_path, text, match):
    with pytest.raises(ch.CharError, match=match):
        ch.read_listing(listing(tmp_path, text))


@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "NaN", "-Infinity"])
@pytest.mark.parametrize("column", [1, 2])
def test_listing_value_not_finite_fails(tmp_path, column, word):
    # column 1 is a voltage, column 2 a current
    row = ["1e-9", "1.2", "-2e-6"]
    row[column] = word
    path = listing(tmp_path, f" time v(A) i(vvdd)\n 0 0 -1e-6\n {' '.join(row)}\n 2e-9 1.2 -2e-6\n")
    with pytest.raises(ch.CharError, match=rf"run.txt:3: '{re.escape(word)}' .*not a finite number"):
        ch.read_listing(path)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(ch.CharError, match="no listing"):
        ch.read_listing(tmp_path / "run.txt")


# WORST SIDE STATE
@pytest.mark.parametrize("order", [(0.30e-9, 0.40e-9), (0.40e-9, 0.30e-9)])
def test_slowest_side_state_is_kept(order):
    tables = ch.Tables()
    slow_side = {"A": 1}
    for n, d in enumerate(order):
        e = ch.Event(index=n, start=0, pin="B", rising=True,
                     before=slow_side if d == 0.40e-9 else {"A": 0}, after={})
        ch.keep_worst(tables, ("B", "X", False), e, 0, 1, d, 0.1e-9 * (n + 1), (2, 2))
    assert tables.delay[("B", "X", False)][0][1] == 0.40e-9
    assert tables.slew[("B", "X", False)][0][1] == 0.2e-9
    assert tables.sides[("B", "X", False)] == slow_side
    assert tables.delay[("B", "X", False)][1][0] is None


# TIMING SENSE
def sense_in_liberty(order):
    """The timing_sense that library() writes for B to X when both edges of B raise X, in run order."""
    cell = ch.Cell(name="crdl_test_1", ports=["B", "X", "VDD", "VSS"], inputs=["B"], outputs=["X"],
                   vectors=[], step_ns=1.0, slews_ns=[0.01, 0.03], loads_pf=[0.001, 0.002],
                   energy_load_pf=0.002, max_step_ps=1.0, specify_point=[0, 0], function={"X": "B"},
                   x_function={}, leakage=[], hold_steps=1, area_um2=1.0,
                   sources=ch.Sources(pins=[], gates=[], driver="sg13g2_buf_1", low_pf=0.0005, high_pf=0.032,
                                      steps=12, level_pct=50))
    tables = ch.Tables(charge={"B": [(None, 1e-15)]}, leakage=[({"B": 0}, 1e-9)])
    for n, rising in enumerate(order):
        e = ch.Event(index=n, start=0, pin="B", rising=rising, before={"B": int(not rising)}, after={})
        for i in range(2):
            for j in range(2):
                ch.keep_worst(tables, ("B", "X", True), e, i, j, 0.1e-9, 0.05e-9, (2, 2))
    text = ch.library(cell, "typ", tables, 0.0, {}, 1)
    return re.findall(r"timing_sense : (\w+);", text)


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_both_input_edges_to_one_output_edge_are_non_unate(order):
    assert sense_in_liberty(order) == ["non_unate"]


@pytest.mark.parametrize("rising, sense", [(True, "positive_unate"), (False, "negative_unate")])
def test_one_input_edge_to_one_output_edge_is_unate(rising, sense):
    assert sense_in_liberty((rising, rising)) == [sense]


@pytest.mark.parametrize("edges, sense", [
    ([(True, True)], "positive_unate"),
    ([(True, True), (False, False)], "positive_unate"),
    ([(True, False)], "negative_unate"),
    ([(False, True), (True, False)], "negative_unate"),
    ([(True, True), (True, False)], "non_unate"),
    ([(True, False), (True, True)], "non_unate"),
])
def test_timing_sense(edges, sense):
    assert ch.timing_sense(edges) == sense


# FUNCTIONS AND VECTORS
def test_evaluate():
    state = {"A": 1, "A_N": 0, "B": 0, "B_N": 1, "CK": 0}
    assert ch.evaluate("(A&B_N)|(A_N&B)", state) == 1
    assert ch.evaluate("!CK&(B|B_N)", state) == 1
    assert ch.evaluate("CK|(!B&!B_N)", state) == 0


@pytest.mark.parametrize("expr, match", [("A&C", "not an input"), ("A^B", "as &, | and !"), ("A&|B", "no boolean")])
def test_bad_function_fails(expr, match):
    with pytest.raises(ch.CharError, match=match):
        ch.evaluate(expr, {"A": 1, "B": 0})


def test_committed_vectors_give_every_arc():
    cell = ch.read_cell("crdl_xor2_1", root=REPO)
    arcs = {(e.pin, out, rising) for e in ch.events(cell) for out, (rising, _) in e.edges.items()}
    for b in ("B", "B_N"):
        assert {(b, "X", False), (b, "X_N", False), (b, "EO", True)} <= arcs
    assert {("A", "X", True), ("A", "X_N", True), ("A_N", "X", True), ("A_N", "X_N", True),
            ("CK", "EO", False)} <= arcs
    # every measured run starts from a precharge no older than one CK rise
    seq = ch.states(cell)
    for e in ch.events(cell):
        assert e.start == 0 or (seq[e.start + 1]["CK"] == 1 and seq[e.start]["CK"] == 0)


@pytest.mark.parametrize("step, match", [("A=2", "not INPUT=0"), ("Q=1", "not INPUT=0"), ("A:1", "not INPUT=0")])
def test_bad_vector_step_fails(step, match):
    with pytest.raises(ch.CharError, match=match):
        ch.parse_step(step, ["A", "B", "CK"])


@pytest.mark.parametrize("case, match", [
    ("no_grid", "has no slews_ns"),
    ("falling_grid", "rising positive values"),
    ("point_outside", "outside the grid"),
])
def test_bad_settings_fail(tmp_path, case, match):
    root = tmp_path
    (root / "signoff").mkdir()
    (root / "signoff/yacrdl.toml").write_text((REPO / "signoff/yacrdl.toml").read_text())
    (root / "cells/crdl_xor2").mkdir(parents=True)
    (root / "cells/crdl_xor2/ck_phases.toml").write_text((REPO / "cells/crdl_xor2/ck_phases.toml").read_text())
    (root / "cells/crdl_xor2/liberty.toml").write_text((CASES / f"{case}.toml").read_text())
    with pytest.raises(ch.CharError, match=match):
        ch.read_cell("crdl_xor2_1", root=root)


# SPECIFY
def test_specify_from_liberty():
    lib = (CASES / "small.lib").read_text()
    verilog = "module m (A, X);\n  input A;\n  output X;\nendmodule\n"
    once = ch.specify(verilog, lib, "crdl_xor2_1", [1, 0])
    assert "(B => X) = (0.2100, 0.3100);" in once
    assert "(A => X) = 0.4100;" in once
    assert ch.specify(once, lib, "crdl_xor2_1", [1, 0]) == once


def test_specify_needs_the_cell():
    with pytest.raises(ch.CharError, match="0 cells named nokit_cell"):
        ch.specify("module m;\nendmodule\n", (CASES / "small.lib").read_text(), "nokit_cell", [0, 0])


# AGREEMENT WITH FRESH RUNS
@pytest.mark.parametrize("table_ps, sim_ps, ok", [
    (104.9, 100.0, True), (105.1, 100.0, False), (94.9, 100.0, False), (95.1, 100.0, True),
    (21.9, 20.0, True), (22.1, 20.0, False), (18.1, 20.0, True), (17.9, 20.0, False),
])
def test_within_five_percent_or_two_ps(table_ps, sim_ps, ok):
    assert ch.within(table_ps * 1e-12, sim_ps * 1e-12) is ok


def test_liberty_tables_read_both_edges():
    tables = ch.liberty_tables((CASES / "both_edges.lib").read_text(), "crdl_xor2_1")
    assert set(tables) == {("B", "X", True), ("B", "X", False)}
    assert tables[("B", "X", False)][0][1][0] == pytest.approx(0.31e-9)
    assert tables[("B", "X", True)][1][0][1] == pytest.approx(0.06e-9)


def test_delay_without_transition_fails():
    # small.lib gives cell_rise with no rise_transition
    with pytest.raises(ch.CharError, match="without its transition"):
        ch.liberty_tables((CASES / "small.lib").read_text(), "crdl_xor2_1")


# MISSES OF THE CHECK
TYP_LIB = REPO / "lib/yacrdl_typ_1p20V_25C.lib"
EARLY = "the output starts within 15 % of VDD of 0.96 V (1.08 V)"


# B to a rising X, which the committed typ Liberty holds, and B to a rising X_N, which a test takes out
# of the tables, as the characteriser leaves out an arc whose output starts early in every side state
# at some grid point (the thin-oxide restore lifted one output before the data arrived)
KEPT, LEFT = "X", "X_N"


def checked(left_out=False):
    """The committed typ tables and fresh values equal to them at both checked grid points; with
    left_out, the tables without B to a rising LEFT."""
    cell = ch.read_cell("crdl_xor2_1", root=REPO)
    tables = ch.liberty_tables(TYP_LIB.read_text(), cell.name)
    if left_out:
        del tables[("B", LEFT, True)]
    fresh = {(*arc, i, j): (delay[i][j], slew[i][j])
             for arc, (delay, slew) in tables.items() for i, j in ch.check_points(cell)}
    return cell, tables, fresh


def test_every_table_value_has_a_line():
    cell, tables, fresh = checked()
    lines, misses = ch.compare(cell, "typ_1p20V_25C", tables, fresh, {})
    assert misses == 0
    assert len(lines) == len(tables) * 2 * 2
    assert all(line.startswith("pass ") for line in lines)


def test_early_crossing_on_an_arc_of_the_liberty_is_a_miss():
    # B rising with the kept output starting at 90 % of VDD at 80 ps and 16 fF, the largest load
    cell, tables, fresh = checked()
    del fresh[("B", KEPT, True, 3, 4)]
    lines, misses = ch.compare(cell, "typ_1p20V_25C", tables, fresh, {("B", KEPT, True, 3, 4): EARLY})
    assert misses == 2
    assert len(lines) == len(tables) * 2 * 2
    missed = [line for line in lines if line.startswith("miss ")]
    assert len(missed) == 2
    assert all(f"B->{KEPT} rise" in line and "0.08 ns, 16 fF" in line and EARLY in line for line in missed)
    assert {"delay", "slew"} == {line.split()[4] for line in missed}


def test_early_crossing_beside_a_fresh_value_passes():
    # another side state of the same arc and point gave a value
    cell, tables, fresh = checked()
    assert ("B", KEPT, True) in tables
    lines, misses = ch.compare(cell, "typ_1p20V_25C", tables, fresh, {("B", KEPT, True, 3, 4): EARLY})
    assert misses == 0
    assert all(line.startswith("pass ") for line in lines)


def test_early_crossing_on_an_arc_left_out_is_no_miss():
    cell, tables, fresh = checked(left_out=True)
    assert ("B", LEFT, True) not in tables
    lines, misses = ch.compare(cell, "typ_1p20V_25C", tables, fresh, {("B", LEFT, True, 3, 4): EARLY})
    assert misses == 0
    assert len(lines) == len(tables) * 2 * 2


def test_arc_of_the_liberty_without_a_run_is_a_miss_at_both_points():
    cell, tables, fresh = checked()
    for i, j in ch.check_points(cell):
        del fresh[("CK", "EO", False, i, j)]
    lines, misses = ch.compare(cell, "typ_1p20V_25C", tables, fresh, {})
    assert misses == 4
    assert all("no vector step shows this arc" in line for line in lines if line.startswith("miss "))


def test_fresh_arc_without_a_table_is_a_miss():
    cell, tables, fresh = checked(left_out=True)
    fresh[("B", LEFT, True, 1, 1)] = (100e-12, 20e-12)
    lines, misses = ch.compare(cell, "typ_1p20V_25C", tables, fresh, {})
    assert misses == 1
    assert any(line.startswith("miss ") and f"B->{LEFT} rise: no table" in line for line in lines)


def test_fresh_arc_left_out_for_a_point_with_no_delay_passes():
    # the characteriser leaves an arc out where a grid point gives no delay in any side state
    cell, tables, fresh = checked(left_out=True)
    (i1, j1), (i2, j2) = ch.check_points(cell)
    fresh[("B", LEFT, True, i1, j1)] = (100e-12, 20e-12)
    lines, misses = ch.compare(cell, "typ_1p20V_25C", tables, fresh, {("B", LEFT, True, i2, j2): EARLY})
    assert misses == 0
    assert any(line.startswith("pass ") and f"B->{LEFT} rise: no table, and no delay at" in line for line in lines)


# VECTOR HISTORY
def test_every_replay_starts_before_a_ck_rise():
    # the steps ahead of the first CK rise replay the last evaluation, so no run starts precharged
    cell = ch.read_cell("crdl_xor2_1", root=REPO)
    seq = ch.states(cell)
    for e in ch.events(cell):
        steps = e.lead + list(range(e.start, e.index))
        assert seq[steps[0]]["CK"] == 0 and seq[steps[1]]["CK"] == 1, e.index
    first = next(e for e in ch.events(cell) if e.pin == "CK" and not e.rising)
    assert first.index == 1 and first.lead == [45, 46, 47]
    _, t_edge, _ = ch.deck(cell, first, VDD, 0.03, 0.002, 10)
    assert t_edge == 4 * cell.step_ns


def test_vectors_that_end_elsewhere_fail():
    cell = ch.read_cell("crdl_xor2_1", root=REPO)
    cell.vectors = cell.vectors[:-1]
    with pytest.raises(ch.CharError, match="end in the state they start in"):
        ch.events(cell)


# SOURCE PIN CAPACITANCE
def linear_delay(calls):
    """40 ps plus 5 ps a fF, counting its calls."""
    def delay_of(cap_pf):
        calls.append(cap_pf)
        return 40e-12 + 5e-12 * cap_pf * 1e3
    return delay_of


def test_bisection_finds_the_capacitor_in_a_fixed_count():
    calls = []
    cap = ch.bisect_capacitance(64e-12, linear_delay(calls), 0.0005, 0.032, 12)
    assert cap == pytest.approx(0.0048, abs=(0.032 - 0.0005) / 2 ** 12)
    assert len(calls) == 12 + 2


@pytest.mark.parametrize("cap_pf, match", [
    (0.0005 * 0.99, "lies below"), (0.0005 * 1.01, None), (0.032 * 0.99, None), (0.032 * 1.01, "lies above"),
])
def test_bisection_bounds(cap_pf, match):
    target = 40e-12 + 5e-12 * cap_pf * 1e3
    if match:
        with pytest.raises(ch.CharError, match=match):
            ch.bisect_capacitance(target, linear_delay([]), 0.0005, 0.032, 12)
    else:
        cap = ch.bisect_capacitance(target, linear_delay([]), 0.0005, 0.032, 12)
        assert cap == pytest.approx(cap_pf, abs=(0.032 - 0.0005) / 2 ** 12)


def test_driver_delay_that_never_crosses_fails():
    t, drive = ramp(0.1e-9, 0.15e-9, 0, VDD)
    _, pin = ramp(0.12e-9, 0.6e-9, 0, 0.8 * VDD - 0.01)
    with pytest.raises(ch.CharError, match="never crosses 0.96 V"):
        ch.driver_delay(t, drive, pin, VDD, 0.1e-9)


def test_driver_delay_from_eighty_to_eighty_percent():
    t, drive = ramp(0.1e-9, 0.15e-9, 0, VDD)
    _, pin = ramp(0.12e-9, 0.32e-9, 0, VDD)
    # the input passes 80 % at 0.14 ns, the pin at 0.28 ns
    assert ch.driver_delay(t, drive, pin, VDD, 0.1e-9) == pytest.approx(0.14e-9, abs=1e-12)


@pytest.mark.parametrize("order", [(63.7e-12, 64.0e-12), (64.0e-12, 63.7e-12)])
def test_worst_state_is_the_largest_delay(order):
    events = [ch.Event(index=n, start=0, pin="A", rising=True, before={}, after={}) for n in (27, 39)]
    pairs = list(zip(events, order))
    event, d = ch.worst_state(pairs)
    assert d == 64.0e-12 and event is pairs[order.index(64.0e-12)][0]


def test_worst_state_needs_a_state():
    with pytest.raises(ch.CharError, match="no vector step"):
        ch.worst_state([])


SOURCES = {"pins": ["A", "A_N"], "gates": ["B", "B_N"], "driver": "sg13g2_buf_1", "low_pf": 0.0005,
           "high_pf": 0.032, "steps": 12, "level_pct": 50}
INPUTS = ["A", "A_N", "B", "B_N", "CK", "EI"]


def test_sources_read():
    found = ch.read_sources({"sources": SOURCES}, "liberty.toml", INPUTS)
    assert found.pins == ["A", "A_N"] and found.steps == 12 and found.high_pf == 0.032


@pytest.mark.parametrize("key", sorted(SOURCES))
def test_sources_missing_key_fails(key):
    table = {k: v for k, v in SOURCES.items() if k != key}
    with pytest.raises(ch.CharError, match=f"sources has no {key}"):
        ch.read_sources({"sources": table}, "liberty.toml", INPUTS)


@pytest.mark.parametrize("change, match", [
    ({"steps": "12"}, "wrong kind"),
    ({"steps": 12.0}, "wrong kind"),
    ({"steps": True}, "wrong kind"),
    ({"steps": 0}, "count of at least 1"),
    ({"low_pf": "0.5f"}, "wrong kind"),
    ({"low_pf": 0.032}, "low_pf < high_pf"),
    ({"low_pf": 0}, "low_pf < high_pf"),
    ({"pins": "A"}, "wrong kind"),
    ({"pins": ["A", "Q"]}, "must name input pins"),
    ({"gates": []}, "must name input pins"),
    ({"gates": ["B", "A"]}, "both a source and a gate"),
    ({"step": 12}, "unknown keys step"),
    ({"level_pct": 0}, "level_pct must lie between 0 and 100"),
    ({"level_pct": 100}, "level_pct must lie between 0 and 100"),
    ({"level_pct": "50"}, "wrong kind"),
    ({"pins": ["A"]}, "sources.pins must name one dual-rail pair"),
    ({"gates": ["B", "B_N", "CK"]}, "sources.gates must name one dual-rail pair"),
])
def test_garbled_sources_fail(change, match):
    with pytest.raises(ch.CharError, match=match):
        ch.read_sources({"sources": dict(SOURCES, **change)}, "liberty.toml", INPUTS)


@pytest.mark.parametrize("level", [0.1, 99.9])
def test_a_level_just_inside_its_limits_reads(level):
    assert ch.read_sources({"sources": dict(SOURCES, level_pct=level)}, "liberty.toml", INPUTS).level_pct == level


# FALLING SOURCES: each source pin falls from the precharge level with each gate rail high
def test_each_falling_source_moves_the_output_it_passes():
    cell = ch.read_cell("crdl_xor2_1", root=REPO)
    found = {(e.pin, next(g for g in ("B", "B_N") if e.after[g])): e for e in ch.source_falls(cell)}
    assert {k: list(e.edges.items()) for k, e in found.items()} == {
        ("A", "B"): [("X_N", (False, True))], ("A", "B_N"): [("X", (False, True))],
        ("A_N", "B"): [("X", (False, True))], ("A_N", "B_N"): [("X_N", (False, True))]}
    for (pin, gate), e in found.items():
        assert not e.rising and e.index == 0 and e.before[pin] == 1 and e.after[pin] == 0


def pwl_of(text, source):
    line = next(l for l in text.splitlines() if l.startswith(f"v{source} "))
    words = line[line.index("pwl(") + 4:-1].split()
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(words[::2], words[1::2])]


def test_falling_source_stimulus():
    # at 1.2 V and the 0.03 ns slew: the rails sit at 0.6 V while CK is high, an evaluation at the rails
    # in the first CK low, the gate B up a step after the second CK fall, then A from 0.6 V to 0 V in
    # 25 ps (the slope of a 50 ns full swing whose 20 % to 80 % time is 30 ps) and A_N to 1.2 V in 25 ps
    cell = ch.read_cell("crdl_xor2_1", root=REPO)
    event = next(e for e in ch.source_falls(cell) if e.pin == "A" and e.after["B"])
    text, t_edge, ramp = ch.fall_deck(cell, event, 1.2, 0.03, 0.004, 10)
    step = cell.step_ns
    assert t_edge == 6 * step and ramp == pytest.approx(0.025)
    a, a_n, b, ck = (pwl_of(text, n) for n in ("a", "a_n", "b", "ck"))
    assert a[0] == (0, 0.6) and a[-2:] == [(6 * step, 0.6), (pytest.approx(6 * step + 0.025), 0.0)]
    assert a_n[-2:] == [(6 * step, 0.6), (pytest.approx(6 * step + 0.025), 1.2)]
    assert [v for _, v in b] == [0.6, 0.6, 1.2, 1.2, 0.6, 0.6, 1.2]
    assert b[-1][0] == pytest.approx(5 * step + ch.STEP_EDGE_NS / 2)
    assert [v for _, v in ck] == [1.2, 1.2, 0, 0, 1.2, 1.2, 0]
    assert pwl_of(text, "ei") == [(0, 0)]
    assert f"tran 1p {7 * step:g}n" in text and "cload_x_n X_N 0 0.004p" in text


def test_cell_without_sources_fails(tmp_path):
    root = tmp_path
    (root / "signoff").mkdir()
    (root / "signoff/yacrdl.toml").write_text((REPO / "signoff/yacrdl.toml").read_text())
    (root / "cells/crdl_xor2").mkdir(parents=True)
    (root / "cells/crdl_xor2/ck_phases.toml").write_text((REPO / "cells/crdl_xor2/ck_phases.toml").read_text())
    (root / "cells/crdl_xor2/liberty.toml").write_text((CASES / "no_sources.toml").read_text())
    with pytest.raises(ch.CharError, match="no sources table"):
        ch.read_cell("crdl_xor2_1", root=root)


@pytest.mark.parametrize("name, match", [("odd_buf", "not those of a buffer"), ("no_buf", "no subcircuit")])
def test_driver_must_be_a_buffer(name, match):
    with pytest.raises(ch.CharError, match=match):
        ch._subckt_ports(CASES / "buffers.spice", name)
    assert ch._subckt_ports(CASES / "buffers.spice", "good_buf") == ["X", "A", "VDD", "VSS"]


# EARLY CROSSINGS IN SOME SIDE STATES
def early_tables(grid):
    tables = ch.Tables()
    tables.early[("B", "X_N", True)] = [(3, 0, 0, "the output starts within 15 % of VDD of 0.96 V")]
    if grid is not None:
        tables.delay[("B", "X_N", True)] = grid
        tables.slew[("B", "X_N", True)] = grid
    return tables


def test_an_arc_early_in_one_side_state_keeps_its_full_table():
    tables = early_tables([[1e-10, 2e-10], [3e-10, 4e-10]])
    ch.check_early(tables)
    assert ("B", "X_N", True) in tables.delay


def test_an_arc_with_a_grid_point_no_side_state_gave_is_left_out():
    tables = early_tables([[1e-10, None], [3e-10, 4e-10]])
    ch.check_early(tables)
    assert ("B", "X_N", True) not in tables.delay and ("B", "X_N", True) not in tables.slew
