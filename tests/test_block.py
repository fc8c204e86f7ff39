import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from yacrdl import block
from yacrdl.block import BlockError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests/cases/block"
CELL = "crdl_xor2_1"


def write_gds(path, names):
    layout = db.Layout()
    for name in names:
        layout.create_cell(name)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


@pytest.fixture
def tree(tmp_path):
    """A copy of the block's configuration, netlist and row-cell views, the LEF and GDS made up."""
    for name in ("flow/block/config.mk", "flow/block/crdl_block.v", "signoff/yacrdl.toml",
                 "lib/yacrdl_typ_1p20V_25C.lib"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / name, tmp_path / name)
    lef = tmp_path / f"build/lef/{CELL}.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text(f"MACRO {CELL}\n  CLASS CORE ;\nEND {CELL}\n")
    write_gds(tmp_path / f"build/gds/{CELL}.gds", [CELL])
    return tmp_path


def run(tree, config="flow/block/config.mk"):
    return block.main(["check", "--config", str(tree / config), "--signoff", str(tree / "signoff/yacrdl.toml")])


def test_committed_block_passes(tree, capsys):
    assert run(tree) == 0
    assert "uses every row cell" in capsys.readouterr().out


def test_netlist_without_the_row_cell_fails(tree, capsys):
    netlist = tree / "flow/block/crdl_block.v"
    netlist.write_text(re.sub(rf"{CELL} \w+ \(.*?\);", "", netlist.read_text(), flags=re.DOTALL))
    assert run(tree) == 1
    assert f"row cell {CELL} is not instantiated in" in capsys.readouterr().err


def test_missing_lef_fails_by_name(tree, capsys):
    (tree / f"build/lef/{CELL}.lef").unlink()
    assert run(tree) == 1
    err = capsys.readouterr().err
    assert f"build/lef/{CELL}.lef does not exist" in err
    assert f"row cell {CELL} has no LEF in ADDITIONAL_LEFS" in err


def test_extra_lef_of_a_cell_not_built_fails(tree, capsys):
    shutil.copy(CASES / "extra_lef.mk", tree / "flow/block/config.mk")
    assert run(tree) == 1
    err = capsys.readouterr().err
    assert "build/lef/crdl_and2_1.lef does not exist" in err
    assert "has no LEF" not in err


def test_gds_without_the_cell_fails(tree, capsys):
    write_gds(tree / f"build/gds/{CELL}.gds", ["crdl_other_1"])
    assert run(tree) == 1
    assert f"row cell {CELL} has no GDS in ADDITIONAL_GDS" in capsys.readouterr().err


def test_liberty_without_the_cell_fails(tree, capsys):
    (tree / "lib/yacrdl_typ_1p20V_25C.lib").write_text("library (empty) {\n}\n")
    assert run(tree) == 1
    assert f"row cell {CELL} has no Liberty in ADDITIONAL_LIBS" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("garbled_line.mk", "line 5: cannot read 'export ADDITIONAL_LEFS $(PROJECT_HOME)"),
    ("function_call.mk", "ADDITIONAL_LEFS: cannot expand $(abspath "),
    ("no_gds.mk", "ADDITIONAL_GDS is not set"),
])
def test_garbled_config_fails(tree, case, message, capsys):
    shutil.copy(CASES / case, tree / "flow/block/config.mk")
    assert run(tree) == 1
    assert message in capsys.readouterr().err


def test_missing_config_fails(tree, capsys):
    (tree / "flow/block/config.mk").unlink()
    assert run(tree) == 1
    assert "cannot read the configuration" in capsys.readouterr().err


def test_missing_netlist_fails(tree, capsys):
    (tree / "flow/block/crdl_block.v").unlink()
    assert run(tree) == 1
    err = capsys.readouterr().err
    assert "crdl_block.v does not exist" in err
    assert f"row cell {CELL} is not instantiated" in err


def test_netlist_cut_short_fails(tree, capsys):
    netlist = tree / "flow/block/crdl_block.v"
    text = netlist.read_text()
    netlist.write_text(text[:text.index("// CAPTURE")])
    assert run(tree) == 1
    assert "no module crdl_block ... endmodule" in capsys.readouterr().err


def test_gds_cut_short_fails(tree, capsys):
    gds = tree / f"build/gds/{CELL}.gds"
    gds.write_bytes(gds.read_bytes()[:-4])
    assert run(tree) == 1
    assert "cut short before its ENDLIB" in capsys.readouterr().err


