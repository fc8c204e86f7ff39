import json
from pathlib import Path

import pytest

from yacrdl import eo_gate, report

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "report"
ROWS = report.read_records("records", CASES)


def swapped(rows):
    return list(reversed(rows))


@pytest.mark.parametrize("order", [lambda r: r, swapped])
def test_best_of_an_option_is_the_kept_point_of_least_energy_times_delay(order):
    # d003 (800 ps x 30 fJ) against d004 (700 ps x 40 fJ); the dropped hand point ranks after both.
    assert report.best_of_option(order(ROWS), "eo_p", "hv")["id"] == "d003"


@pytest.mark.parametrize("order", [lambda r: r, swapped])
def test_without_a_kept_point_the_dropped_one_with_fewest_reasons_stands(order):
    assert report.best_of_option(order(ROWS), "pair", "lv_long")["id"] == "d006"


def test_a_point_that_never_went_through_layout_is_not_an_options_best():
    rows = [r for r in ROWS if r["id"] != "d006" and r["id"] != "d001"]
    assert report.best_of_option(rows, "pair", "lv_long") is None


def test_the_hand_and_chosen_rows_are_found_once():
    assert report.row_of(ROWS, "hand")["id"] == "hand"
    assert report.row_of(ROWS, "chosen")["id"] == "d003"
    with pytest.raises(report.ReportError, match="0 records are 'nothing'"):
        report.row_of(ROWS, "nothing")


def test_a_garbled_or_missing_figure_fails():
    row = dict(ROWS[2], stage_ps_typ="9oo")
    with pytest.raises(report.ReportError, match="not a number"):
        report.fnum(row, "stage_ps_typ")
    with pytest.raises(report.ReportError, match="no column"):
        report.fnum(row, "stage_ps_slow")
    assert report.fnum(ROWS[1], "stage_ps_typ") is None


def test_missing_records_fail(tmp_path):
    with pytest.raises(report.ReportError, match="crdl_none.csv"):
        report.read_records("crdl_none", tmp_path)
    (tmp_path / "crdl_empty.csv").write_text("# nothing but a header line\nid,status\n")
    with pytest.raises(report.ReportError, match="no records"):
        report.read_records("crdl_empty", tmp_path)


# EO GATE OF THE OPTION TABLES

