"""Placement at the kit's gate pitches, the gate-contact lines and the mends after routing."""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from test_layout import CASES, SIZED, project, hand_sized, use_case  # noqa: F401
from yacrdl.layout import fallback
from yacrdl.layout.route import Box


def chains(gen, kind):
    """The placed devices of one row, grouped by diffusion: a new group where the Activ boxes part."""
    y1 = gen.row_limits(kind, gen.row_hv(kind))[0]
    activ = sorted((b.x1, b.x2) for layer, b in gen.fixed if layer == "Activ" and b.y1 == y1)
    out, last = [], None
    for p in sorted(gen.placed[kind], key=lambda p: p.xg):
        box = next(a for a in activ if a[0] <= p.xg <= a[1])
        if last is None or box[0] > last:
            out.append([])
        out[-1].append(p.dev.name)
        last = box[1]
    return out


def test_unequal_widths_share_a_diffusion_through_a_notch(project):
    # The committed point's NMOS sense chain holds 0.69, 0.38, 0.69, 0.48, 0.4, 0.78, 0.78 and 0.3 um
    # devices; only the two nets that do not meet (MN9's CKB and MNA's X) part the row.
    gen = fallback.generator(SIZED, "cells/crdl_xor2/layout.toml")
    fallback.place(gen)
    assert chains(gen, "n") == [["XMN2", "XMN1", "XMN3", "XMN4", "XMN5", "XMN6", "XMN7", "XMN9"],
                                ["XMNA", "XMND", "XMNC", "XMNB"]]
    widths = {nm for (layer, b) in gen.fixed if layer == "Activ" for nm in [b.y2 - b.y1]}
    assert len(widths) > 3


def test_a_notch_the_rules_forbid_breaks_the_chain_there_only(project, monkeypatch):
    # With Act.c past the contacted gap less Gat.d no notch fits: every change of width parts the chain,
    # and devices of one width stay together.
    rules = fallback.kit_rules()
    monkeypatch.setattr(fallback, "kit_rules", lambda: dict(rules, Act_c=rules["Cnt_a"] + 2 * rules["Cnt_f"]))
    gen = fallback.generator(SIZED, "cells/crdl_xor2/layout.toml")
    fallback.place(gen)
    for chain in chains(gen, "n"):
        assert len({next(d.w for d in gen.cell.devices if d.name == n) for n in chain}) == 1, chain
    assert ["XMNA", "XMND", "XMNC", "XMNB"] in chains(gen, "n")
    assert ["XMN6", "XMN7"] in chains(gen, "n")


def test_notch_keeps_act_c_from_the_wider_gate_and_gat_d_from_the_narrower(project):
    gen = fallback.generator(SIZED, "cells/crdl_xor2/layout.toml")
    fallback.place(gen)
    k = gen.k
    activ = [b for layer, b in gen.fixed if layer == "Activ" and 400 < b.y1 < 600]
    for p in gen.placed["n"]:
        hl = fallback.nm(p.dev.l) // 2
        own = next(b for b in activ if b.x1 < p.xg < b.x2)
        for b in activ:
            if b is own or b.y2 == own.y2 or not (b.x2 == own.x1 or b.x1 == own.x2):
                continue
            edge = own.x1 if b.x2 == own.x1 else own.x2
            if b.y2 > own.y2:     # the neighbour is wider: its Activ starts past the step
                assert abs(edge - p.xg) - hl >= k["Gat_d"], p.dev.name
            else:
                assert abs(edge - p.xg) - hl >= k["Act_c"], p.dev.name


def test_only_an_internal_node_goes_without_a_contact(project):
    gen = fallback.generator(SIZED, "cells/crdl_xor2/layout.toml")
    fallback.place(gen)
    bare = sorted(c.net for kind in "np" for c in gen.columns[kind] if not c.contacted)
    assert bare == ["H"]


with open(CASES / "garbled_gate_pitch.toml", "rb") as f:
    GARBLED_PITCH = tomllib.load(f)


