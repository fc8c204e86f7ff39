"""The gds and lef steps on a copy of the project: bad inputs fail in one line and leave no views behind;
the real cell builds and its LEF is the committed one."""

import filecmp
import re
import shutil
from pathlib import Path

import pytest

from yacrdl import cli

REPO = Path(__file__).resolve().parents[1]
CELL = "crdl_xor2_1"
SIZED = Path("cells/crdl_xor2/crdl_xor2_1.cdl")
LAYOUT = Path("cells/crdl_xor2/layout.toml")
PLACEMENT = Path("cells/crdl_xor2/placement.toml")
GDS = Path("build/gds/crdl_xor2_1.gds")
LEF = Path("build/lef/crdl_xor2_1.lef")


def copy_project(root):
    shutil.copytree(REPO / "cells/crdl_xor2", root / "cells/crdl_xor2")
    (root / "tech").mkdir()
    shutil.copy(REPO / "tech/template.toml", root / "tech/template.toml")
    shutil.copytree(REPO / "lef", root / "lef")


@pytest.fixture
def project(tmp_path, monkeypatch):
    copy_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def gds_fails(capsys):
    """Run `gds` over stale views; it must exit 1 with one error line and leave neither view. Returns the line."""
    for stale in (GDS, LEF):
        stale.parent.mkdir(parents=True, exist_ok=True)
        stale.write_text("stale\n")
    assert cli.main(["gds", CELL]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("yacrdl gds: error: "), err
    assert not GDS.exists() and not LEF.exists()
    return err


# Each bad input: (file, text to replace, its replacement, what the one-line error must say).
BAD = {
    "unknown_model": (SIZED, "XMNA X B A_N VSS sg13_lv_nmos", "XMNA X B A_N VSS sg13_lv_nmosx",
                      "unknown device model 'sg13_lv_nmosx'"),
    "missing_pin": (LAYOUT, 'ports = "A ', 'ports = "Y A ', "missing ['Y']"),
    "extra_pin": (LAYOUT, " EI ", " ", "extra ['EI']"),
    "unplaced_device": (PLACEMENT, ', "XMN7"]', "]", "cannot place ['XMN7']"),
    "too_narrow_for_a_contact": (SIZED, "XMNA X B A_N VSS sg13_lv_nmos w=0.5u",
                                 "XMNA X B A_N VSS sg13_lv_nmos w=0.2u",
                                 "cannot place XMNA: W 0.2 um leaves no room for a contact"),
    "empty_pmos_row": (PLACEMENT, 'pmos = ["XMP2", "XMP4", "XMP3", "XMP1"]', "pmos = []",
                       "the placement's pmos row is empty"),
    "one_route_round_is_too_few": (PLACEMENT, "route_rounds = 40", "route_rounds = 1",
                                   "cannot route crdl_xor2_1"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_stops_gds(project, capsys, case):
    path, old, new, says = BAD[case]
    edit(path, old, new)
    assert says in gds_fails(capsys)


def test_pmos_in_nmos_row(project, capsys):
    edit(PLACEMENT, '"XMP2", ', "")
    edit(PLACEMENT, 'nmos = ["XMN2"', 'nmos = ["XMP2", "XMN2"')
    assert "XMP2 is a sg13_hv_pmos placed in the nmos row" in gds_fails(capsys)


def hv_width(w):
    """Every hv PMOS of the sized CDL at width w (um), and one router round so the test stays short."""
    text = SIZED.read_text()
    SIZED.write_text("\n".join(re.sub(r"w=[0-9.]+u", f"w={w}u", l) if l.startswith("XMP") else l
                               for l in text.splitlines()) + "\n")
    edit(PLACEMENT, "route_rounds = 40", "route_rounds = 1")


def test_hv_pmos_at_the_row_limit_is_placed(project, capsys):
    # 0.535 um: the gate contacts above the row keep their Metal1 M1.e below the VDD rail. Placement
    # passes; one router round may not finish, which must end in the router's own one-line error.
    hv_width(0.535)
    rc = cli.main(["gds", CELL])
    err = capsys.readouterr().err
    assert rc == 0 or (err.count("\n") == 1 and "cannot route" in err), err


def test_hv_pmos_just_past_the_row_limit_is_refused(project, capsys):
    hv_width(0.54)
    assert "W 0.54 um is over the 0.535 um the row allows" in gds_fails(capsys)


@pytest.fixture(scope="module")
def full_build(tmp_path_factory):
    """One build of crdl_xor2_1 (about 12 s, mostly routing): the exit codes of gds and lef, and the root."""
    root = tmp_path_factory.mktemp("project")
    copy_project(root)
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(root)
        codes = cli.main(["gds", CELL]), cli.main(["lef", CELL])
    return root, codes


def test_full_build_succeeds(full_build):
    root, codes = full_build
    assert codes == (0, 0)
    assert (root / GDS).is_file() and (root / LEF).is_file()


def test_built_lef_is_committed_lef(full_build):
    root, _ = full_build
    assert filecmp.cmp(root / LEF, root / "lef/crdl_xor2_1.lef", shallow=False)
