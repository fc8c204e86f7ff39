import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layouts
from yacrdl import template

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "tech" / "measure_template.py"
COMMITTED = REPO / "tech" / "template.toml"
CASES = layouts.CASES / "template"
LAYERS = template.load(COMMITTED)["layers"]

spec = importlib.util.spec_from_file_location("measure_template", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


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


# GATE PITCHES

@pytest.fixture(scope="module")
def rules(kit):
    return measure.read_rules(kit / measure.KIT_FILES["rules"])


def chain(layout, name, gaps, contacts, x=0, length=130, thick=False, along_x=False):
    """One Activ with a gate either side of every gap (nm) and a Cont in each contacted gap."""
    cell = layout.cell(name) if layout.has_cell(name) else layout.create_cell(name)
    flip = db.Trans(db.Trans.M45) if along_x else db.Trans()
    shapes = lambda n: cell.shapes(layout.layer(*LAYERS[n]))
    left = x + 300
    for gap, contacted in zip(gaps + [None], contacts + [False]):
        shapes("GatPoly.drawing").insert(db.Box(left, -180, left + length, 1180).transformed(flip))
        if contacted:
            middle = left + length + gap // 2
            shapes("Cont.drawing").insert(db.Box(middle - 80, 420, middle + 80, 580).transformed(flip))
        left += length + (gap or 0)
    activ = db.Box(x, 0, left + 300, 1000)
    shapes("Activ.drawing").insert(activ.transformed(flip))
    if thick:
        shapes("ThickGateOx.drawing").insert(activ.enlarged(340, 520).transformed(flip))
    return layout


def layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def test_pitches_at_the_rule_pass(rules):
    ly = chain(layout(), "one", [380, 180], [True, False])
    got = measure.thin_pitches(ly, LAYERS, rules, "one.gds")
    assert {w: (e["pitch"], e["gap"], e["length"], e["cell"]) for w, e in got.items()} == {
        "contacted": (510, 380, 130, "one"), "uncontacted": (310, 180, 130, "one")}


@pytest.mark.parametrize("word, gaps, contacts, pitch", [
    ("contacted", [375, 180], [True, False], "0.505"),
    ("uncontacted", [380, 175], [True, False], "0.305")])
def test_pitch_just_under_the_rule_fails(rules, word, gaps, contacts, pitch):
    ly = chain(layout(), "one", gaps, contacts)
    with pytest.raises(measure.Fail, match=f"one.gds: {word} gate pitch {pitch} in one is below the rule"):
        measure.thin_pitches(ly, LAYERS, rules, "one.gds")


@pytest.mark.parametrize("first", ["wide", "tight"])
def test_least_pitch_is_the_same_in_both_orders(rules, first):
    gaps = {"wide": [400, 200], "tight": [390, 190]}
    ly = layout()
    for name in (first, "tight" if first == "wide" else "wide"):
        chain(ly, name, gaps[name], [True, False])
    got = measure.thin_pitches(ly, LAYERS, rules, "two.gds")
    assert (got["contacted"]["pitch"], got["contacted"]["cell"]) == (520, "tight")
    assert (got["uncontacted"]["pitch"], got["uncontacted"]["cell"]) == (320, "tight")


@pytest.mark.parametrize("first", ["a_cell", "b_cell"])
def test_a_tie_goes_to_the_first_name_in_both_orders(rules, first):
    ly = layout()
    for name in (first, "b_cell" if first == "a_cell" else "a_cell"):
        chain(ly, name, [380, 180], [True, False])
    assert measure.thin_pitches(ly, LAYERS, rules, "two.gds")["uncontacted"]["cell"] == "a_cell"


@pytest.mark.parametrize("order", [[400, 380], [380, 400]])
def test_neighbours_in_one_chain_in_both_orders(rules, order):
    ly = chain(layout(), "one", order + [180], [True, True, False])
    assert measure.thin_pitches(ly, LAYERS, rules, "one.gds")["contacted"]["pitch"] == 510


def test_gates_along_x_are_measured(rules):
    ly = chain(layout(), "turned", [380, 180], [True, False], along_x=True)
    got = measure.thin_pitches(ly, LAYERS, rules, "turned.gds")
    assert (got["contacted"]["pitch"], got["uncontacted"]["pitch"]) == (510, 310)


def test_gds_without_an_uncontacted_pair_fails(rules, tmp_path):
    gds = tmp_path / "contacted_only.gds"
    chain(layout(), "one", [380, 400], [True, True]).write(str(gds))
    with pytest.raises(measure.Fail, match=f"{gds}: no two thin-oxide gates on one Activ without a Cont"):
        measure.thin_pitches(measure.read_gds(gds, ()), LAYERS, rules, gds)


def test_thick_gaps_come_from_the_rules_where_no_cell_shows_them(rules):
    got = measure.thick_gaps(chain(layout(), "thin", [380, 180], [True, False]), LAYERS, rules, "io.gds")
    assert (got["contacted"]["gap"], got["uncontacted"]["gap"]) == (380, 250)
    assert got["contacted"]["source"].startswith("rule: max(Cnt.a + 2*Cnt.f, Gat.b1) = 0.38")
    assert got["uncontacted"]["source"].startswith("rule: max(Gat.b, Gat.b1) = 0.25")


@pytest.mark.parametrize("first", ["wide", "tight"])
def test_thick_gaps_are_measured_in_both_orders(rules, first):
    gaps = {"wide": [420, 270], "tight": [400, 260]}
    ly = layout()
    for name in (first, "tight" if first == "wide" else "wide"):
        chain(ly, name, gaps[name], [True, False], length=450, thick=True)
    chain(ly, "thin", [380, 180], [True, False], x=20000)
    got = measure.thick_gaps(ly, LAYERS, rules, "lib/io.gds")
    assert (got["contacted"]["gap"], got["uncontacted"]["gap"]) == (400, 260)
    assert got["contacted"]["source"] == "measured in tight of io"


@pytest.mark.parametrize("word, gaps, gap, rule", [
    ("contacted", [375, 260], "0.375", r"max\(Cnt.a \+ 2\*Cnt.f, Gat.b1\) = 0.38"),
    ("uncontacted", [400, 245], "0.245", r"max\(Gat.b, Gat.b1\) = 0.25")])
def test_thick_gap_just_under_the_rule_fails(rules, word, gaps, gap, rule):
    ly = chain(layout(), "hv", gaps, [True, False], length=450, thick=True)
    with pytest.raises(measure.Fail, match=f"{word} thick-oxide gate gap {gap} in hv is below the rule {rule}"):
        measure.thick_gaps(ly, LAYERS, rules, "io.gds")


# KIT DENSITY

def test_kit_density_of_a_small_library():
    devices = measure.read_cdl(CASES / "density.cdl")
    assert devices == {"ten_devices": 10, "twelve_devices": 12, "nine_devices": 9, "filler": 0}
    got = measure.kit_density(devices, measure.read_sizes(CASES / "density.lef"), "c", "l")
    assert got["main"]["mean"] == pytest.approx((4.8 * 3.78 / 10 + 3.84 * 3.78 / 12) / 2)
    assert (got["main"]["min_devices"], got["main"]["cells"]) == (10, 2)
    assert got["all"]["mean"] == pytest.approx((4.8 * 3.78 / 10 + 3.84 * 3.78 / 12 + 1.44 * 3.78 / 9) / 3)
    assert (got["all"]["min_devices"], got["all"]["cells"]) == (1, 3)
    assert got["empty"] == ["filler"]


def test_garbled_cdl_line_fails(kit, tmp_path):
    cdl = CASES / "garbled_line.cdl"
    assert_clean_failure(run(tmp_path, "--cdl", str(cdl)), f"{cdl}:11", "cannot read device line")


@pytest.mark.parametrize("old, new, message", [
    ("sg13_lv_pmos m=5", "sg13_lv_pmoss m=5", "unknown transistor model sg13_lv_pmoss"),
    ("m=4", "m=four", "multiplier m=four is not a count"),
    ("*.PININFO VDD:B VSS:B\n.ENDS", "*.PININFO VDD:B VSS:B", ".SUBCKT filler has no .ENDS"),
    (".SUBCKT nine_devices", "XI0 A Y cell\n.SUBCKT nine_devices", "cannot read 'XI0 A Y cell'")])
def test_cdl_faults_fail(tmp_path, old, new, message):
    text = (CASES / "density.cdl").read_text()
    assert old in text
    cdl = tmp_path / "fault.cdl"
    cdl.write_text(text.replace(old, new, 1))
    with pytest.raises(measure.Fail, match=message.replace("*", r"\*").replace(".", r"\.")):
        measure.read_cdl(cdl)


def test_cell_and_macro_must_match():
    devices = measure.read_cdl(CASES / "density.cdl")
    with pytest.raises(measure.Fail, match="no MACRO for nine_devices of the CDL"):
        measure.kit_density(devices, measure.read_sizes(CASES / "density_without_nine.lef"), "c", "l")
    sizes = measure.read_sizes(CASES / "density.lef")
    del devices["filler"]
    with pytest.raises(measure.Fail, match="no .SUBCKT for filler of the LEF"):
        measure.kit_density(devices, sizes, "c", "l")
