import math
import shutil
from pathlib import Path

import pytest

from yacrdl import bench, loop

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "loop"
CELL = "crdl_xor2_1"
ROWS = None


@pytest.fixture(autouse=True)
def at_repo(monkeypatch):
    monkeypatch.chdir(REPO)


def root_with(tmp_path, space_file):
    """A project root holding the hand CDL, the bench settings and one space file."""
    (tmp_path / "cells/crdl_xor2").mkdir(parents=True)
    (tmp_path / "benches").mkdir()
    shutil.copy(REPO / "cells/crdl_xor2/crdl_xor2.cdl", tmp_path / "cells/crdl_xor2")
    shutil.copy(REPO / bench.SETTINGS, tmp_path / "benches")
    shutil.copy(CASES / space_file, tmp_path / "cells/crdl_xor2/space.toml")
    return tmp_path


# SPACE
def test_valid_space_reads_at_every_row_limit(tmp_path):
    space = loop.read_space(CELL, root_with(tmp_path, "valid_space.toml"))
    assert space.groups["pair"]["hv"].w == (0.3, 0.535)
    assert space.groups["header"][""].w == (0.3, 0.535)
    assert space.groups["pass"][""].w == (0.3, 0.96)
    assert space.ends == ((2.5, 2.5), (50, 50))
    # s_clear is drawn with the restore, so where the restore is none it is none too, and such a
    # combination is listed once
    restore = [("none", "none"), ("gated", "none"), ("gated", "nmos")]
    assert [tuple(c.values()) for c in space.combos()] == [
        (pair, eo_p) + r + (eq_p,) for pair, eo_p in [("lv_long", "lv"), ("lv_long", "lv_long"), ("lv_long", "hv"),
                                                     ("hv", "lv"), ("hv", "lv_long"), ("hv", "hv")]
        for r in restore for eq_p in ("none", "lv")]


def test_a_space_without_thick_oxide_takes_the_thin_rows_pmos_window(tmp_path):
    space = loop.read_space(CELL, root_with(tmp_path, "thin_row_space.toml"))
    assert space.groups["pair"]["lv_long"].w == (0.3, 0.845)
    assert all(c["sizes"]["pair"][0] == "sg13_lv_pmos" for c in loop.draw(space))


def test_committed_space_is_valid():
    loop.read_space(CELL)


@pytest.mark.parametrize("case, words", [
    ("nmos_past_row", "0.3 to 0.96 um"),
    ("hv_pmos_past_row", "0.3 to 0.535 um"),
    ("lv_pmos_past_row", "group.pair.lv_long.w [0.3, 0.54] lies outside the row's 0.3 to 0.535 um beside a thick-oxide"),
    ("header_past_row", "group.header.w [0.3, 0.54] lies outside the row's 0.3 to 0.535 um beside a thick-oxide"),
    ("thin_row_pmos_past_row", "group.pair.lv_long.w [0.3, 0.85] lies outside the row's 0.3 to 0.845 um"),
    ("none_with_size", "group.restore.none: an option none leaves the devices out; it has no W or L"),
    ("with_unknown_group", "group.header is drawn with 'restor', which is not another group"),
    ("with_group_without_none", "group.header is drawn with restore, which has no option none"),
    ("dependent_without_none", "group.s_clear is drawn with restore and has options, but no option none"),
    ("no_contact_room", "outside the row"),
    ("hv_pmos_short_l", "starts below 0.4 um"),
    ("loads_differ", "must load the cell alike"),
    ("unknown_rule", "least_delay"),
    ("no_reason", "needs its reason"),
    ("missing_group", "missing ['eo_n']"),
    ("extra_group", "extra ['bias']"),
    ("k_over_n", "is more than n"),
    ("reversed_range", "least <= most"),
    ("pmos_model_in_nmos_group", "not of the group's kind"),
    ("unknown_model", "unknown model"),
    ("seed_not_integer", "seed must be an integer"),
    ("zero_draws", "n must be a count"),
    ("garbled", "space.toml"),
])
def test_bad_space_fails(tmp_path, case, words):
    with pytest.raises(loop.LoopError, match=words.replace("[", r"\[").replace("]", r"\]").replace(".", r"\.")):
        loop.read_space(CELL, root_with(tmp_path, f"{case}.space.toml"))


