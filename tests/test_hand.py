import re
from pathlib import Path

import pytest

from yacrdl import bench, chain, sim
from yacrdl.netlist import read, sized_text

REPO = Path(__file__).resolve().parents[1]
HAND = REPO / "cells/crdl_xor2/crdl_xor2.cdl"
CAP_CELL = REPO / "tests/cases/bench/cap_cell.sp"
DIODE_DECK = REPO / "benches/hand/diode_precharge.sp"
DRIVER_DECK = REPO / "benches/hand/driver_crossing.sp"
CELL = "crdl_xor2_1"
END = ((10, 10),)

# SG13G2 LV NMOS GATE
# From model sg13g2_lv_nmos_psp in libs.tech/ngspice/models/sg13g2_moslv_parm.lib: toxo and toxovo are
# 2.2404e-09 m times sg13g2_lv_nmos_toxo and sg13g2_lv_nmos_toxovo (both 1.0 in mos_tt of
# cornerMOSlv.lib), epsroxo is 3.9, and lov is 2.9423e-08 m while pre_layout is 1.
EPS0 = 8.854e-12   # F/m
EPS_OX = 3.9
TOX = 2.2404e-9    # m
LOV = 2.9423e-8    # m, each side


def gate_farads(devices):
    """Cox over W L plus the overlap at both ends of each gate."""
    cox = EPS_OX * EPS0 / TOX
    return sum(cox * d.w * d.l * 1e-12 + 2 * cox * d.w * 1e-6 * LOV for d in devices)


def settings(**over):
    return dict(bench.settings(REPO / bench.SETTINGS), **over)


def chain_run(folder, netlist, subckt, conf):
    deck = bench.chain_deck(CELL, END, conf, subckt=subckt)
    log = sim.run(deck, netlist, folder, "typ")
    return chain.figures(log, conf, {"c1": CELL})["c1"]["ends"][1], log


def chain_end(folder, netlist, subckt, conf):
    return chain_run(folder, netlist, subckt, conf)[0]


def capacitors(path):
    """The capacitance in fF from each pin of the capacitor cell to VSS."""
    caps = {}
    for line in path.read_text().splitlines():
        m = re.match(r"C\w+\s+(\w+)\s+VSS\s+([\d.]+)f\s*$", line)
        if m:
            caps[m.group(1)] = float(m.group(2))
    return caps


@pytest.fixture(scope="module")
def hand_netlist(tmp_path_factory):
    # The hand sizes with the restore none: CK drives MN1 and MN5 only, and the pair alone sets the level
    folder = tmp_path_factory.mktemp("hand")
    left_out = {d.name: None for d in read(HAND).devices if d.group in ("restore", "header", "s_clear")}
    netlist = folder / "crdl_xor2_1.cdl"
    netlist.write_text(sized_text(HAND, CELL, left_out, source="hand sizes, restore none"))
    return netlist


@pytest.fixture(scope="module")
def hand_run(hand_netlist):
    return chain_run(hand_netlist.parent / "bench", hand_netlist, CELL, settings())


@pytest.fixture(scope="module")
def hand_bench(hand_run):
    return hand_run[0]


@pytest.fixture(scope="module")
def cap_bench(tmp_path_factory):
    # The capacitor cell's outputs are at 0 V on every CK edge whatever its drivers are given, so the
    # drivers' level can never meet the cell's. One pass is run and the settling limit is lifted.
    conf = settings(passes=1, settle_mv=2000)
    return conf, chain_end(tmp_path_factory.mktemp("cap") / "bench", CAP_CELL, "cap_cell", conf)


# ENERGY OF A CAPACITOR CELL
@pytest.mark.parametrize("term", [
    "e_vdd",
    "e_ei",
    "e_ck",
    "e_data",
])
def test_energy_of_capacitor_cell(cap_bench, term):
    conf, end = cap_bench
    caps = capacitors(CAP_CELL)
    vdd = end["precharge"]["vdd"]
    vector = end["vectors"][0]
    assert vector["void"]

    switched = caps["X"] + caps["X_N"] + caps["EO"] + 2 * conf["out_ff"] + conf["eo_ff"]
    data = caps["A"] + caps["A_N"] + caps["B"] + caps["B_N"]
    farads = {"e_vdd": switched, "e_ck": caps["CK"], "e_ei": caps["EI"], "e_data": 0.0}[term]
    scale = (farads or data) * vdd ** 2
    assert abs(vector[term] - farads * vdd ** 2) <= 0.02 * scale


