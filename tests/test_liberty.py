import re
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from test_hand import gate_farads
from yacrdl import characterise as ch, sim
from yacrdl.netlist import read

REPO = Path(__file__).resolve().parents[1]
LIBS = {"typ": REPO / "lib/yacrdl_typ_1p20V_25C.lib", "slow": REPO / "lib/yacrdl_slow_1p08V_125C.lib"}
SIZED = REPO / "cells/crdl_xor2/crdl_xor2_1.cdl"
CELL = "crdl_xor2_1"


def cell_group(corner):
    lib = parse_liberty(LIBS[corner].read_text())
    return lib, lib.get_group("cell", CELL)


def pin(group, name):
    return group.get_group("pin", name)


def arcs(group, out):
    found = {}
    for timing in pin(group, out).get_groups("timing"):
        related = str(timing["related_pin"]).strip('"')
        found[related] = {g.group_name for g in timing.groups}
    return found


# THRESHOLDS AND PINS
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_thresholds_are_twenty_and_eighty(corner):
    lib, _ = cell_group(corner)
    for kind in ("input", "output"):
        assert float(lib[f"{kind}_threshold_pct_fall"]) == 20
        assert float(lib[f"{kind}_threshold_pct_rise"]) == 80


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_edges_of_the_data_arcs(corner):
    # B rising falls each output where its source is low and raises it where its source is high; with
    # B high and A, A_N low both outputs fall, and A_N rising then raises X; a source falling from the
    # precharge level takes down the output it passes.
    _, cell = cell_group(corner)
    x = arcs(cell, "X")
    for out in ("X", "X_N"):
        assert arcs(cell, out)["B"] == {"cell_fall", "fall_transition", "cell_rise", "rise_transition"}
    both = {"cell_fall", "fall_transition", "cell_rise", "rise_transition"}
    assert x["A_N"] == both and x["A"] == both
    assert arcs(cell, "X_N")["A"] == both and arcs(cell, "X_N")["A_N"] == both
    assert arcs(cell, "EO")["CK"] == {"cell_fall", "fall_transition"}
    assert arcs(cell, "EO")["B"] == {"cell_rise", "rise_transition"}


# A source pair that comes from a CRDL stage leaves the precharge level one rail up and one down, after
# the stage it feeds has opened a gate rail (DR-20), so each source pin falls, as well as rises, to the
# output that it passes with each gate rail high.
def passed_output(cell, source, gate):
    """The output that a falling source pulls low with the gate rail high: the one the function gives
    0 with the source at 0, its complement at 1, the gate at 1 and the other gate at 0."""
    other = {source: 0, cell.sources.pins[1 - cell.sources.pins.index(source)]: 1,
             gate: 1, cell.sources.gates[1 - cell.sources.gates.index(gate)]: 0}
    state = {p: 0 for p in cell.inputs} | other
    low = [out for out in ("X", "X_N") if ch.output_value(cell, out, state) == 0]
    assert len(low) == 1
    return low[0]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_each_source_pin_falls_to_the_output_it_passes(corner):
    _, group = cell_group(corner)
    cell = ch.read_cell(CELL, root=REPO)
    passed = {(p, g): passed_output(cell, p, g) for p in cell.sources.pins for g in cell.sources.gates}
    assert passed == {("A", "B"): "X_N", ("A", "B_N"): "X", ("A_N", "B"): "X", ("A_N", "B_N"): "X_N"}
    missing = [f"{p} to {out}" for (p, g), out in passed.items()
               if not {"cell_fall", "fall_transition"} <= arcs(group, out).get(p, set())]
    assert not missing, f"{corner}: no falling arc from " + ", ".join(sorted(set(missing)))


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_ei_has_a_capacitance_and_no_arc(corner):
    _, cell = cell_group(corner)
    assert float(pin(cell, "EI")["capacitance"]) > 0
    for out in ("X", "X_N", "EO"):
        assert "EI" not in arcs(cell, out)


def test_ck_pulse_widths_are_the_claimed_phases():
    phases = tomllib.loads((REPO / "cells/crdl_xor2/ck_phases.toml").read_text())[CELL]
    for corner in LIBS:
        _, cell = cell_group(corner)
        ck = pin(cell, "CK")
        assert float(ck["min_pulse_width_high"]) == min(phases["high_ns"])
        assert float(ck["min_pulse_width_low"]) == min(phases["low_ns"])