def test_missing_space_fails(tmp_path):
    root = root_with(tmp_path, "valid_space.toml")
    (root / "cells/crdl_xor2/space.toml").unlink()
    with pytest.raises(loop.LoopError, match="space.toml"):
        loop.read_space(CELL, root)


# DRAW
def test_draw_repeats_with_the_seed_and_takes_combinations_in_turn():
    space = loop.read_space(CELL)
    space.n = 13
    first, second = loop.draw(space), loop.draw(space)
    assert first == second
    combos = space.combos()
    assert [c["options"] for c in first] == [combos[i % 18] for i in range(13)]
    space.seed += 1
    assert loop.draw(space) != first


def test_a_group_left_out_has_no_size_and_does_not_shift_the_others_draws(monkeypatch):
    space = loop.read_space(CELL)
    space.n = 36
    cands = loop.draw(space)
    for c in cands:
        gated = c["options"]["restore"] == "gated"
        assert (c["sizes"]["restore"] is None) == (c["sizes"]["header"] is None) == (not gated)
        assert (c["sizes"]["s_clear"] is None) == (c["options"]["s_clear"] == "none")
    # every draw in one combination, then in the same with the restore none: the other groups' sizes agree
    gated = {"pair": "hv", "eo_p": "hv", "restore": "gated", "s_clear": "nmos"}
    none = {"pair": "hv", "eo_p": "hv", "restore": "none", "s_clear": "none"}
    monkeypatch.setattr(space, "combos", lambda: [gated])
    with_restore = loop.draw(space)
    monkeypatch.setattr(space, "combos", lambda: [none])
    without = loop.draw(space)
    others = [g for g in space.groups if g not in ("restore", "header", "s_clear")]
    for a, b in zip(with_restore, without):
        assert [a["sizes"][g] for g in others] == [b["sizes"][g] for g in others]
        assert a["sizes"]["header"] is not None and b["sizes"]["header"] is None


def test_draws_lie_inside_their_ranges_on_the_grid_and_fit_a_thick_oxide_row():
    space = loop.read_space(CELL)
    space.n = 60
    for cand in loop.draw(space):
        hv_row = any(v and v[0] == "sg13_hv_pmos" for v in cand["sizes"].values())
        for g, size in cand["sizes"].items():
            if size is None:
                continue
            model, w, l = size
            opt = space.option(cand["options"], g)
            assert model == opt.model
            assert opt.w[0] <= w <= opt.w[1] and opt.l[0] <= l <= opt.l[1]
            assert abs(w * 100 - round(w * 100)) < 1e-6 and abs(l * 100 - round(l * 100)) < 1e-6
            if hv_row and model.startswith("sg13_") and "pmos" in model:
                assert w <= 0.535


def test_hand_point_takes_the_options_of_its_models():
    space = loop.read_space(CELL)
    hand = loop.hand_point(space, REPO / "cells/crdl_xor2/crdl_xor2.cdl")
    assert hand["options"] == {"pair": "hv", "eo_p": "hv", "restore": "gated", "s_clear": "nmos", "eq_p": "lv"}
    assert hand["sizes"]["pair"] == ("sg13_hv_pmos", 0.5, 0.45)
    assert hand["sizes"]["header"] == ("sg13_lv_pmos", 0.5, 0.13)


@pytest.mark.parametrize("left_out, options", [
    (("restore", "header", "s_clear"), {"restore": "none", "s_clear": "none"}),
    (("s_clear",), {"restore": "gated", "s_clear": "none"}),
])
def test_a_point_with_groups_left_out_takes_the_option_none(left_out, options):
    space = loop.read_space(CELL)
    sizes = dict(loop.hand_point(space, REPO / "cells/crdl_xor2/crdl_xor2.cdl")["sizes"])
    sizes.update({g: None for g in left_out})
    point = loop.fixed_point(space, sizes, "p", "test")
    assert {g: point["options"][g] for g in options} == options


@pytest.mark.parametrize("left_out", [("restore", "s_clear"), ("header",), ("restore", "header")])
def test_a_point_whose_groups_disagree_with_its_options_fails(left_out):
    # the header without the restore pair, the restore pair without its header, and MN8 without the pair
    space = loop.read_space(CELL)
    sizes = dict(loop.hand_point(space, REPO / "cells/crdl_xor2/crdl_xor2.cdl")["sizes"])
    sizes.update({g: None for g in left_out})
    with pytest.raises(loop.LoopError, match="group (header|s_clear) is"):
        loop.fixed_point(space, sizes, "p", "test")


