"""The Liberty's arc from a falling source pin, against a deck written apart from the characteriser."""
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from yacrdl import characterise as ch, sim

REPO = Path(__file__).resolve().parents[2]
DECK = REPO / "benches/hand/source_fall.sp"
LIBS = {"typ": REPO / "lib/yacrdl_typ_1p20V_25C.lib", "slow": REPO / "lib/yacrdl_slow_1p08V_125C.lib"}


def table_value(corner, pin, out, word, i, j):
    cell = parse_liberty(LIBS[corner].read_text()).get_group("cell", "crdl_xor2_1")
    for timing in cell.get_group("pin", out).get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == pin:
            return timing.get_groups(f"cell_{word}")[0].get_array("values")[i][j] * 1e-9
    raise AssertionError(f"no arc from {pin} to {out}")


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_falling_source_against_the_hand_deck(corner, extracted, tmp_path):
    # The deck's A falls at 0.03 ns, index 1 of the slews, into 2 fF, index 1 of the loads; it starts
    # from no evaluation, so it agrees with the characteriser's run within lib-check's 5 % or 2 ps only
    # where the history does not matter, as for a source that X_N follows through one pass device
    cell = ch.read_cell("crdl_xor2_1", root=REPO)
    assert (cell.slews_ns[1], cell.loads_pf[1]) == (0.03, 0.002)
    log = sim.run(DECK.read_text(), extracted, tmp_path, corner)
    found = {k: float(v) for k, v in re.findall(r"^(d_fall|xn_start)\s*=\s*(\S+)", log, re.M)}
    assert sorted(found) == ["d_fall", "xn_start"], log[-2000:]
    vdd = sim.CORNERS[corner]["vdd"]
    assert abs(found["xn_start"] - vdd / 2) < 0.05 * vdd
    table = table_value(corner, "A", "X_N", "fall", 1, 1)
    assert ch.within(table, found["d_fall"]), f"{corner}: table {table * 1e12:.1f} ps, deck {found['d_fall'] * 1e12:.1f} ps"
    assert not ch.within(table, 2 * found["d_fall"]) and not ch.within(table, found["d_fall"] / 2)