# CK CAPACITANCE AGAINST GATE AREA
def test_ck_capacitance_against_gate_area():
    gates = [d for d in read(SIZED).devices if d.g == "CK"]
    assert sorted(d.name for d in gates) == ["XMN1", "XMN5", "XMN9", "XMP9"]
    hand_ff = gate_farads(gates) * 1e15
    _, cell = cell_group("typ")
    lib_ff = float(pin(cell, "CK")["capacitance"]) * 1e3
    # About 1.16: the gates take some 0.64 of Cox W L (tests/test_hand.py), the extraction adds about
    # 2.9 fF of wiring on CK and Liberty counts the ramp's charge alone (tests/extracted/test_ck_capacitance.py)
    assert 0.6 <= lib_ff / hand_ff <= 1.3


# DELAY AGAINST A FINER STEP
def test_delay_against_finer_step(tmp_path):
    cell = ch.read_cell(CELL, root=REPO)
    event = next(e for e in ch.events(cell) if e.pin == "B" and e.edges)
    assert event.edges["X"] == (False, True)
    i, j = cell.specify_point
    delays = []
    for step_ps in (cell.max_step_ps, cell.max_step_ps / 4):
        text, t_edge, _ = ch.deck(cell, event, sim.CORNERS["typ"]["vdd"], cell.slews_ns[i],
                                  cell.loads_pf[j], step_ps)
        data = ch._run((text, SIZED, tmp_path / f"step{step_ps}", "typ"))
        d, _ = ch.delay(data["time"], data["v(b)"], data["v(x)"], sim.CORNERS["typ"]["vdd"], True, False,
                        t_edge * 1e-9)
        delays.append(d)
    coarse, fine = delays
    assert abs(coarse - fine) <= max(0.02 * fine, 0.5e-12)


# EDGE ENERGY AGAINST A SECOND DECK
def test_edge_energy_against_a_second_deck(tmp_path):
    deck = (REPO / "benches/hand/event_energy.sp").read_text()
    log = sim.run(deck, SIZED, tmp_path / "hand", "typ")
    meas = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    vdd = sim.CORNERS["typ"]["vdd"]
    loads = sum(2e-15 * vdd * (meas[f"{n}1"] - meas[f"{n}0"]) for n in ("x", "xn", "eo")
                if meas[f"{n}1"] > meas[f"{n}0"])
    hand = -vdd * meas["q_vdd"] + vdd * meas["i_tail"] * 10e-9 - loads

    cell = ch.read_cell(CELL, root=REPO)
    event = next(e for e in ch.events(cell) if e.pin == "B" and e.edges)
    assert event.before["A"] == 1 and event.rising
    i = cell.specify_point[0]
    text, t_edge, _ = ch.deck(cell, event, vdd, cell.slews_ns[i], cell.energy_load_pf, cell.max_step_ps)
    data = ch._run((text, SIZED, tmp_path / "own", "typ"))
    own = ch.event_energy(cell, data, t_edge * 1e-9, vdd)
    assert hand > 1e-15
    assert own == pytest.approx(hand, rel=0.03)
    # approx alone also allows 1e-12, a thousand times the figure
    assert own == pytest.approx(hand, rel=0.03, abs=0)


# LEAKAGE AGAINST AN OPERATING POINT
def test_precharge_leakage_against_operating_point(tmp_path):
    # With CK high the cell has a single operating point, whatever its sizes' parasitics, so the
    # sized CDL's DC supply current stands for the extraction's
    deck = "\n".join([
        "VDD vdd 0 {vdd}", "VCK ck 0 {vdd}",
        "Xdut 0 0 0 0 ck 0 eo x xn vdd 0 crdl_xor2_1",
        ".control", "op", "print i(VDD)", ".endc", ".end"])
    log = sim.run(deck, SIZED, tmp_path / "op", "typ")
    amps = -float(re.search(r"^i\(vdd\)\s*=\s*(\S+)", log, re.I | re.M).group(1))
    _, cell = cell_group("typ")
    states = {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}
    lib_w = states["!A&!A_N&!B&!B_N&CK&!EI"] * 1e-12
    assert lib_w == pytest.approx(amps * sim.CORNERS["typ"]["vdd"], rel=0.10)