def test_sized_cdl_of_a_candidate_changes_the_model(tmp_path):
    space = loop.read_space(CELL)
    cand = loop.draw(space)[0]
    path = loop._sized(cand, space, tmp_path, REPO / "cells/crdl_xor2/crdl_xor2.cdl")
    lines = {l.split()[0]: l.split() for l in path.read_text().splitlines() if l.startswith("X")}
    model, w, l = cand["sizes"]["pair"]
    assert lines["XMP1"][5] == model == "sg13_lv_pmos"
    assert lines["XMP1"][6:8] == [f"w={w:g}u", f"l={l:g}u"]


def test_a_candidate_past_the_row_is_refused_before_any_bench(tmp_path):
    space = loop.read_space(CELL)
    cand = loop.draw(space)[0]
    model, _, l = cand["sizes"]["eq"]
    cand["sizes"]["eq"] = (model, 1.2, l)
    out = loop.screen_task((cand, space, str(tmp_path), str(REPO / "cells/crdl_xor2/crdl_xor2.cdl"),
                            str(REPO / "cells/crdl_xor2/layout.toml")))
    assert "refuses" in out["refused"] and "W 1.2 um" in out["refused"]
    assert not (tmp_path / "screen").exists()


# JUDGING
def end(held=None, **over):
    e = {"high_ns": 2.5, "low_ns": 2.5, "split_mv": 10.0, "min_level_pct": 50.0, "max_level_pct": 55.0,
         "eo_idle_pct": 1.0, "void": [], "errors": [], "unresolved": [],
         "eo_after_fall": [("00", 100.0), ("01", 120.0)],
         "held": {"split_mv": 10.0, "min_level_pct": 50.0, "max_level_pct": 55.0, "eo_idle_pct": 1.0}}
    e["held"].update(held or {})
    e.update(over)
    return e


def figs(**over):
    return {"ends": {1: end(**over), 2: end(high_ns=50, low_ns=50)}}


ROWS = loop.locked_rows(REPO / loop.LIMITS)
# each locked row's figure at its limit and just past it
AT_AND_PAST = [("split_mv", 50.0, 50.01), ("min_level_pct", 30.0, 29.99), ("max_level_pct", 80.0, 80.01),
               ("eo_idle_pct", 10.0, 10.01)]


@pytest.mark.parametrize("key, at, past", AT_AND_PAST)
def test_each_locked_row_holds_at_its_limit_and_drops_just_past(key, at, past):
    assert loop.judge("typ", figs(**{key: at}), ROWS) == []
    reasons = loop.judge("typ", figs(**{key: past}), ROWS)
    assert len(reasons) == 1 and ROWS[key][2] in reasons[0] and "2.5/2.5 ns" in reasons[0]


@pytest.mark.parametrize("key, at, past", AT_AND_PAST)
def test_each_locked_row_holds_with_held_inputs_too(key, at, past):
    # DR-24: the cell with its data inputs held at the precharge level by sources meets the same rows
    assert loop.judge("slow", figs(held={key: at}), ROWS) == []
    reasons = loop.judge("slow", figs(held={key: past}), ROWS)
    assert len(reasons) == 1 and ROWS[key][2] in reasons[0] and "2.5/2.5 ns, inputs held" in reasons[0]


def test_locked_rows_are_the_specifications():
    assert ROWS == {"split_mv": (None, 50, "precharge_split"), "min_level_pct": (30, None, "precharge_level_low"),
                    "max_level_pct": (None, 80, "precharge_level_high"), "eo_idle_pct": (None, 10, "eo_idle")}


def test_eo_before_the_falling_output_drops_and_just_after_keeps():
    assert loop.judge("slow", figs(eo_after_fall=[("00", 1.0), ("01", 0.5)]), ROWS) == []
    reasons = loop.judge("slow", figs(eo_after_fall=[("00", 1.0), ("01", -3.0)]), ROWS)
    assert reasons == ["slow, CK 2.5/2.5 ns: 01: EO crosses 80 % 3 ps before the falling output crosses 20 %"]
    assert loop.judge("slow", figs(eo_after_fall=[("00", 0.0)]), ROWS)


@pytest.mark.parametrize("key", ["void", "errors", "unresolved"])
def test_void_error_or_unresolved_output_drops(key):
    assert loop.judge("typ", figs(**{key: ["10: something"]}), ROWS)


