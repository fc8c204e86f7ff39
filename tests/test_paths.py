import shutil
from pathlib import Path

import pytest

from yacrdl import cli, template

REPO = Path(__file__).resolve().parents[1]
CELL = "crdl_xor2_1"
KIT_MEAN = template.load(REPO / "tech/template.toml")["kit_density"]["mean_area_per_device_um2"]


@pytest.fixture
def project(tmp_path, monkeypatch):
    shutil.copytree(REPO / "cells/crdl_xor2", tmp_path / "cells/crdl_xor2")
    (tmp_path / "tech").mkdir()
    shutil.copy(REPO / "tech/template.toml", tmp_path / "tech/template.toml")
    record(tmp_path, 12.48)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def record(root, width):
    (root / "build/layout").mkdir(parents=True, exist_ok=True)
    (root / "build/layout" / f"{CELL}.toml").write_text(
        f'path = "fallback"\nwidth_um = {width}\nroute_rounds_used = 7\nroute_rounds_limit = 120\n')


def row(root):
    lines = (root / "reports/layout_paths.md").read_text().splitlines()
    header = [c.strip() for c in lines[-3].strip("|").split("|")]
    cells = [c.strip() for c in lines[-1].strip("|").split("|")]
    return dict(zip(header, cells))


def test_area_per_device_beside_the_kit_mean(project):
    cli.paths(CELL)
    got = row(project)
    assert got["cell"] == CELL and got["width (um)"] == "12.48" and got["iterations used"] == "7 of 120 router rounds"
    assert (got["sites"], got["area (um2)"], got["devices"]) == ("26", "47.174", "18")
    assert got["area per device (um2)"] == f"{12.48 * 3.78 / 18:.3f}"
    assert got["kit area per device (um2)"] == f"{KIT_MEAN:.3f}"


def test_the_built_cdl_comes_first(project):
    sized = (project / "cells/crdl_xor2" / f"{CELL}.cdl").read_text()
    (project / "build/cdl").mkdir()
    (project / "build/cdl" / f"{CELL}.cdl").write_text(
        "".join(line + "\n" for line in sized.splitlines() if not line.startswith("XMN5 ")))
    cli.paths(CELL)
    assert row(project)["devices"] == "17"


def test_a_width_off_the_site_grid_fails(project):
    record(project, 12.5)
    with pytest.raises(cli.StepError, match="12.5 um is not a whole number of 0.48 um sites"):
        cli.paths(CELL)


def test_a_template_without_the_kit_density_fails(project):
    path = project / "tech/template.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[kit_density]")])
    with pytest.raises(cli.StepError, match="tech/template.toml: no kit_density"):
        cli.paths(CELL)


def test_a_missing_sized_cdl_fails(project, capsys):
    (project / "cells/crdl_xor2" / f"{CELL}.cdl").unlink()
    assert cli.main(["paths", CELL]) == 1
    assert f"{CELL}.cdl: no such CDL file" in capsys.readouterr().err