def test_substitution_references_expand_as_make_does():
    values = {"CELLS": "a_1 b_1", "HOME": "/p", "LEFS": "$(CELLS:%=$(HOME)/lef/%.lef)", "LIBS": "${CELLS:_1=.lib}"}
    assert block.expand("$(LEFS)", values, {}) == "/p/lef/a_1.lef /p/lef/b_1.lef"
    assert block.expand("$(LIBS)", values, {}) == "a.lib b.lib"
    with pytest.raises(BlockError, match=r"\$\(UNSET\) is not set"):
        block.expand("$(UNSET)/x", values, {})
    with pytest.raises(BlockError, match="refers to itself"):
        block.expand("$(LOOP)", {"LOOP": "x $(LOOP)"}, {})


# STATIC TIMING

def sta(folder, pending="pending", out=None):
    argv = ["sta", "--dir", str(folder), "--pending", str(CASES / pending)]
    return block.main(argv + (["--out", str(out)] if out else []))


def test_reports_with_every_violation_listed_pass(tmp_path, capsys):
    assert sta(CASES, out=tmp_path / "table.md") == 0
    out = capsys.readouterr().out
    assert out == (tmp_path / "table.md").read_text()
    typ, slow = out.split("### slow_1p08V_125C")
    assert "| setup | 4.159 | 0 | ck_lag/X to bit_[1].reg_y_n/D |" in typ
    assert "| hold | -0.001 | 1 | bit_[1].reg_a/Q_N to bit_[1].reg_y_n/D |" in typ
    assert "| max_slew | -0.577 | 2 | 0.657 ns at bit_[1].rank_2/X_N, limit 0.080 ns |" in typ
    assert "| max_capacitance |  | 0 |  |" in typ
    assert "| data check sources_settled | no path | 0 |  |" in typ
    assert "| max_slew | -0.817 | 3 | 0.897 ns at bit_[1].rank_2/X_N, limit 0.080 ns |" in slow


def test_a_slack_just_past_zero_is_a_violation_and_zero_is_not():
    report = block.read_sta(CASES / "typ_1p20V_25C.txt", "typ_1p20V_25C")
    assert block.violations(report)["hold"] == (1, "-0.001 ns", "bit_[1].reg_a/Q_N to bit_[1].reg_y_n/D")


def test_a_limit_slack_printed_as_minus_zero_is_a_violation():
    slow = block.read_sta(CASES / "slow_1p08V_125C.txt", "slow_1p08V_125C")
    assert [row.pin for row in slow.limits["max_slew"] if row.violated][-1] == "bit_[3].rank_2/B_N"


def test_worst_is_taken_by_value_in_either_order():
    typ, slow = block.read_corners(CASES)
    assert block.violations(typ)["max_slew"] == (2, "0.657 ns against 0.080 ns", "bit_[1].rank_2/X_N")
    assert block.violations(slow)["max_slew"] == (3, "0.897 ns against 0.080 ns", "bit_[1].rank_2/X_N")
    assert block.violations(typ)["gate_pair_window"][1] == "-0.301 ns"
    assert block.violations(slow)["gate_pair_window"][1] == "-0.402 ns"


def test_violation_without_pending_row_fails(capsys):
    assert sta(CASES, "pending_without_hold") == 1
    assert "typ_1p20V_25C: hold is violated and no row block:sta:typ_1p20V_25C:hold lists it" in \
        capsys.readouterr().err


def test_pending_row_without_violation_fails(capsys):
    assert sta(CASES, "pending_extra_row") == 1
    assert "block:sta:slow_1p08V_125C:hold is listed, but slow_1p08V_125C has no hold violation" in \
        capsys.readouterr().err


@pytest.mark.parametrize("folder, pending, message", [
    ("missing_section", "pending", "no section max_capacitance"),
    ("garbled_line", "pending", "line 25: cannot read 'bit_[0].rank_1/EO"),
    ("cut_short", "pending", "no end line"),
    ("wrong_corner", "pending", "the report is of corner 'slow_1p08V_125C', not typ_1p20V_25C"),
    (".", "pending_bad_key", "row key block:sta:slow_1p08V_125C is not block:sta:CORNER:KIND"),
])
def test_faulty_report_or_pending_list_fails(folder, pending, message, capsys):
    assert sta(CASES / folder, pending) == 1
    assert message in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, capsys):
    shutil.copy(CASES / "typ_1p20V_25C.txt", tmp_path)
    assert sta(tmp_path) == 1
    assert "cannot read the slow_1p08V_125C report" in capsys.readouterr().err