def test_ei_to_eo_never_drops():
    f = figs()
    f["ends"][1].update(eieo_min_ps=-300.0, eieo_missing=["01: EI does not reach 80 % before the run ends"])
    assert loop.judge("typ", f, ROWS) == []


# PARETO FRONT AND CHOICE
def pt(id_, stage, energy, area, draw=1):
    return {"id": id_, "stage_ps": stage, "energy_fj": energy, "area_um2": area, "draw": draw}


@pytest.mark.parametrize("order", [0, 1])
def test_a_dominated_point_leaves_the_front_in_either_order(order):
    a, b = pt("a", 100, 10, 30), pt("b", 100, 11, 30)
    points = [a, b] if order == 0 else [b, a]
    assert [p["id"] for p in loop.front(points)] == ["a"]


@pytest.mark.parametrize("key", ["stage_ps", "energy_fj", "area_um2"])
def test_each_figure_alone_keeps_a_point_on_the_front(key):
    a, b = pt("a", 100, 10, 30), pt("b", 100, 10, 30)
    b[key] -= 1
    a[[k for k in loop.FRONT if k != key][0]] -= 1
    assert {p["id"] for p in loop.front([a, b])} == {"a", "b"}


def test_equal_points_both_stay_and_the_earlier_draw_is_chosen():
    a, b = pt("a", 100, 10, 30, draw=2), pt("b", 100, 10, 30, draw=1)
    on = loop.front([a, b])
    assert len(on) == 2
    assert loop.choose(on)["id"] == "b"
    assert loop.choose(list(reversed(on)))["id"] == "b"


def test_choice_is_least_energy_times_delay_in_either_order():
    a, b = pt("a", 100, 10, 40), pt("b", 80, 13, 30)      # 1000 against 1040
    assert loop.choose([a, b])["id"] == "a"
    assert loop.choose([b, a])["id"] == "a"


def test_a_tie_in_energy_times_delay_goes_to_the_smaller_cell():
    a, b = pt("a", 100, 10, 40, draw=1), pt("b", 50, 20, 30, draw=2)
    assert loop.choose([a, b])["id"] == "b"
    assert loop.choose([b, a])["id"] == "b"


def test_one_point_is_its_own_front():
    a = pt("a", 100, 10, 30)
    assert loop.front([a]) == [a]
    assert loop.choose([a]) is a


def test_an_empty_front_has_no_choice():
    assert loop.front([]) == []
    with pytest.raises(loop.LoopError, match="empty"):
        loop.choose([])


@pytest.mark.parametrize("bad", [math.nan, None, math.inf, "12"])
def test_a_nan_or_missing_figure_fails(bad):
    a, b = pt("a", 100, 10, 30), pt("b", bad, 10, 30)
    with pytest.raises(loop.LoopError, match="figure stage_ps"):
        loop.front([a, b])
    with pytest.raises(loop.LoopError, match="figure stage_ps"):
        loop.choose([b])
    del b["stage_ps"]
    with pytest.raises(loop.LoopError, match="figure stage_ps"):
        loop.front([a, b])


# CHOSEN POINT
def test_no_chosen_file_gives_hand_sizes(tmp_path):
    root = root_with(tmp_path, "valid_space.toml")
    assert loop.chosen_sizes("crdl_xor2", CELL, root) is None
    assert "with hand sizes" in loop.sized_cdl("crdl_xor2", CELL, root).splitlines()[0]


def sized_from(tmp_path, chosen):
    """The sized CDL that a chosen file of the cases gives."""
    root = root_with(tmp_path, "valid_space.toml")
    shutil.copy(CASES / chosen, root / "cells/crdl_xor2/chosen.toml")
    return loop.sized_cdl("crdl_xor2", CELL, root)


def test_chosen_sizes_reach_the_sized_cdl(tmp_path):
    text = sized_from(tmp_path, "chosen.toml")
    assert "XMP1 X X_N VDD VDD sg13_lv_pmos w=0.5u l=0.3u" in text
    assert "XMN1 X CK X_N VSS sg13_lv_nmos w=0.9u l=0.13u" in text
    # the restore is none: its devices, their internal node S and their group lines are left out; so
    # are MP8 and its CK inverter, with CKB
    assert " S " not in text and "XMP7A" not in text and "group restore" not in text
    assert "CKB" not in text and "XMN9" not in text and "group eq_p" not in text


