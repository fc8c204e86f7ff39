"""LEF abstract from GDS: text, determinism, read-back, failures, OpenROAD."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from yacrdl.lef import LefError, write_lef

REPO = Path(__file__).resolve().parents[1]
KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"  # an unset PDK_ROOT fails below
PINS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "POWER", "VSS": "GROUND"}

# A clean cell, in nm: rails, VSS finger, pins A and Y, one Metal1 and one Metal2 OBS shape.
CLEAN = {
    "width": 1440,
    "height": 3780,
    "m1": [(0, -220, 1440, 220), (0, 3560, 1440, 4000), (330, -220, 590, 1210),
           (310, 1520, 625, 1850), (855, 610, 1085, 3175), (330, 2200, 590, 3300)],
    "m2": [(200, 2500, 1300, 2700)],
    "via1": [(365, 2505, 555, 2695)],
    "m1_labels": [("VSS", 700, 0), ("VDD", 700, 3780), ("A", 450, 1680), ("Y", 970, 2000)],
    "m2_labels": [],
}


def build(path, cell="crdl_t", boundary=True, **change):
    spec = {**CLEAN, **change}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    if boundary:
        top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, spec["width"], spec["height"]))
    for key, layer in (("m1", (8, 0)), ("m2", (10, 0)), ("via1", (19, 0))):
        for box in spec[key]:
            top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    for key, layer in (("m1_labels", (8, 25)), ("m2_labels", (10, 25))):
        for text, x, y in spec[key]:
            top.shapes(layout.layer(*layer)).insert(db.Text(text, x, y))
    layout.write(str(path))
    return path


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
            "    LAYER Metal2 ;\n      RECT 0.2 2.5 1.3 2.7 ;\n  END\nEND crdl_t\n\nEND LIBRARY\n") in text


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
    m1 = region(CLEAN["m1"]).merged()
    for name, x, y in CLEAN["m1_labels"]:
        want = db.Region([p for p in m1.each() if p.inside(db.Point(x, y))])
        assert (got[name] ^ want).is_empty(), name
    pins = db.Region()
    for pin in got.values():
        pins += pin
    obs = db.Region(top.begin_shapes_rec(layout.find_layer(db.LayerInfo("Metal1.OBS"))))
    assert ((pins + obs) ^ m1).is_empty()


def test_metal2_label_gives_metal2_pin(tmp_path):
    gds = build(tmp_path / "t.gds", m2_labels=[("A", 700, 2600)],
                m1_labels=[("VSS", 700, 0), ("VDD", 700, 3780), ("Y", 970, 2000)])
    text = write_lef(gds, "crdl_t", PINS, tmp_path / "t.lef").read_text()
    shapes = lef_shapes(text)
    assert shapes["PIN A"] == {"Metal2": [(200, 2500, 1300, 2700)]}
    assert "Metal2" not in shapes["OBS"]
    assert (310, 1520, 625, 1850) in shapes["OBS"]["Metal1"]


def test_l_shaped_pin_decomposes_exactly(tmp_path):
    l_shape = [(855, 610, 1085, 3175), (855, 610, 1300, 900), (600, 2900, 1085, 3175)]
    m1 = CLEAN["m1"][:4] + l_shape
    gds = build(tmp_path / "t.gds", m1=m1, via1=[], m2=[])
    rects = lef_shapes(write_lef(gds, "crdl_t", PINS, tmp_path / "t.lef").read_text())["PIN Y"]["Metal1"]
    assert len(rects) > 1
    polygon = region(l_shape).merged()
    assert sum((r - l) * (t - b) for l, b, r, t in rects) == polygon.area()
    assert (region(rects) ^ polygon).is_empty()


def _short_through_via1(tmp_path):
    m2 = [(310, 1600, 1085, 1800)]
    via1 = [(350, 1620, 540, 1780), (870, 1620, 1060, 1780)]
    return build(tmp_path / "t.gds", m2=m2, via1=via1), PINS


FAILURES = {
    "missing GDS": (lambda p: (p / "none.gds", PINS), "GDS not found"),
    "unreadable GDS": (lambda p: ((p / "t.gds").write_bytes(b"not a gds") and p / "t.gds", PINS),
                       "cannot read GDS"),
    "cell not in GDS": (lambda p: (build(p / "t.gds", cell="other"), PINS), "cell crdl_t not in"),
    "no prBoundary": (lambda p: (build(p / "t.gds", boundary=False), PINS), "no prBoundary"),
    "port without label": (lambda p: (build(p / "t.gds"), {**PINS, "B": "INPUT"}),
                           "port B has no label"),
    "label over no Metal1": (lambda p: (build(p / "t.gds", m1_labels=CLEAN["m1_labels"] + [("A", 1300, 1000)]),
                                        PINS), "has no Metal1 under it"),
    "label names no port": (lambda p: (build(p / "t.gds", m1_labels=CLEAN["m1_labels"] + [("n1", 450, 2500)]),
                                       PINS), "label n1 at (0.45, 2.5) on Metal1 names no port"),
    "short on Metal1": (lambda p: (build(p / "t.gds", m1_labels=CLEAN["m1_labels"] + [("Y", 450, 1600)]),
                                   PINS), "short: labels A and Y"),
    "short through Via1": (_short_through_via1, "short: labels A and Y"),
    "width off site grid": (lambda p: (build(p / "t.gds", width=1500), PINS),
                            "width 1.5 is not a multiple of the site width 0.48"),
    "height not row": (lambda p: (build(p / "t.gds", height=3900), PINS),
                       "height 3.9 is not the row height 3.78"),
    "unknown direction": (lambda p: (build(p / "t.gds"), {**PINS, "A": "IN"}), "direction IN is not"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failure_raises_and_leaves_no_lef(tmp_path, case):
    make, message = FAILURES[case]
    gds, pins = make(tmp_path)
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
