import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layouts
from yacrdl.lef import LefError, write_lef

REPO = Path(__file__).resolve().parents[1]
KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"  # an unset PDK_ROOT fails below
CASES = layouts.CASES / "lef"
CLEAN = layouts.read(CASES / "clean_cell.toml")
PINS = CLEAN["pins"]


def variant(name):
    return layouts.read(CASES / name, base=CASES / "clean_cell.toml")


def build(path, spec=CLEAN):
    return layouts.write_gds(spec, path)


def lef_shapes(text):
    """{'PIN A': {'Metal1': [(l, b, r, t) in nm]}, 'OBS': {...}} from our LEF text."""
    shapes, block, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"] or words[:1] == ["OBS"]:
            block = " ".join(words)
            shapes[block] = {}
        elif words[:1] == ["LAYER"] and block:
            layer = words[1]
            shapes[block][layer] = []
        elif words[:1] == ["RECT"]:
            shapes[block][layer].append(tuple(round(float(w) * 1000) for w in words[1:5]))
    return shapes


def region(rects):
    r = db.Region()
    for rect in rects:
        r.insert(db.Box(*rect))
    return r


def test_clean_cell_text(tmp_path):
    out = write_lef(build(tmp_path / "t.gds"), "crdl_t", PINS, tmp_path / "t.lef")
    text = out.read_text()
    assert text.startswith('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\nMACRO crdl_t\n')
    assert "UNITS" not in text
    assert "  SIZE 1.44 BY 3.78 ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;\n" in text
    assert ("  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n"
            "        RECT 0.31 1.52 0.625 1.85 ;\n    END\n  END A\n") in text
    assert ("  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n    PORT\n"
            "      LAYER Metal1 ;\n        RECT 0 -0.22 1.44 0.22 ;\n"
            "        RECT 0.33 0.22 0.59 1.21 ;\n    END\n  END VSS\n") in text
    assert "    DIRECTION OUTPUT ;\n    USE SIGNAL ;" in text
    assert "    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert ("  OBS\n    LAYER Metal1 ;\n      RECT 0.33 2.2 0.59 3.3 ;\n"
            "    LAYER Metal2 ;\n      RECT 0.2 2.5 1.3 2.7 ;\n"
            "    LAYER Via1 ;\n      RECT 0.365 2.505 0.555 2.695 ;\n  END\nEND crdl_t\n\nEND LIBRARY\n") in text


def test_rebuild_is_byte_identical(tmp_path):
    one = write_lef(build(tmp_path / "a.gds"), "crdl_t", PINS, tmp_path / "a.lef")
    reordered = dict(reversed(list(PINS.items())))
    two = write_lef(build(tmp_path / "b.gds"), "crdl_t", reordered, tmp_path / "b.lef")
    assert one.read_bytes() == two.read_bytes()


def test_klayout_reads_back_labelled_metal1(tmp_path):
    out = write_lef(build(tmp_path / "t.gds"), "crdl_t", PINS, tmp_path / "t.lef")
    options = db.LoadLayoutOptions()
    options.lefdef_config.pin_property_name = 1
    layout = db.Layout()
    layout.read(str(out), options)
    top = layout.cell("crdl_t")
    got = {}
    for shape in top.shapes(layout.find_layer(db.LayerInfo("Metal1.PIN"))).each():
        got.setdefault(shape.property(1), db.Region()).insert(shape.polygon)
    m1 = region(layouts.boxes(CLEAN, "metal1")).merged()
    for name, x, y in layouts.labels(CLEAN, "metal1"):
        want = db.Region([p for p in m1.each() if p.inside(db.Point(x, y))])
        assert (got[name] ^ want).is_empty(), name
    pins = db.Region()
    for pin in got.values():
        pins += pin
    obs = db.Region(top.begin_shapes_rec(layout.find_layer(db.LayerInfo("Metal1.OBS"))))
    assert ((pins + obs) ^ m1).is_empty()


def test_metal2_label_gives_metal2_pin(tmp_path):
    gds = build(tmp_path / "t.gds", variant("pin_a_on_metal2.toml"))
    text = write_lef(gds, "crdl_t", PINS, tmp_path / "t.lef").read_text()
    shapes = lef_shapes(text)
    # the Metal1 under the labelled strip's Via1 stays OBS, as does A's unlabelled column
    assert shapes["PIN A"] == {"Metal2": [(200, 2500, 1300, 2700)]}
    assert "Metal2" not in shapes["OBS"]
    assert shapes["OBS"]["Metal1"] == [(310, 1520, 625, 1850), (330, 2200, 590, 3300)]


def test_pin_holds_the_metal2_its_net_reaches_through_via1(tmp_path):
    gds = build(tmp_path / "t.gds", variant("pin_y_through_via1.toml"))
    shapes = lef_shapes(write_lef(gds, "crdl_t", PINS, tmp_path / "t.lef").read_text())
    assert shapes["PIN Y"] == {"Metal1": [(855, 610, 1085, 3175)], "Metal2": [(200, 2500, 1300, 2700)]}
    assert shapes["OBS"] == {"Metal1": [(330, 2200, 590, 3300)]} | VIAS_Y


# The cut under the Metal2 strip and Y's second one
VIAS_Y = {"Via1": [(365, 2505, 555, 2695), (885, 2505, 1075, 2695)]}


def test_every_via1_cut_is_obs(tmp_path):
    # a block's router must keep its own Via1 at V1.b from the cell's, those of a pin's net too
    gds = build(tmp_path / "t.gds", variant("pin_y_through_via1.toml"))
    shapes = lef_shapes(write_lef(gds, "crdl_t", PINS, tmp_path / "t.lef").read_text())
    assert {k: v for k, v in shapes["OBS"].items() if k == "Via1"} == VIAS_Y
    assert all("Via1" not in layers for block, layers in shapes.items() if block.startswith("PIN"))