@pytest.mark.parametrize("value", ["0.38"] + list(GARBLED_PITCH.values()))
def test_a_garbled_gate_pitch_fails_with_the_key(project, value):
    text = Path("tech/template.toml").read_text()
    text = text.replace("[gate_pitch.thick]\ncontacted_gap = 0.38", f"[gate_pitch.thick]\ncontacted_gap = {value}")
    Path("tech/template.toml").write_text(text)
    if value == "0.38":
        assert fallback.fit(SIZED, "cells/crdl_xor2/layout.toml") > 0
        return
    with pytest.raises(fallback.LayoutError, match=r"\[gate_pitch.thick\] contacted_gap is"):
        fallback.fit(SIZED, "cells/crdl_xor2/layout.toml")


def test_a_missing_gate_pitch_table_fails(project):
    text = Path("tech/template.toml").read_text()
    start = text.index("[gate_pitch.thin]")
    end = text.index("[", start + 5)
    Path("tech/template.toml").write_text(text[:start] + text[end:])
    with pytest.raises(fallback.LayoutError, match=r"no \[gate_pitch.thin\]"):
        fallback.fit(SIZED, "cells/crdl_xor2/layout.toml")


def test_gate_contacts_of_an_uncontacted_pair_keep_gatpoly_b(project):
    # MN6 and MN7 sit 0.31 um apart on H; a contact of 0.3 um GatPoly each must move along a jog.
    gen = fallback.generator(SIZED, "cells/crdl_xor2/layout.toml")
    fallback.place(gen)
    k = gen.k
    pads = sorted(x for name, (x, y) in gen.pad.items() if y == gen.gate_y["n"])
    half = k["Cnt_a"] // 2 + k["Cnt_d"]
    assert all(b - a >= 2 * half + k["Gat_b"] for a, b in zip(pads, pads[1:]))


def test_pmos_gate_contacts_keep_m1_b_from_the_vdd_columns(project):
    gen = fallback.generator(SIZED, "cells/crdl_xor2/layout.toml")
    fallback.place(gen)
    k = gen.k
    vdd = [c.x for c in gen.columns["p"] if c.net == "VDD"]
    above = [x for name, (x, y) in gen.pad.items() if y == gen.gate_y["p_above"]]
    assert above and all(abs(x - v) >= k["Cnt_a"] + k["M1_b"] for x in above for v in vdd)


def test_route_failure_names_the_nets(project, capsys):
    from test_layout import gds_fails
    use_case("one_route_round.placement.toml")
    err = gds_fails(capsys)
    assert "cannot route crdl_xor2_1" in err and "nets ['" in err


# MENDS AFTER ROUTING
AREA, SPACE, WIDTH = 90000, 180, 160


def region(*boxes):
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*b))
    return r


def test_a_piece_just_under_the_least_area_is_lengthened():
    piece = region((0, 0, 160, 560))          # 89600 nm2
    out, short = fallback._least_area(piece, AREA, SPACE, [], WIDTH)
    assert not short and out.area() >= AREA
    assert out.width_check(WIDTH).is_empty()


def test_a_piece_at_the_least_area_is_left_alone():
    piece = region((0, 0, 160, 570))          # 91200 nm2
    out, short = fallback._least_area(piece, AREA, SPACE, [], WIDTH)
    assert not short and out.area() == piece.area()


def test_a_boxed_in_piece_stays_short():
    piece = region((0, 0, 160, 260))
    walls = [Box(-400, -400, 560, -179), Box(-400, 439, 560, 800), Box(-400, -400, -179, 800),
             Box(339, -400, 560, 800)]
    out, short = fallback._least_area(piece, AREA, SPACE, walls, WIDTH)
    assert len(short) == 1 and out.area() == piece.area()


