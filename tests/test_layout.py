import filecmp
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from yacrdl import cli
from yacrdl.netlist import sized_text

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests/cases/layout"
CELL = "crdl_xor2_1"
HAND = Path("cells/crdl_xor2/crdl_xor2.cdl")
SIZED = Path("cells/crdl_xor2/crdl_xor2_1.cdl")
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


def use_case(name):
    """Put a case file in place of the project file it stands for: a CDL, or the kind its second suffix names."""
    case = CASES / name
    kind = case.suffixes[-2] if case.suffix == ".toml" else case.suffix
    if kind == ".cdl":
        shutil.copy(case, SIZED)
    elif kind == ".sizes":
        with case.open("rb") as f:
            sizes = {device: tuple(wl) for device, wl in tomllib.load(f).items()}
        SIZED.write_text(sized_text(HAND, CELL, sizes, source=f"the sizes of {name}"))
    elif kind in (".layout", ".placement"):
        shutil.copy(case, Path("cells/crdl_xor2", kind[1:] + ".toml"))
    else:
        raise ValueError(f"{name}: no project file of kind {kind}")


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


# Bad inputs: case files, what the one-line error must say
BAD = {
    "unknown_model": (["../netlist/unknown_model.cdl"], "unknown device model 'sg13_lv_nmosx'"),
    "missing_pin": (["missing_pin.layout.toml"], "missing ['Y']"),
    "extra_pin": (["extra_pin.layout.toml"], "extra ['EI']"),
    "unplaced_device": (["unplaced_device.placement.toml"], "cannot place ['XMN7']"),
    "too_narrow_for_a_contact": (["too_narrow_for_a_contact.sizes.toml"],
                                 "cannot place XMNA: W 0.2 um leaves no room for a contact"),
    "empty_pmos_row": (["empty_pmos_row.placement.toml"], "the placement's pmos row is empty"),
    "one_route_round": (["one_route_round.placement.toml"], "cannot route crdl_xor2_1"),
    "pmos_in_nmos_row": (["pmos_in_nmos_row.placement.toml"], "XMP2 is a sg13_hv_pmos placed in the nmos row"),
    # One router round keeps the case short; placement refuses the width first.
    "hv_pmos_past_row_limit": (["hv_pmos_past_row_limit.sizes.toml", "one_route_round.placement.toml"],
                               "W 0.54 um is over the 0.535 um the row allows"),
    # The header is thin-oxide, but it shares the PMOS row with the thick-oxide devices (DR-21)
    "header_past_row_limit": (["header_past_row_limit.sizes.toml", "one_route_round.placement.toml"],
                              "cannot place XMP7A: W 0.54 um is over the 0.535 um the row allows"),
    "unknown_device": (["unknown_device.placement.toml"], "placement names XMP10, which is not a device"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_stops_gds(project, capsys, case):
    files, says = BAD[case]
    for name in files:
        use_case(name)
    assert says in gds_fails(capsys)


@pytest.mark.parametrize("case", ["hv_pmos_at_row_limit.sizes.toml", "header_at_row_limit.sizes.toml"])
def test_pmos_at_the_row_limit_is_placed(project, capsys, case):
    # 0.535 um: the gate contacts above the row keep a via's Metal1 M1.e below the VDD rail. Placement
    # passes; one router round may not finish, which must end in the router's own one-line error.
    use_case(case)
    use_case("one_route_round.placement.toml")
    rc = cli.main(["gds", CELL])
    err = capsys.readouterr().err
    assert rc == 0 or (err.count("\n") == 1 and "cannot route" in err), err


def hand_sized():
    SIZED.write_text(sized_text(HAND, CELL, source="hand sizes"))


def test_thin_oxide_pmos_sit_beside_thick_oxide_ones_thickgateox_apart(project):
    from yacrdl.layout import fallback
    hand_sized()
    gen = fallback.generator(SIZED, "cells/crdl_xor2/layout.toml")
    fallback.place(gen)
    k = gen.k
    activ = sorted((b.x1, b.x2) for layer, b in gen.fixed
                   if layer == "Activ" and b.y1 > gen.t["nwell_y"][0] and b.y2 < gen.t["tie_top"][0])
    thick = gen.hv_chains
    thin = [a for a in activ if not any(t1 <= a[0] and a[1] <= t2 for t1, t2 in thick)]
    assert thick and thin
    # TGO.a + TGO.b from every thick-oxide Activ to every thin-oxide one, and no ThickGateOx over a thin one
    for t1, t2 in thick:
        for n1, n2 in thin:
            assert n1 - t2 >= k["TGO_a"] + k["TGO_b"] or t1 - n2 >= k["TGO_a"] + k["TGO_b"]
    tgo = [b for layer, b in gen.fixed if layer == "ThickGateOx"]
    for n1, n2 in thin:
        assert all(n2 <= b.x1 - k["TGO_b"] or n1 >= b.x2 + k["TGO_b"] for b in tgo)


def test_a_thin_oxide_device_between_thick_oxide_regions_that_would_merge_is_refused(project, monkeypatch):
    # With the kit's TGO.e the regions on either side of the restore pair stay apart and it is placed;
    # with a TGO.e wider than the gap, merging them would make the pair thick-oxide, so it is refused.
    from yacrdl.layout import fallback
    hand_sized()
    use_case("thin_between_thick.placement.toml")
    assert fallback.fit(SIZED, "cells/crdl_xor2/layout.toml") > 0
    rules = fallback.kit_rules()
    monkeypatch.setattr(fallback, "kit_rules", lambda: dict(rules, TGO_e=5000))
    with pytest.raises(fallback.LayoutError, match=r"cannot place \['XMP5', 'XMP6'\]: thin-oxide devices between"):
        fallback.fit(SIZED, "cells/crdl_xor2/layout.toml")


def test_devices_a_sized_cdl_leaves_out_are_skipped_but_no_other(project):
    from yacrdl.layout import fallback
    # the hand sizes with the restore none: MP5 to MP7B and MN8 are left out
    SIZED.write_text(sized_text(HAND, CELL, {d: None for d in ("XMP5", "XMP6", "XMP7A", "XMP7B", "XMN8")},
                                source="hand sizes, restore none"))
    assert "XMP5" not in SIZED.read_text()
    assert fallback.fit(SIZED, "cells/crdl_xor2/layout.toml") > 0
    text = Path("cells/crdl_xor2/placement.toml").read_text().replace('optional = ["XMP5", ', 'optional = [')
    Path("cells/crdl_xor2/placement.toml").write_text(text)
    with pytest.raises(fallback.LayoutError, match="placement names XMP5, which is not a device"):
        fallback.fit(SIZED, "cells/crdl_xor2/layout.toml")


@pytest.fixture(scope="module")
def full_build(tmp_path_factory):
    """One build of crdl_xor2_1 (about 2 min, mostly routing): the exit codes of gds and lef, and the root."""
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


def test_every_listed_pin_holds_metal2_of_the_least_area(full_build):
    root, _ = full_build
    with open(root / "cells/crdl_xor2/layout.toml", "rb") as f:
        listed = tomllib.load(f)["metal2_pins"]
    assert listed
    layout = db.Layout()
    layout.read(str(root / GDS))
    top = layout.top_cell()
    m1 = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    m2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()
    via = db.Region(top.begin_shapes_rec(layout.layer(19, 0)))
    labels = {s.text.string: db.Point(s.text.x, s.text.y) for s in top.shapes(layout.layer(8, 25)).each()}
    for port in listed:
        net_m1 = db.Region([p for p in m1.each() if p.inside(labels[port])])
        reached = m2.interacting(via.interacting(net_m1))
        assert any(p.area() >= 144000 for p in reached.each()), port