def test_a_chosen_gated_restore_keeps_its_devices_and_leaves_mn8_out(tmp_path):
    text = sized_from(tmp_path, "chosen_gated.toml")
    assert "XMP5 X X_N S VDD sg13_lv_pmos w=0.4u l=0.13u" in text
    assert "XMP7A S CK VDD VDD sg13_lv_pmos w=0.35u l=0.13u" in text
    assert "XMP7B S CK VDD VDD sg13_lv_pmos w=0.35u l=0.13u" in text
    assert "XMN8" not in text and "group s_clear" not in text
    assert "* group header: XMP7A XMP7B" in text
    # MP8 and its CK inverter, each at its own size
    assert "XMP8 X CKB X_N VDD sg13_lv_pmos w=0.32u l=0.13u" in text
    assert "XMN9 CKB CK VSS VSS sg13_lv_nmos w=0.31u l=0.13u" in text
    assert "XMP9 CKB CK VDD VDD sg13_lv_pmos w=0.33u l=0.13u" in text


@pytest.mark.parametrize("case, words", [
    ("chosen_missing_group.toml", "sizes groups"),
    ("chosen_garbled.toml", "chosen.toml"),
    ("chosen_without_model.toml", "needs model, w and l"),
    ("chosen_left_out_misspelt.toml", "header needs model, w and l"),
])
def test_bad_chosen_file_fails(tmp_path, case, words):
    root = root_with(tmp_path, "valid_space.toml")
    shutil.copy(CASES / case, root / "cells/crdl_xor2/chosen.toml")
    with pytest.raises(loop.LoopError, match=words):
        loop.sized_cdl("crdl_xor2", CELL, root)


def test_updating_one_cell_keeps_the_others(tmp_path):
    path = tmp_path / "ck_phases.toml"
    path.write_text("# note\n\n[crdl_xor2_2]\nhigh_ns = [5, 50]\nlow_ns = [5, 50]\n\n"
                    "[crdl_xor2_1]\nhigh_ns = [10, 50]\nlow_ns = [10, 50]\n")
    loop._update_table(path, CELL, "[crdl_xor2_1]\nhigh_ns = [2.5, 50]\nlow_ns = [2.5, 50]\n", None)
    text = path.read_text()
    assert "[crdl_xor2_2]\nhigh_ns = [5, 50]" in text and "high_ns = [2.5, 50]" in text
    assert "[10, 50]" not in text and text.startswith("# note")


# FIGURES OF A RUN
LISTING = (CASES / "hand_typ_2p5_50.txt").read_text()
CONF = bench.settings(REPO / bench.SETTINGS)


def test_phase_energy_adds_up_to_the_period_energy():
    from yacrdl import chain
    split = loop.phase_energy(LISTING, CONF)
    found = chain.figures(LISTING, CONF, {"c1": CELL})["c1"]
    # The hold run's vectors have no energy
    assert sorted(split) == [1] and all("energy" not in v for v in found["ends"][2]["vectors"])
    for e, end in found["ends"].items():
        for rows, v in zip(split.get(e, []), end["vectors"]):
            assert rows["pre"] > 0 and rows["eval"] > 0
            assert rows["pre"] + rows["eval"] + v["e_data"] == pytest.approx(v["energy"], rel=1e-5)  # measures print 7 digits


@pytest.mark.parametrize("gone", ["c1_qvdd_2m", "c1_qvdd_4a"])   # mid-period charge; the last vector's row
def test_phase_energy_of_a_short_listing_fails(gone):
    from yacrdl import chain
    text = "\n".join(l for l in LISTING.splitlines() if not l.startswith(gone))
    with pytest.raises(chain.ChainError, match=gone):
        loop.phase_energy(text, CONF)


