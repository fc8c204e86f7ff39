import os
import subprocess
import sys
from pathlib import Path

import pytest

import layouts
from yacrdl import template

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "tech" / "measure_template.py"
COMMITTED = REPO / "tech" / "template.toml"
CASES = layouts.CASES / "template"


@pytest.fixture(scope="module")
def kit():
    """The kit must be there: a missing $PDK_ROOT fails the tests, it never skips them."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root) / "ihp-sg13g2"
    assert kit.is_dir(), f"{kit} not found"
    return kit


def run(tmp_path, *args):
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "t.toml"),
                           *args], capture_output=True, text=True, cwd=REPO)


def assert_clean_failure(res, *words):
    """Non-zero exit, one line on stderr naming the file and what is missing, no traceback."""
    assert res.returncode != 0
    lines = res.stderr.strip().splitlines()
    assert len(lines) == 1, res.stderr
    assert "Traceback" not in res.stderr
    for w in words:
        assert w in lines[0], lines[0]


def test_reproduces_committed_template(kit, tmp_path):
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    assert (tmp_path / "t.toml").read_bytes() == COMMITTED.read_bytes()


def test_missing_gds(kit, tmp_path):
    gds = tmp_path / "none.gds"
    assert_clean_failure(run(tmp_path, "--gds", str(gds)), str(gds), "not found")


def test_garbled_gds(kit, tmp_path):
    gds = CASES / "garbled_gds.bin"
    assert_clean_failure(run(tmp_path, "--gds", str(gds)), str(gds), "not a readable GDS")


def test_lef_without_site(kit, tmp_path):
    lef = CASES / "lef_without_site.lef"
    assert_clean_failure(run(tmp_path, "--lef", str(lef)), str(lef), "no SITE")


def test_gds_without_inv_1(kit, tmp_path):
    gds = layouts.write_gds(layouts.read(CASES / "no_inv_1_cell.toml"), tmp_path / "other.gds")
    assert_clean_failure(run(tmp_path, "--gds", str(gds)), str(gds), "sg13g2_inv_1")


def test_loader(tmp_path):
    t = template.load(COMMITTED)
    assert t["cell"]["height"] == 3.78
    assert t["site"] == {"name": "CoreSite", "width": 0.48, "height": 3.78}
    assert t["thick_oxide"]["side_inset_min"]["rules"][0] == "TGO.e"
    missing = tmp_path / "none.toml"
    with pytest.raises(template.TemplateError, match="none.toml"):
        template.load(missing)
    bad = CASES / "not_valid_toml.toml"
    with pytest.raises(template.TemplateError, match="not_valid_toml.toml.*not valid TOML"):
        template.load(bad)
