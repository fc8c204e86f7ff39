import os
import shutil
import subprocess
from pathlib import Path

import pytest

from yacrdl import pin_access
from yacrdl.pin_access import PinAccessError, read_report, section, signal_pins, table_rows

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests/cases/pin_access"
CLEAN_LOG = CASES / "log_clean.txt"


def judge(report, log=CLEAN_LOG):
    return pin_access.main([str(report), "--log", str(log)])


def test_lef_signal_pins_leave_out_supplies():
    assert signal_pins(CASES / "cell.lef") == {"crdl_test_1": ["A", "X"]}


def test_valid_report_passes_with_one_access_point(capsys):
    assert judge(CASES / "valid.txt") == 0
    out = capsys.readouterr().out
    assert "| crdl_test_1 | A | R0 | 1 to 3 | 0 of 2 |" in out
    assert "| crdl_test_1 | X | R0 | 1 to 4 | 0 of 2 |" in out
    assert "| crdl_test_1 | A | MX | 2 | 0 of 2 |" in out


def test_pins_and_placements_in_either_order_give_one_table():
    forward = read_report(CASES / "valid.txt")
    backward = read_report(CASES / "reversed.txt")
    assert table_rows(forward) == table_rows(backward)
    assert [row[:5] for row in table_rows(forward)] == [
        ("crdl_test_1", "A", "R0", 1, 3),
        ("crdl_test_1", "A", "MX", 2, 2),
        ("crdl_test_1", "X", "R0", 1, 4),
        ("crdl_test_1", "X", "MX", 2, 2),
    ]


def test_pin_without_access_point_fails_by_name(capsys):
    assert judge(CASES / "zero_access.txt") == 1
    err = capsys.readouterr().err
    assert "crdl_test_1 pin A has no access point in 1 of 4 placements (R0)" in err
    assert "pin X" not in err


@pytest.mark.parametrize("name, message", [
    ("missing_pin.txt", "pin X of crdl_test_1_row1_phase0 (crdl_test_1) is missing"),
    ("unknown_pin.txt", "Y is no signal pin of crdl_test_1's LEF"),
    ("garbled_count.txt", "line 20: 'O' is not a number"),
    ("garbled_line.txt", "line 14: cannot read 'pin crdl_test_1_row0_phase1 X4'"),
    ("truncated.txt", "no end line"),
    ("end_count.txt", "the end line counts 9 pins, the report gives 8"),
    ("empty.txt", "no end line"),
    ("no_placement.txt", "no cell was placed"),
    ("no_rows.txt", "no rows line"),
    ("missing_lef.txt", "cannot read LEF"),
])
def test_faulty_report_fails(name, message, capsys):
    assert judge(CASES / name) == 1
    assert message in capsys.readouterr().err


def test_missing_report_fails(tmp_path, capsys):
    assert judge(tmp_path / "report.txt") == 1
    assert "cannot read the report" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    assert judge(CASES / "valid.txt", tmp_path / "openroad.log") == 1
    assert "cannot read the openroad log" in capsys.readouterr().err


def test_router_error_in_log_fails(capsys):
    assert judge(CASES / "valid.txt", CASES / "log_drt_0073.txt") == 1
    assert "[ERROR DRT-0073] No access point for crdl_test_1_row0_phase0/A" in capsys.readouterr().err


def test_section_for_the_layout_path_report():
    text = section(CASES / "valid.txt")
    assert text.startswith("## Pin access\n\n")
    assert ("| cell | pin | orientation | access points | placements without access "
            "| of them without a valid pattern |") in text
    with pytest.raises(PinAccessError):
        section(CASES / "garbled_line.txt")


def run_flow(tmp_path, **settings):
    assert shutil.which("openroad"), "openroad is not on PATH"
    env = dict(os.environ, PIN_ACCESS_DIR=str(tmp_path), **settings)
    log = tmp_path / "openroad.log"
    done = subprocess.run(["openroad", "-exit", "-no_init", "-log", str(log), "flow/pin_access.tcl"],
                          cwd=REPO, env=env, capture_output=True, text=True)
    return done, log


def test_flow_without_a_lef_fails(tmp_path):
    done, log = run_flow(tmp_path, PIN_ACCESS_LEFS=str(tmp_path / "crdl_none_1.lef"))
    assert done.returncode != 0
    assert "no such LEF" in log.read_text()
    assert not (tmp_path / "report.txt").exists()


def test_sixteen_site_lef_misses_pin_a(tmp_path, capsys):
    # crdl_xor2_1's LEF before its ports were brought up to Metal2 (commit 60efcb8)
    done, log = run_flow(tmp_path, PIN_ACCESS_LEFS=str(CASES / "xor2_16_sites.lef"), PIN_ACCESS_PHASES="1")
    assert done.returncode == 0, log.read_text()[-2000:]
    report = read_report(tmp_path / "report.txt")
    placements = list(report.placements.values())
    assert sorted(p.orientation for p in placements) == ["MX", "R0"]
    assert [p.counts["A"] for p in placements] == [0, 0]
    assert judge(tmp_path / "report.txt", log) == 1
    err = capsys.readouterr().err
    assert "crdl_xor2_1 pin A has no access point in 2 of 2 placements (R0, MX)" in err
    assert "[ERROR DRT-0073] No access point for crdl_xor2_1_row0_phase0/A (crdl_xor2_1)" in err