def test_summary_of_the_hand_point_before_layout():
    from yacrdl import chain
    found = chain.figures(LISTING, CONF, {"c1": CELL})["c1"]
    s = loop.summarise(found, loop.phase_energy(LISTING, CONF))
    stages = [v["stage"] for end in found["ends"].values() for v in end["vectors"]]
    assert s["stage_ps"] == max(stages)
    assert s["ends"][1]["high_ns"] == 2.5 and s["ends"][2]["high_ns"] == 50
    assert s["energy_fj"] == pytest.approx(sum(v["energy"] for v in found["ends"][1]["vectors"]) / 4)
    # The hand point (the gated restore) holds every row but the precharge rows after the short run's
    # 50 ns idle CK lows: X and X_N split 211 mV after the second, X_N at 93 % of VDD
    assert loop.judge("typ", s, ROWS) == [
        "typ, CK 2.5/2.5 ns: precharge_split 211.4 over 50", "typ, CK 2.5/2.5 ns: precharge_level_high 93.27 over 80",
        "typ, CK 2.5/2.5 ns, inputs held: precharge_split 218.1 over 50",
        "typ, CK 2.5/2.5 ns, inputs held: precharge_level_high 93.45 over 80"]
    pre = found["ends"][1]["precharge"]["levels"]
    assert max(abs(a - b) for a, b in pre.values()) == pytest.approx(abs(pre["aw2idle"][0] - pre["aw2idle"][1]))


@pytest.mark.parametrize("values, pick, want", [
    ([3.0, 5.0], max, 5.0), ([5.0, 3.0], max, 5.0), ([3.0, 5.0], min, 3.0), ([5.0, 3.0], min, 3.0),
    ([3.0, None], max, None), ([], max, None),
])
def test_worst_of_a_figure_in_either_order_and_none_when_one_is_missing(values, pick, want):
    assert loop._worst(values, pick) == want


# POINTS TAKEN THROUGH LAYOUT
def screened(id_, draw, combo, stage, energy, reasons=()):
    return {"id": id_, "draw": draw, "options": combo, "status": "screened_out" if reasons else "screened",
            "reasons": list(reasons), "screen": {"typ": {"stage_ps": stage, "energy_fj": energy}}}


def test_layout_takes_the_best_of_each_combination_first_then_the_best_left():
    space = loop.read_space(CELL)
    combos = space.combos()
    cands = [screened("a", 1, combos[0], 100, 10), screened("b", 2, combos[0], 90, 10),
             screened("c", 3, combos[1], 500, 10), screened("d", 4, combos[2], None, 10, ["split"]),
             screened("e", 5, combos[2], None, 10, ["split", "level"]), screened("f", 6, combos[0], 80, 10)]
    space.k = 6
    for order in (cands, list(reversed(cands))):
        got = [c["id"] for c in loop.pick_for_layout(order, space)]
        assert got == ["f", "c", "d", "b", "a", "e"]
    space.k = 2
    assert [c["id"] for c in loop.pick_for_layout(cands, space)] == ["f", "c"]


# COMMAND LINE
def dropped(id_, reasons):
    return {"id": id_, "draw": 1, "options": {"pair": "hv", "eo_p": "hv"}, "status": "dropped",
            "reasons": reasons, "layout": {}, "area_um2": 40.0}


def test_an_empty_front_exits_non_zero_with_every_reason_and_writes_nothing_committed(tmp_path, monkeypatch, capsys):
    cands = [dropped("hand", ["slow, CK 5/5 ns: eo_idle 11.1 over 10"]),
             dropped("d001", ["typ, CK 50/50 ns: precharge_split 348 over 50"])]

    def fake_run(space, out, jobs, hand, layout_toml, header=""):
        Path(out, space.cell).mkdir(parents=True)
        return cands, [], None
    monkeypatch.setattr(loop, "run", fake_run)
    before = {p: p.stat().st_mtime_ns for p in (REPO / "cells/crdl_xor2").iterdir()}
    assert loop.main([CELL, "--out", str(tmp_path / "loop")]) == 1
    text = capsys.readouterr().out
    assert "front: empty" in text and "pair hv: no point went through layout" in text
    assert "hand: slow, CK 5/5 ns: eo_idle 11.1 over 10" in text and "d001: typ, CK 50/50 ns" in text
    assert (tmp_path / "loop" / CELL / "summary.txt").read_text() == text
    assert {p: p.stat().st_mtime_ns for p in (REPO / "cells/crdl_xor2").iterdir()} == before


def test_commit_takes_only_the_run_in_build_loop(tmp_path, capsys):
    assert loop.main([CELL, "--commit", "--out", str(tmp_path)]) == 1
    assert "--commit takes the run in build/loop only" in capsys.readouterr().err


@pytest.mark.parametrize("args", [["--n", "0"], ["--k", "0"], ["--n", "2", "--k", "3"], ["--jobs", "0"]])
def test_counts_below_one_or_k_over_n_are_refused(args, capsys):
    assert loop.main([CELL, "--out", "build/loop_never"] + args) == 1
    assert "counts of at least 1" in capsys.readouterr().err


