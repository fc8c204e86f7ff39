import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from yacrdl import sim

REPO = Path(__file__).resolve().parents[2]
DECK = REPO / "benches/hand/vector_energy.sp"
LIBS = {"typ": REPO / "lib/yacrdl_typ_1p20V_25C.lib", "slow": REPO / "lib/yacrdl_slow_1p08V_125C.lib"}
SLEW_NS = 0.03   # the deck's 50 ps ramps
TOLERANCE = 0.10


def entries(corner):
    """(pin, rising) -> energy in fJ at SLEW_NS, from the committed Liberty."""
    lib = parse_liberty(LIBS[corner].read_text())
    template = lib.get_group("power_lut_template", "energy_template")
    slews = [float(v) for v in str(template["index_1"][0]).strip('"').split(",")]
    i = slews.index(SLEW_NS)
    cell = lib.get_group("cell", "crdl_xor2_1")
    found = {}
    for pin in cell.get_groups("pin"):
        for power in pin.get_groups("internal_power"):
            for word, rising in (("rise_power", True), ("fall_power", False)):
                for table in power.get_groups(word):
                    found[(str(pin.args[0]), rising)] = table.get_array("values")[0][i] * 1e3
    return found


def agrees(hand_fj, lib_fj):
    return abs(lib_fj - hand_fj) <= TOLERANCE * abs(hand_fj)


@pytest.fixture(scope="module", params=["typ", "slow"])
def run(request, extracted, tmp_path_factory):
    log = sim.run(DECK.read_text(), extracted, tmp_path_factory.mktemp(request.param), request.param)
    assert not re.search(r"fail|error", log, re.I), "a measure of the hand deck failed"
    figures = dict(re.findall(r"^entry: (\w+) (\S+)$", log, re.M))
    assert float(figures["events"]) == 12
    return request.param, {k: float(v) for k, v in figures.items()}


@pytest.mark.parametrize("pin, rising, name", [("CK", False, "ck_fall_fj"), ("B", True, "b_rise_fj")])
def test_energy_entry_against_the_hand_deck(run, pin, rising, name):
    corner, figures = run
    lib = entries(corner)
    hand = figures[name]
    assert hand > 1
    assert agrees(hand, lib[(pin, rising)]), f"{corner} {pin}: hand {hand:.3f} fJ, Liberty {lib[(pin, rising)]:.3f} fJ"
    # The other edge's entry and twice or half the hand figure must lie outside the band
    assert not agrees(hand, lib[(pin, not rising)])
    assert not agrees(hand, 2 * lib[(pin, rising)])
    assert not agrees(hand, lib[(pin, rising)] / 2)


@pytest.mark.parametrize("hand_fj, lib_fj, ok", [(10.0, 10.99, True), (10.0, 11.01, False),
                                                 (10.0, 9.01, True), (10.0, 8.99, False)])
def test_ten_percent_band(hand_fj, lib_fj, ok):
    assert agrees(hand_fj, lib_fj) is ok