def test_lengthening_keeps_the_spacing_either_side():
    # Room below only: the piece grows down and never comes within M1.b of the wall above.
    piece = region((0, 0, 160, 260))
    wall_above = Box(-500, 440, 700, 900)
    for walls in ([wall_above], [Box(-500, -900, 700, -180), Box(-500, 640, 700, 900)]):
        out, short = fallback._least_area(piece, AREA, SPACE, walls, WIDTH)
        assert not short
        grown = [Box(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in out.each())]
        assert all(g.dist(w) >= SPACE for g in grown for w in walls)


def test_a_neck_of_two_wires_a_step_apart_is_filled():
    neck = region((0, 0, 300, 200), (300, 10, 600, 190), (600, 0, 900, 200))
    assert not neck.width_check(200).is_empty()
    out = fallback._widen_necks(neck, 200, 210, [])
    assert out.width_check(200).is_empty()
    assert all(v % 5 == 0 for p in out.each() for pt in p.each_point_hull() for v in (pt.x, pt.y))


def test_a_neck_beside_another_net_is_left_for_the_drc():
    neck = region((0, 0, 300, 200), (300, 10, 600, 190), (600, 0, 900, 200))
    out = fallback._widen_necks(neck, 200, 210, [Box(300, 200 + 205, 600, 600)])
    assert not out.width_check(200).is_empty()


def test_a_staircase_of_two_pads_is_buried():
    # two Metal2 pads meeting a step apart leave corners 209.9 nm apart across the step
    stair = region((2445, 2950, 2735, 3150), (2570, 3150, 2780, 3195), (2735, 2990, 2945, 3080),
                   (2780, 3080, 2980, 3325))
    assert not stair.merged().notch_check(SPACE + 30).is_empty()
    out = fallback._fill_notches(stair.merged(), SPACE + 30, [])
    assert out.notch_check(SPACE + 30).is_empty()


def test_a_staircase_beside_another_net_is_left_for_the_drc():
    stair = region((2445, 2950, 2735, 3150), (2570, 3150, 2780, 3195), (2735, 2990, 2945, 3080),
                   (2780, 3080, 2980, 3325))
    out = fallback._fill_notches(stair.merged(), SPACE + 30, [Box(2900, 2700, 3100, 2800)])
    assert not out.notch_check(SPACE + 30).is_empty()


def test_metal2_pins_naming_no_signal_port_fails(project):
    conf = Path("cells/crdl_xor2/layout.toml")
    conf.write_text(conf.read_text().replace('metal2_pins = ["A"', 'metal2_pins = ["VDD", "A"'))
    with pytest.raises(fallback.LayoutError, match="VDD, which is not a signal port"):
        fallback.generator(SIZED, conf)


def test_metal2_pins_that_is_no_list_fails(project):
    conf = Path("cells/crdl_xor2/layout.toml")
    text = conf.read_text()
    start = text.index("metal2_pins")
    conf.write_text(text[:start] + 'metal2_pins = "A"\n')
    with pytest.raises(fallback.LayoutError, match="must be a list"):
        fallback.generator(SIZED, conf)


def test_a_dent_in_a_wire_is_filled():
    dented = region((0, 0, 1000, 200), (0, 200, 300, 210), (470, 200, 1000, 210))
    assert not dented.merged().notch_check(SPACE + 30).is_empty()
    out = fallback._fill_notches(dented.merged(), SPACE + 30, [])
    assert out.notch_check(SPACE + 30).is_empty()
    assert out.area() == 1000 * 210


@pytest.mark.parametrize("value", [120, "250", -100])
def test_a_least_spread_not_among_the_widths_fails(project, value):
    conf = Path("cells/crdl_xor2/layout.toml")
    text = conf.read_text()
    start = text.index("least_spread_nm")
    conf.write_text(text[:start] + f"least_spread_nm = {value!r}\n".replace("'", '"'))
    with pytest.raises(fallback.LayoutError, match="least_spread_nm is"):
        fallback.build(SIZED, conf, Path("build/gds/t.gds"))