@pytest.mark.parametrize("same", [True, False])
def test_a_committed_point_equal_to_the_hand_point_is_run_once(tmp_path, monkeypatch, same):
    class Pool:
        def __init__(self, max_workers):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def map(self, fn, jobs):
            return [{"id": j[0]["id"], "refused": "not drawn in this test"} for j in jobs]
    monkeypatch.setattr(loop, "ProcessPoolExecutor", Pool)
    space = loop.read_space(CELL)
    space.n, space.k = 1, 1
    hand = REPO / "cells/crdl_xor2/crdl_xor2.cdl"
    sizes = dict(loop.hand_point(space, hand)["sizes"])
    if not same:
        sizes["eq"] = ("sg13_lv_nmos", 0.9, 0.13)
    monkeypatch.setattr(loop, "chosen_sizes", lambda family, cell: sizes)
    cands, on_front, chosen = loop.run(space, tmp_path, 1, hand, REPO / "cells/crdl_xor2/layout.toml")
    assert [c["id"] for c in cands] == (["hand", "d001"] if same else ["hand", "committed", "d001"])
    assert chosen is None and on_front == []


def test_commit_takes_only_the_phases_of_the_space(capsys):
    assert loop.main([CELL, "--commit", "--high-ns", "2.5", "50", "--low-ns", "2.5", "50"]) == 1
    assert "--commit takes the CK phases of space.toml only" in capsys.readouterr().err