# KNOWN MISSES FROM THE PENDING LIST
DRT_LOG = CASES / "log_drt_0073.txt"


def pending(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("# what is not met\n" + "".join(f"{key}   a reason\n" for key in keys)
                    + "yacrdl:routed   another row\n")
    return path


def test_a_listed_miss_passes(tmp_path, capsys):
    rows = pending(tmp_path, "layout:pin_access:crdl_test_1/A")
    assert pin_access.main([str(CASES / "zero_access.txt"), "--log", str(DRT_LOG), "--pending", str(rows)]) == 0
    assert "crdl_test_1 pin A: listed in" in capsys.readouterr().out


def test_a_miss_without_its_row_fails(tmp_path, capsys):
    rows = pending(tmp_path, "layout:pin_access:crdl_test_1/X")
    assert pin_access.main([str(CASES / "zero_access.txt"), "--log", str(DRT_LOG), "--pending", str(rows)]) == 1
    err = capsys.readouterr().err
    assert "crdl_test_1 pin A has no access point in 1 of 4 placements (R0)" in err
    assert "DRT-0073" in err


def test_a_row_whose_pin_has_access_must_go(tmp_path, capsys):
    rows = pending(tmp_path, "layout:pin_access:crdl_test_1/A")
    assert pin_access.main([str(CASES / "valid.txt"), "--log", str(CLEAN_LOG), "--pending", str(rows)]) == 1
    assert "crdl_test_1 pin A has an access point in every placement: remove its pending row" in \
        capsys.readouterr().err


def test_a_row_naming_no_pin_of_the_cell_fails(tmp_path, capsys):
    rows = pending(tmp_path, "layout:pin_access:crdl_test_1/A", "layout:pin_access:crdl_test_1/Q")
    assert pin_access.main([str(CASES / "zero_access.txt"), "--log", str(DRT_LOG), "--pending", str(rows)]) == 1
    assert "crdl_test_1 has no signal pin Q" in capsys.readouterr().err


@pytest.mark.parametrize("key", ["layout:pin_access:crdl_test_1", "layout:pin_access:/A", "layout:pin_access:crdl_test_1/"])
def test_a_garbled_row_key_fails(tmp_path, capsys, key):
    rows = pending(tmp_path, key)
    assert pin_access.main([str(CASES / "zero_access.txt"), "--log", str(DRT_LOG), "--pending", str(rows)]) == 1
    assert "is not layout:pin_access:CELL/PIN" in capsys.readouterr().err


def test_a_missing_pending_list_fails(tmp_path, capsys):
    assert pin_access.main([str(CASES / "zero_access.txt"), "--log", str(DRT_LOG),
                            "--pending", str(tmp_path / "none")]) == 1
    assert "cannot read the pending list" in capsys.readouterr().err


# NO VALID ACCESS PATTERN (DRT-0085)
PATTERN_LOG = CASES / "log_drt_0085.txt"


def test_a_pin_without_a_valid_pattern_is_a_miss(capsys):
    report = read_report(CASES / "no_pattern.txt")
    rows = {(pin, orientation): row for _, pin, orientation, *row in table_rows(report)}
    assert rows[("X", "MX")] == [2, 2, 1, 1, 2]
    assert rows[("X", "R0")] == [1, 4, 0, 0, 2]
    assert judge(CASES / "no_pattern.txt", PATTERN_LOG) == 1
    err = capsys.readouterr().err
    assert "crdl_test_1 pin X has no access point in 1 of 4 placements (MX, 1 of them with no valid access pattern)" in err
    assert "DRT-0085" in err


def test_a_listed_pin_without_a_valid_pattern_passes(tmp_path, capsys):
    rows = pending(tmp_path, "layout:pin_access:crdl_test_1/X")
    assert pin_access.main([str(CASES / "no_pattern.txt"), "--log", str(PATTERN_LOG), "--pending", str(rows)]) == 0


def test_a_drt_0085_in_another_pins_run_fails(tmp_path, capsys):
    # the two runs' markers swapped: the error now falls in A's run, which X's row does not excuse
    log = tmp_path / "log"
    log.write_text(PATTERN_LOG.read_text().replace("row1_phase0/X\n", "row1_phase0/A\n", 1)
                   .replace("phase0/A\n[INFO DRT-0165] Start pin access.\n[INFO DRT-0166]",
                            "phase0/X\n[INFO DRT-0165] Start pin access.\n[INFO DRT-0166]", 1))
    assert pin_access.main([str(CASES / "no_pattern.txt"), "--log", str(log), "--pending",
                            str(pending(tmp_path, "layout:pin_access:crdl_test_1/X"))]) == 1
    assert "DRT-0085" in capsys.readouterr().err


def test_a_section_counts_the_placements_without_a_pattern():
    text = section(CASES / "no_pattern.txt")
    assert "| crdl_test_1 | X | MX | 2 | 1 of 2 | 1 |" in text
    assert "| crdl_test_1 | A | R0 | 3 | 0 of 2 | 0 |" in text
