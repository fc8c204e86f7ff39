import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from yacrdl import characterise as ch, sim

REPO = Path(__file__).resolve().parents[2]
DECK = REPO / "benches/hand/source_drive.sp"
LIBS = {"typ": REPO / "lib/yacrdl_typ_1p20V_25C.lib", "slow": REPO / "lib/yacrdl_slow_1p08V_125C.lib"}
# Near 10 fF half the capacitor takes 29 % off the buffer's 93 ps delay at typ and 28 % off its 143 ps
# at slow, and twice it adds 57 % and 54 % (the deck on the extraction of the 23-site layout with MP8).
# A 3 % band is a ninth of the smaller step; the deck checks that at each corner.
TOLERANCE = 0.03


def within(reference_s, value_s):
    return abs(value_s - reference_s) <= TOLERANCE * reference_s


@pytest.fixture(scope="module", params=["typ", "slow"])
def delays(request, extracted, tmp_path_factory):
    corner = request.param
    lib = parse_liberty(LIBS[corner].read_text())
    cap_pf = float(lib.get_group("cell", "crdl_xor2_1").get_group("pin", "A")["capacitance"])
    deck = DECK.read_text().replace(".param cpin=4.8f ", f".param cpin={cap_pf}p ")
    assert f"cpin={cap_pf}p" in deck
    log = sim.run(deck, extracted, tmp_path_factory.mktemp(corner), corner, [sim.stdcells()])
    found = {k: float(v) for k, v in re.findall(r"^(d_\w+)\s*=\s*(\S+)", log, re.M)}
    assert sorted(found) == ["d_cap", "d_double", "d_half", "d_pin"], log[-2000:]
    return corner, cap_pf, found


def test_worst_state_is_the_decks():
    cell = ch.read_cell("crdl_xor2_1", root=REPO)
    steps = {e.index: e for e in ch.source_events(cell, "A")}
    assert steps[39].before["B_N"] == 1 and steps[39].start == 33
    report = (REPO / "reports/liberty.md").read_text()
    for corner in LIBS:
        assert re.search(rf"\| {sim.CORNERS[corner]['name']} \| A \| [\d.]+ \| step 39 ", report)


def test_liberty_capacitance_gives_the_pins_delay(delays):
    corner, cap_pf, d = delays
    assert d["d_half"] < d["d_cap"] < d["d_double"]
    assert within(d["d_pin"], d["d_cap"]), (f"{corner}: {cap_pf * 1e3:.2f} fF gives {d['d_cap'] * 1e12:.1f} ps, "
                                             f"the pin {d['d_pin'] * 1e12:.1f} ps")
    assert not within(d["d_pin"], d["d_half"])
    assert not within(d["d_pin"], d["d_double"])


@pytest.mark.parametrize("value_ps, ok", [(102.9, True), (103.1, False), (97.1, True), (96.9, False)])
def test_three_percent_band(value_ps, ok):
    assert within(100e-12, value_ps * 1e-12) is ok