def test_l_shaped_pin_decomposes_exactly(tmp_path):
    spec = variant("l_shaped_pin_y.toml")
    l_shape = spec["metal1"]["y"]
    gds = build(tmp_path / "t.gds", spec)
    rects = lef_shapes(write_lef(gds, "crdl_t", PINS, tmp_path / "t.lef").read_text())["PIN Y"]["Metal1"]
    assert len(rects) > 1
    polygon = region(l_shape).merged()
    assert sum((r - l) * (t - b) for l, b, r, t in rects) == polygon.area()
    assert (region(rects) ^ polygon).is_empty()


# FAILING CELLS
FAILURES = {
    "missing GDS": (None, "GDS not found"),
    "unreadable GDS": ("unreadable_gds.bin", "cannot read GDS"),
    "cell not in GDS": ("cell_not_in_gds.toml", "cell crdl_t not in"),
    "no prBoundary": ("no_prboundary.toml", "no prBoundary"),
    "port without label": ("port_without_label.toml", "port B has no label"),
    "label over no Metal1": ("label_over_no_metal1.toml", "has no Metal1 under it"),
    "label names no port": ("label_names_no_port.toml",
                            "label n1 at (0.45, 2.5) on Metal1 names no port"),
    "short on Metal1": ("short_on_metal1.toml", "short: labels A and Y"),
    "short through Via1": ("short_through_via1.toml", "short: labels A and Y"),
    "width off site grid": ("width_off_site_grid.toml",
                            "width 1.5 is not a multiple of the site width 0.48"),
    "height not row": ("height_not_row.toml", "height 3.9 is not the row height 3.78"),
    "unknown direction": ("unknown_direction.toml", "direction IN is not"),
}


def failing_input(tmp_path, name):
    if name is None:
        return tmp_path / "none.gds", PINS
    if name.endswith(".bin"):
        return CASES / name, PINS
    spec = variant(name)
    return build(tmp_path / "t.gds", spec), spec["pins"]


@pytest.mark.parametrize("case", FAILURES)
def test_failure_raises_and_leaves_no_lef(tmp_path, case):
    name, message = FAILURES[case]
    gds, pins = failing_input(tmp_path, name)
    out = tmp_path / "t.lef"
    out.write_text("stale\n")
    with pytest.raises(LefError, match=re.escape(message)):
        write_lef(gds, "crdl_t", pins, out)
    assert not out.exists()
    assert not (tmp_path / "t.lef.tmp").exists()


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "yacrdl.lef", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True)


def test_command_line(tmp_path):
    gds, out = build(tmp_path / "t.gds"), tmp_path / "t.lef"
    done = run_cli(gds, "crdl_t", "--pins", "A:INPUT Y:OUTPUT VDD:POWER VSS:GROUND", "-o", out)
    assert done.returncode == 0, done.stderr
    assert out.read_bytes() == write_lef(gds, "crdl_t", PINS, tmp_path / "api.lef").read_bytes()
    done = run_cli(gds, "crdl_t", "--pins", "A:INPUT Y:OUTPUT VDD:POWER", "-o", out)
    assert done.returncode == 1
    assert done.stderr == "yacrdl.lef: error: label VSS at (0.7, 0) on Metal1 names no port in the pin list\n"
    assert not out.exists()
    done = run_cli(gds, "crdl_t", "--pins", "A", "-o", out)
    assert done.returncode == 1 and done.stderr.count("\n") == 1


def test_openroad_reads_lef_after_kit(tmp_path):
    # A missing openroad or kit LEF fails this test; it is never skipped.
    assert shutil.which("openroad"), "openroad is not on PATH"
    assert (KIT_LEF / "sg13g2_tech.lef").is_file(), f"{KIT_LEF} has no sg13g2_tech.lef"
    out = write_lef(build(tmp_path / "t.gds"), "crdl_t", PINS, tmp_path / "t.lef")
    # The kit's cell LEF defines SITE CoreSite; its tech LEF does not.
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {KIT_LEF / 'sg13g2_tech.lef'}\n"
                      f"read_lef {KIT_LEF / 'sg13g2_stdcell.lef'}\n"
                      f"read_lef {out}\n")
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)],
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    # OpenROAD reports an undefined layer or site as a WARNING with "error:" in it.
    assert "[ERROR" not in log and "[WARNING" not in log and "error" not in log.lower(), log
    assert f"LEF file: {out}, created 1 library cells" in log


# ROW SITE FROM THE TEMPLATE
def test_site_name_and_width_come_from_the_template(tmp_path):
    text = write_lef(build(tmp_path / "t.gds"), "crdl_t", PINS, tmp_path / "t.lef",
                     CASES / "site_0p72.template.toml").read_text()
    assert "  SIZE 1.44 BY 3.78 ;\n  SYMMETRY X Y ;\n  SITE WideSite ;\n" in text


@pytest.mark.parametrize("name, message", [
    ("site_0p96.template.toml", "width 1.44 is not a multiple of the site width 0.96"),
    ("site_no_height.template.toml", "[site] needs name, width and height"),
    ("no_such.template.toml", "template not found"),
    ("../template/not_valid_toml.toml", "not valid TOML"),
])
def test_template_site_that_does_not_fit_fails(tmp_path, name, message):
    with pytest.raises(LefError, match=re.escape(message)):
        write_lef(build(tmp_path / "t.gds"), "crdl_t", PINS, tmp_path / "t.lef", CASES / name)
    assert not (tmp_path / "t.lef").exists()