# CK ENERGY AGAINST GATE CHARGE
def test_ck_energy_against_gate_charge(hand_bench):
    gates = [d for d in read(HAND).devices if d.g == "CK" and d.group not in ("header", "s_clear")]
    assert sorted(d.name for d in gates) == ["XMN1", "XMN5", "XMN9", "XMP9"]
    farads = gate_farads(gates)
    vdd = hand_bench["precharge"]["vdd"]
    hand = farads * vdd ** 2 * 1e15

    # The bench reads about 0.64 of the hand value, because no channel takes Cox W L VDD. MN5 and the
    # CK inverter's MN9 and MP9 invert with their sources at a rail, but only by VDD less their
    # threshold. MN1 has source and drain at the precharge level, so CK at VDD leaves it near threshold
    # and its gate takes little beyond overlap and depletion charge.
    ratio = hand_bench["vectors"][0]["e_ck"] / hand
    assert 0.45 <= ratio <= 0.85
    # The CK pin capacitance of the record is the same charge over the swing
    assert hand_bench["vectors"][0]["ck_ff"] * vdd ** 2 == pytest.approx(hand_bench["vectors"][0]["e_ck"])


# PRECHARGE LEVEL AGAINST A DIODE
def test_precharge_level_against_diode(hand_bench, tmp_path):
    log = sim.run(DIODE_DECK.read_text(), HAND, tmp_path / "diode", "typ")
    own = float(re.search(r"^hand: .*cown (\S+)", log, re.M).group(1))
    level = float(re.search(r"^level\s*=\s*(\S+)", log, re.M).group(1)) * 1e3
    assert own > 0
    assert abs(level - hand_bench["precharge"]["level_mv"]) <= 20


# STAGE DELAY AGAINST A FINER STEP
def test_stage_delay_against_finer_step(tmp_path):
    # One pass leaves the drivers at 0.5 VDD, some 36 mV from the cell's own level, which the settling
    # limit refuses. A second pass would set each run's drivers from its own level, and the two runs
    # would no longer share a stimulus, so the limit is lifted instead.
    stages = []
    for step in (settings()["step_ps"], 2):
        conf = settings(passes=1, step_ps=step, settle_mv=100)
        end = chain_end(tmp_path / f"step{step}", HAND, "crdl_xor2", conf)
        stages.append(end["vectors"][0]["stage"])
    coarse, fine = stages
    assert fine is not None and coarse is not None
    assert abs(coarse - fine) <= 0.02 * fine


# THE DRIVERS' CROSSING AGAINST A SECOND DECK
def test_driver_crossing_against_a_second_deck(hand_run, hand_netlist, tmp_path):
    # The bench's A driver in vector A B = 1 0 computes 1: A rises through 80 % and A_N falls through
    # 20 %. benches/hand/driver_crossing.sp builds the same driver and load by hand, at the bench's level.
    end, log = hand_run
    _, passes = chain.parse(log)
    meas = passes[-1].meas
    deck = DRIVER_DECK.read_text().replace(".param lvl=0.6 ", f".param lvl={end['precharge']['level_mv'] / 1e3:.6f} ")
    own = sim.run(deck, hand_netlist, tmp_path / "driver", "typ")
    rise = float(re.search(r"^rise\s*=\s*(\S+)", own, re.M).group(1))
    fall = float(re.search(r"^fall\s*=\s*(\S+)", own, re.M).group(1))
    assert meas["c1_drise0_3"] == pytest.approx(rise, rel=0.05)
    # The falling output takes about 150 ps and leans on the load cell's B pair: the deck drives it from
    # sources that leave the precharge level 50 ps after CK falls, the bench from the B driver, which
    # leaves it later. 142 ps against 152 ps on commit cd5e15d; a swapped edge would be 5 times off.
    assert meas["c1_dfall0_3"] == pytest.approx(fall, rel=0.10)
    # and the figure of the record is the later crossing of both drivers
    assert end["vectors"][2]["driver"] == pytest.approx(max(meas[f"c1_d{e}{j}_3"] for e in ("rise", "fall")
                                                            for j in (0, 1)) * 1e12)