# TOOL FAULTS
def project_copy(tmp_path, ngspice):
    """A copy of the project with a fake ngspice first on PATH; returns the copy's root."""
    root = tmp_path / "project"
    shutil.copytree(REPO, root, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__"))
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(ngspice)
    (bin_dir / "ngspice").chmod(0o755)
    return root, bin_dir


def committed_files(root):
    return {p: p.read_bytes() for folder in ("cells/crdl_xor2", "reports/loop") for p in (root / folder).iterdir()}


def test_ngspice_that_exits_1_ends_the_loop_with_exit_1_and_commits_nothing(tmp_path, monkeypatch, capsys):
    root, bin_dir = project_copy(tmp_path, "#!/bin/sh\necho 'fake ngspice, exits 1'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{bin_dir}:{Path('/usr/bin')}:{Path('/bin')}")
    monkeypatch.chdir(root)
    before = committed_files(root)
    assert loop.main([CELL, "--commit", "--n", "1", "--k", "1", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert "tool faults" in out and "hand: typ, pre-layout:" in out and "ngspice exited with 1" in out
    assert committed_files(root) == before
    records = (root / "build/loop" / CELL / "records.csv").read_text()
    assert records.startswith(f"# Generated by `yacrdl loop {CELL} --commit --n 1 --k 1 --jobs 1`")
    assert "\nhand,error," in records and "\nd001,error," in records
    assert not list((root / "build/loop" / CELL).glob("*/*.gds"))


def test_missing_signoff_ends_the_loop_with_exit_1_and_commits_nothing(tmp_path, monkeypatch, capsys):
    listing = CASES / "hand_typ_2p5_50.txt"
    root, bin_dir = project_copy(tmp_path, f"#!/bin/sh\ncat '{listing}'\n")
    path = [d for d in __import__("os").environ["PATH"].split(":") if d and not Path(d, "signoff").exists()]
    monkeypatch.setenv("PATH", ":".join([str(bin_dir)] + path))
    monkeypatch.chdir(root)

    # no routing: the fault under test is the extraction's
    class Drawn:
        route_rounds = 1
        width = 7680
    monkeypatch.setattr(loop.fallback, "build", lambda cdl, layout_toml, gds: Drawn())
    before = committed_files(root)
    assert loop.main([CELL, "--commit", "--n", "1", "--k", "1", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert "hand: signoff is not on PATH" in out
    assert committed_files(root) == before


def test_unset_pdk_root_fails_before_any_run(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert loop.main([CELL, "--out", "build/loop_never"]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_an_unsettled_stage_is_a_design_result_and_a_broken_log_a_fault(tmp_path, monkeypatch):
    from yacrdl import chain

    def bench_raising(error):
        def fake(space, netlist_path, folder, corner):
            raise error
        return fake
    space = loop.read_space(CELL)
    monkeypatch.setattr(loop, "_bench", bench_raising(chain.Unsettled("end 2: c1 not settled")))
    assert loop.bench_task(("hand", space, "x.spice", str(tmp_path), "typ"))["unsettled"] == "typ: end 2: c1 not settled"
    monkeypatch.setattr(loop, "_bench", bench_raising(chain.ChainError("the log holds no pass")))
    assert loop.bench_task(("hand", space, "x.spice", str(tmp_path), "typ"))["error"] == "typ: the log holds no pass"


# RECORDS
def test_summary_with_a_phase_energy_row_missing_fails():
    from yacrdl import chain
    found = chain.figures(LISTING, CONF, {"c1": CELL})["c1"]
    split = loop.phase_energy(LISTING, CONF)
    split[1] = split[1][:3]
    with pytest.raises(chain.ChainError, match="3 rows of phase energy for 4 vectors"):
        loop.summarise(found, split)


def hand_record(found, **extra):
    space = loop.read_space(CELL)
    cand = loop.hand_point(space, REPO / "cells/crdl_xor2/crdl_xor2.cdl")
    figs = loop.summarise(found, loop.phase_energy(LISTING, CONF))
    cand.update(status="dropped", width_um=9.6, area_um2=36.288, post={"typ": {"figures": figs}}, **extra)
    return loop.record_row(cand, space)


def test_records_hold_each_phase_end_and_the_rising_level_at_the_end_of_ck_low():
    from yacrdl import chain
    found = chain.figures(LISTING, CONF, {"c1": CELL})["c1"]
    row = hand_record(found)
    for e, end in found["ends"].items():
        assert float(row[f"high_ns_{e}"]) == end["high_ns"] and float(row[f"low_ns_{e}"]) == end["low_ns"]
        if e == 1:
            assert float(row[f"rise_end_mv_typ_{e}"]) == pytest.approx(min(v["hi"] for v in end["vectors"]), rel=1e-5)
        else:
            # the hold run evaluates in the short CK low, so it has no level at the end of a long one
            assert row[f"rise_end_mv_typ_{e}"] == ""
        assert float(row[f"fall_ps_typ_{e}"]) == pytest.approx(max(v["fall"] for v in end["vectors"]), rel=1e-5)
        assert float(row[f"stage_ps_typ_{e}"]) == pytest.approx(max(v["stage"] for v in end["vectors"]), rel=1e-5)
    assert row["high_ns_1"] == "2.5" and row["high_ns_2"] == "50"


def test_records_name_each_vector_whose_ei_never_crossed():
    from yacrdl import chain
    lines = LISTING.splitlines()
    last = max(i for i, l in enumerate(lines) if l.startswith("chain: c1 ") and " pass 3 " in l)
    for i in range(last, len(lines)):
        if lines[i].startswith("c1_ei_l3 "):
            lines[i] = " .meas tran c1_ei_l3 trig v(c1_ck) val=0.6 fall=1 targ v(c1_eic) val=0.96 rise=1 failed!"
            break
    text = "\n".join(lines) + "\n"
    found = chain.figures(text, CONF, {"c1": CELL})["c1"]
    row = hand_record(found)
    assert row["eieo_missing_typ"] == "CK 50/50 ns: 10: EI does not reach 80 % before the run ends"


def test_screening_reasons_stay_beside_the_post_layout_ones():
    from yacrdl import chain
    found = chain.figures(LISTING, CONF, {"c1": CELL})["c1"]
    row = hand_record(found, screen_reasons=["typ, pre-layout, CK 5/5 ns: eo_idle 11.1 over 10"],
                      reasons=["slow, CK 5/5 ns: precharge_split 87 over 50"])
    assert row["screen_reason"] == "typ, pre-layout, CK 5/5 ns: eo_idle 11.1 over 10"
    assert row["reason"] == "slow, CK 5/5 ns: precharge_split 87 over 50"


@pytest.mark.parametrize("script, words", [("exit 0\n", "empty log"), ("echo partial\nexit 3\n", "exited with 3")])
def test_ngspice_that_leaves_no_log_or_fails_is_a_tool_fault(tmp_path, monkeypatch, script, words):
    from yacrdl import sim
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text("#!/bin/sh\n" + script)
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(sim.SimError, match=words):
        sim.run("* deck\n.end\n", netlist, tmp_path / "run", "typ")
