from pathlib import Path

import pytest

from yacrdl import bench, chain, loop

REPO = Path(__file__).resolve().parents[1]
CELL = "crdl_xor2_1"
LISTING = (Path(__file__).parent / "cases" / "loop" / "hand_typ_2p5_50.txt").read_text()
CONF = bench.settings(REPO / bench.SETTINGS)


@pytest.fixture
def space(monkeypatch):
    monkeypatch.chdir(REPO)
    return loop.read_space(CELL)


def point(id_, draw, status, stage, energy, reasons=(), pair="hv", eo_p="hv"):
    return {"id": id_, "draw": draw, "options": {"pair": pair, "eo_p": eo_p}, "status": status,
            "reasons": list(reasons), "area_um2": 40.0,
            "post": {"typ": {"figures": {"stage_ps": stage, "energy_fj": energy}}}}


def best(cands, space, group, option):
    return {(g, name): c for g, name, c in loop.best_by_option(cands, space)}[(group, option)]


def ordered(cands, flip):
    return list(reversed(cands)) if flip else cands


# BEST POINT OF AN OPTION

@pytest.mark.parametrize("flip", [False, True])
def test_kept_point_of_least_energy_times_delay_is_best(space, flip):
    # 800 ps x 30 fJ beats 700 ps x 40 fJ, drawn earlier
    cands = [point("d001", 1, "kept", 700, 40), point("d002", 2, "kept", 800, 30)]
    assert best(ordered(cands, flip), space, "eo_p", "hv")["id"] == "d002"


@pytest.mark.parametrize("flip", [False, True])
def test_kept_point_beats_a_dropped_one_of_better_score(space, flip):
    cands = [point("d001", 1, "dropped", 500, 10, ["typ: split 90 over 50"]), point("d002", 2, "front", 900, 30)]
    assert best(ordered(cands, flip), space, "pair", "hv")["id"] == "d002"


@pytest.mark.parametrize("flip", [False, True])
def test_dropped_point_with_fewer_reasons_is_best(space, flip):
    cands = [point("d001", 1, "dropped", 500, 10, ["typ: split 90 over 50", "typ: void run"]),
             point("d002", 2, "dropped", 900, 30, ["typ: split 60 over 50"])]
    assert best(ordered(cands, flip), space, "pair", "hv")["id"] == "d002"


def test_option_without_a_post_layout_point_has_none(space):
    not_taken = {"id": "d003", "draw": 3, "options": {"pair": "lv_long", "eo_p": "lv"}, "status": "not_taken",
                 "reasons": [], "area_um2": 40.0}
    cands = [point("d001", 1, "kept", 700, 40), not_taken]
    assert best(cands, space, "pair", "lv_long") is None
    assert best(cands, space, "eo_p", "lv") is None
    assert best(cands, space, "eo_p", "lv_long") is None
    assert best(cands, space, "pair", "hv")["id"] == "d001"


# SUMMARY OF A CORNER

@pytest.mark.parametrize("second, fourth", [(5.0, 7.0), (7.0, 5.0)])
def test_precharge_current_is_the_greatest_over_vectors(second, fourth):
    found = chain.figures(LISTING, CONF, {"c1": CELL})["c1"]
    vecs = found["ends"][1]["vectors"]
    vecs[1]["i_pre"], vecs[3]["i_pre"] = second, fourth
    s = loop.summarise(found, loop.phase_energy(LISTING, CONF))
    assert s["ends"][1]["i_pre_ua"] == 7.0