@pytest.mark.parametrize("flip", [False, True])
def test_eo_gate_runs_at_the_lowest_level_of_the_point(flip, tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    row = dict(report.read_records("hand_point", CASES)[0])
    for corner, ends in (("typ", (48.0, 52.0)), ("slow", (47.0, 50.0))):    # % VDD
        for e, pct in enumerate(reversed(ends) if flip else ends, 1):
            row[f"min_level_pct_{corner}_{e}"] = str(pct)

    calls = []

    def fake_run(cdl, corner, level_mv, folder):
        calls.append((corner, level_mv))
        return {"eo_mv": 1.0, "eo_static_ua": 0.1}
    monkeypatch.setattr(eo_gate, "run", fake_run)
    report.option_tables("crdl_xor2_1", [row], folder=tmp_path)

    want = {"typ": 0.48 * 1200, "slow": 0.47 * 1080}
    assert {corner for corner, _ in calls} == set(want)
    for corner, level in calls:
        assert level == pytest.approx(want[corner]), corner


# LOOP TABLE FIGURES FROM THE RECORD
def test_ck_phases_come_from_the_points_record():
    row = {"id": "d003", "high_ns_1": "2.5", "low_ns_1": "2.5", "high_ns_2": "50", "low_ns_2": "50"}
    assert report.phases(row) == "2.5 ns to 50 ns"
    row.update(low_ns_1="5")
    assert report.phases(row) == "high 2.5 ns to 50 ns, low 5 ns to 50 ns"
    with pytest.raises(report.ReportError, match="no CK phases in its record"):
        report.phases(dict(row, high_ns_2=""))


def test_ei_to_eo_names_the_vectors_that_never_crossed():
    row = {"id": "hand", "eieo_min_ps_typ": "47.5", "eieo_max_ps_typ": "293", "eieo_missing_typ": ""}
    assert report.eieo(row, "typ") == "47.5 to 293"
    row["eieo_missing_typ"] = "CK 50/50 ns: 10: EI does not reach 80 % before the run ends"
    assert report.eieo(row, "typ").endswith("; not crossed: CK 50/50 ns: 10: EI does not reach 80 % before the run ends")
    with pytest.raises(report.ReportError, match="no column eieo_missing_slow"):
        report.eieo(dict(row, eieo_min_ps_slow="", eieo_max_ps_slow=""), "slow")


# BEST POINT OF EACH RESTORE AND PAIR OPTION
def restore_row(id_, status, restore, pair, stage, energy, reason=""):
    return {"id": id_, "status": status, "restore": restore, "pair": pair, "stage_ps_typ": str(stage),
            "stage_ps_slow": str(stage * 1.5), "increment_ps_typ": "100", "increment_ps_slow": "150",
            "energy_fj_typ": str(energy), "ck_ff_typ": "3", "area_um2": "40", "reason": reason}


@pytest.mark.parametrize("flip", [False, True])
def test_restore_table_takes_the_kept_point_and_compares_energy_with_the_hand_points(flip):
    rows = [restore_row("hand", "front", "gated", "hv", 500, 40.0),
            restore_row("d002", "dropped", "gated", "hv", 300, 20.0, "typ: eo_idle 12 over 10"),
            restore_row("d001", "chosen", "gated", "hv", 450, 30.0),
            restore_row("d003", "front", "none", "hv", 1600, 30.0)]
    if flip:
        rows.reverse()
    table = report.restore_tables("crdl_xor2_1", rows)
    lines = {tuple(l.split(" | ")[:2]): l for l in table.splitlines()[2:]}
    assert " d001 " in lines[("| gated", "hv")]
    assert "| 0.75 |" in lines[("| gated", "hv")]            # 30 fJ against the hand point's 40 fJ
    assert " d003 " in lines[("| none", "hv")]
    assert set(lines) == {("| none", "hv"), ("| gated", "hv")}


def test_restore_table_names_a_combination_without_a_point_through_layout():
    rows = [restore_row("hand", "front", "gated", "hv", 500, 40.0),
            restore_row("d004", "screened_out", "none", "lv_long", 900, 20.0),
            restore_row("d005", "front", "none", "hv", 1600, 30.0)]
    table = report.restore_tables("crdl_xor2_1", rows)
    assert "| none | lv_long | none |" in table and "no point went through layout" in table


# SIZES OF A RECORDED POINT
def test_a_recorded_point_with_sizes_its_options_leave_out_or_need_fails(monkeypatch):
    from yacrdl import loop
    monkeypatch.chdir(REPO)
    space = loop.read_space("crdl_xor2_1")
    hand = dict(report.read_records("hand_point", CASES)[0])
    assert report.sizes_of(hand, space)["header"] == ("sg13_lv_pmos", 0.5, 0.13)
    # the restore none keeps no size for the restore pair; the restore gated needs the header's W and L
    with pytest.raises(report.ReportError, match="group restore has W '0.5' and L '0.13', which its options leave out"):
        report.sizes_of(dict(hand, restore="none", s_clear="none"), space)
    with pytest.raises(report.ReportError, match="group header has W '0.5' and L '', which its options need"):
        report.sizes_of(dict(hand, header_l=""), space)


# BENCH CHANGES: every figure of two chain-state summaries
def summary(stage, level, extra=None):
    ends = {1: {"stage_ps": stage, "level_mv": level}, 2: {"level_mv": level + 100}}
    return dict({"ends": ends, "stage_ps": stage, "hazard": ["text"]}, **(extra or {}))


@pytest.mark.parametrize("old, new", [((500.0, 600.0), (510.0, 603.0)), ((510.0, 603.0), (500.0, 600.0))])
def test_the_largest_change_comes_first_in_either_order(old, new):
    rows = report.figure_changes(summary(*old), summary(*new))
    assert [r[0] for r in rows][:2] in (["stage_ps", "stage_ps_1"], ["stage_ps_1", "stage_ps"])
    assert rows[0][3] == pytest.approx((new[0] - old[0]) / old[0])
    assert {r[0] for r in rows} == {"stage_ps", "stage_ps_1", "level_mv_1", "level_mv_2"}


def test_a_figure_of_one_summary_only_comes_first():
    rows = report.figure_changes(summary(500.0, 600.0, {"energy_long_fj": 47.0}), summary(500.0, 600.0))
    assert rows[0] == ("energy_long_fj", 47.0, None, None)


def test_a_zero_figure_has_no_relative_change():
    rows = report.figure_changes(summary(500.0, 600.0, {"e_data_fj": 0.0}), summary(500.0, 600.0, {"e_data_fj": 0.1}))
    assert ("e_data_fj", 0.0, 0.1, None) in rows


@pytest.mark.parametrize("text", [None, "{not json", '{"stage_ps": 1}'])
def test_compare_of_a_missing_or_garbled_summary_fails(tmp_path, text):
    from yacrdl import cli
    good = tmp_path / "good.json"
    good.write_text(json.dumps(summary(500.0, 600.0)))
    bad = tmp_path / "bad.json"
    if text is not None:
        bad.write_text(text)
    with pytest.raises(cli.StepError):
        cli.compare(str(good), str(bad))


# A record written before the group eq_p (MP8 and its CK inverter) was added to the space has none of
# its columns: its points leave the three devices out. A record that lacks only the option column, or
# holds it empty, is garbled and fails.
def test_a_record_older_than_a_group_leaves_it_out(monkeypatch):
    from yacrdl import loop
    monkeypatch.chdir(REPO)
    space = loop.read_space("crdl_xor2_1")
    hand = dict(report.read_records("hand_point", CASES)[0])
    assert not {"eq_p", "eq_p_w", "ck_inv_n_w"} & set(hand)
    sizes = report.sizes_of(hand, space)
    assert (sizes["eq_p"], sizes["ck_inv_n"], sizes["ck_inv_p"]) == (None, None, None)
    assert sizes["pair"] == ("sg13_hv_pmos", 0.5, 0.45)


@pytest.mark.parametrize("columns", [{"eq_p_w": "0.3", "eq_p_l": "0.13"}, {"eq_p": ""}])
def test_a_record_with_part_of_a_groups_columns_fails(monkeypatch, columns):
    from yacrdl import loop
    monkeypatch.chdir(REPO)
    space = loop.read_space("crdl_xor2_1")
    hand = dict(report.read_records("hand_point", CASES)[0], **columns)
    with pytest.raises(report.ReportError, match="group eq_p has no option ''"):
        report.sizes_of(hand, space)


# A group the record is not older than keeps its W and L columns even where its option leaves it out
def test_a_record_without_an_older_groups_columns_fails(monkeypatch):
    from yacrdl import loop
    monkeypatch.chdir(REPO)
    space = loop.read_space("crdl_xor2_1")
    hand = dict(report.read_records("hand_point", CASES)[0], restore="none", s_clear="none",
                restore_w="", restore_l="", header_w="", header_l="", s_clear_w="", s_clear_l="")
    assert report.sizes_of(hand, space)["restore"] is None
    del hand["restore_w"], hand["restore_l"]
    with pytest.raises(report.ReportError, match="no column restore_w"):
        report.sizes_of(hand, space)
