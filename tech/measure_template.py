#!/usr/bin/env python3
"""Measure the SG13G2 standard-cell template from the kit and write tech/template.toml.

Every number comes from a kit file: the sg13g2_stdcell GDS, LEF and CDL, the
sg13g2_io GDS, the tech LEF, the KLayout layer properties and the DRC rule values.
Nothing is retyped.

    python3 tech/measure_template.py [--out tech/template.toml] [--gds PATH]
        [--lef PATH] [--tech-lef PATH] [--lyp PATH] [--rules PATH] [--cdl PATH]
        [--thick-gds PATH]
"""
import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

REF_CELL = "sg13g2_inv_1"
CHECK_CELLS = ("sg13g2_nand2_1", "sg13g2_buf_1")
KIT_FILES = {
    "gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "lyp": "libs.tech/klayout/tech/sg13g2.lyp",
    "rules": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "cdl": "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
    "thick_gds": "libs.ref/sg13g2_io/gds/sg13g2_io.gds",
}
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# Kit layer names (.lyp "name.purpose") the template uses.
LAYERS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing",
          "Metal1.pin", "Metal1.text", "Via1.drawing", "Metal2.drawing",
          "Metal2.pin", "Metal2.text", "NWell.drawing", "pSD.drawing",
          "ThickGateOx.drawing", "prBoundary.boundary")


class Fail(Exception):
    """A kit file is missing or lacks what the template needs (one-line message)."""


def need(ok, path, what):
    if not ok:
        raise Fail(f"{path}: {what}")


def read_text(path):
    need(Path(path).is_file(), path, "file not found")
    return Path(path).read_text(encoding="utf-8", errors="replace")


def read_layers(lyp):
    """Layer name -> (layer, datatype) from the kit's KLayout layer properties."""
    try:
        root = ET.fromstring(read_text(lyp))
    except ET.ParseError as e:
        raise Fail(f"{lyp}: not a KLayout layer properties file ({e})")
    found = {p.findtext("name"): p.findtext("source") for p in root.iter("properties")}
    layers = {}
    for name in LAYERS:
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (found.get(name) or "").strip())
        need(m, lyp, f"no layer {name}")
        layers[name] = (int(m.group(1)), int(m.group(2)))
    return layers


def read_rules(path):
    """DRC rule values (um) keyed by the deck's names (TGO_a, NW_c1, ...)."""
    try:
        rules = json.loads(read_text(path))["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise Fail(f"{path}: not a DRC rule value file (no drc_rules table)")
    for key in ("grid", "TGO_a", "TGO_b", "TGO_c", "TGO_d", "TGO_e", "TGO_f",
                "NW_c1", "Gat_a3", "Gat_a4", "Gat_b", "Gat_b1", "Cnt_a", "Cnt_f"):
        need(isinstance(rules.get(key), (int, float)), path, f"no rule value {key}")
    return rules


def read_site(lef):
    """(name, width, height) of the SITE defined in the cell LEF."""
    m = re.search(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", read_text(lef), re.M | re.S)
    need(m, lef, "no SITE definition")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
    need(size, lef, f"SITE {m.group(1)} has no SIZE")
    return m.group(1), float(size.group(1)), float(size.group(2))


def read_tracks(tech_lef):
    """Routing direction, pitch and offset of Metal1 and Metal2 from the tech LEF."""
    text, tracks = read_text(tech_lef), {}
    for metal in ("Metal1", "Metal2"):
        m = re.search(rf"^\s*LAYER\s+{metal}\s*$(.*?)^\s*END\s+{metal}\b", text, re.M | re.S)
        need(m, tech_lef, f"no LAYER {metal}")
        val = {k: re.search(rf"^\s*{k}\s+(\S+)\s*;", m.group(1), re.M)
               for k in ("DIRECTION", "PITCH", "OFFSET")}
        for k, v in val.items():
            need(v, tech_lef, f"LAYER {metal} has no {k}")
        tracks[metal] = (val["DIRECTION"].group(1), float(val["PITCH"].group(1)),
                         float(val["OFFSET"].group(1)))
    return tracks


def read_gds(gds, cells=(REF_CELL,) + CHECK_CELLS):
    need(Path(gds).is_file(), gds, "file not found")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise Fail(f"{gds}: not a readable GDS ({str(e).splitlines()[0]})")
    for name in cells:
        need(ly.has_cell(name), gds, f"no cell {name}")
    return ly


def read_sizes(lef):
    """Cell name -> (width, height) in um of every MACRO of the cell LEF."""
    sizes = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", read_text(lef), re.M | re.S):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(2), re.M)
        need(size, lef, f"MACRO {m.group(1)} has no SIZE")
        sizes[m.group(1)] = (float(size.group(1)), float(size.group(2)))
    need(sizes, lef, "no MACRO with a SIZE")
    return sizes


def read_cdl(cdl):
    """Cell name -> transistor count of every .SUBCKT of the kit CDL."""
    cells, cell = {}, None
    for no, raw in enumerate(read_text(cdl).splitlines(), 1):
        where, words = f"{cdl}:{no}", raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            need(cell is None, where, "a .SUBCKT inside another")
            need(len(words) >= 2, where, ".SUBCKT without a name")
            cell = words[1]
            need(cell not in cells, where, f"a second .SUBCKT {cell}")
            cells[cell] = 0
        elif head == ".ENDS":
            need(cell is not None, where, ".ENDS outside a .SUBCKT")
            cell = None
        elif head[0] in "MD" and cell is not None:
            nodes = 6 if head[0] == "M" else 4
            params = [w.split("=", 1) for w in words[nodes:]]
            need(len(words) > nodes and "=" not in "".join(words[:nodes])
                 and all(len(kv) == 2 and all(kv) for kv in params), where,
                 f"cannot read device line '{raw.strip()}'")
            need(head[0] == "D" or words[5] in KIT_MOS, where, f"unknown transistor model {words[5]}")
            mult = dict(params).get("m", "1")
            need(mult.isdigit() and int(mult) > 0, where, f"multiplier m={mult} is not a count")
            # A transistor counts m times and not once per finger (ng), to match how the
            # project's own CDLs count devices.
            if head[0] == "M":
                cells[cell] += int(mult)
        else:
            raise Fail(f"{where}: cannot read '{raw.strip()}'")
    need(cell is None, cdl, f".SUBCKT {cell} has no .ENDS")
    need(cells, cdl, "no .SUBCKT")
    return cells


def region(ly, cell, layers, name):
    return db.Region(cell.begin_shapes_rec(ly.layer(*layers[name]))).merged()


def boundary(ly, cell, layers):
    """prBoundary box; the template needs it at the origin."""
    pb = region(ly, cell, layers, "prBoundary.boundary")
    need(pb.count() == 1 and pb.is_box(), cell.name, "prBoundary is not one box")
    return pb.bbox()


def rails(ly, cell, layers, box):
    """{VSS, VDD: (y1, y2)} and x overhang of the Metal1.pin rails named by Metal1.text."""
    pins = region(ly, cell, layers, "Metal1.pin")
    m1 = region(ly, cell, layers, "Metal1.drawing")
    out = {}
    for t in cell.shapes(ly.layer(*layers["Metal1.text"])).each():
        if t.is_text() and t.text_string in ("VSS", "VDD"):
            pos = db.Point(t.text.x, t.text.y)
            hit = [p.bbox() for p in pins.each() if p.bbox().contains(pos)]
            need(len(hit) == 1, cell.name, f"no Metal1.pin under label {t.text_string}")
            b = hit[0]
            need(b.left <= box.left and b.right >= box.right, cell.name,
                 f"{t.text_string} rail is not full width")
            need((db.Region(b) - m1).is_empty(), cell.name,
                 f"{t.text_string} rail pin not covered by Metal1")
            out[t.text_string] = (b.bottom, b.top)
            out[t.text_string + "_overhang"] = overhang(b, box)
    need(len(out) == 4, cell.name, "VSS or VDD rail label missing")
    return out


def tie_strips(ly, cell, layers, box):
    """Full-width Activ tie strips, (bottom, top)."""
    strips = sorted((p.bbox() for p in region(ly, cell, layers, "Activ.drawing").each()
                     if p.bbox().left <= box.left and p.bbox().right >= box.right),
                    key=lambda b: b.bottom)
    need(len(strips) == 2, cell.name, "expected two full-width Activ tie strips")
    return strips


def tie_cont_x(ly, cell, layers, strips):
    """Left x of the Cont in the tie strips."""
    cont = region(ly, cell, layers, "Cont.drawing")
    xs = sorted({c.bbox().left for s in strips for c in cont.each() if c.bbox().inside(s)})
    need(len(xs) >= 2, cell.name, "fewer than two Cont in the tie strips")
    return xs  # the first two give the pitch: the strip of the reference cell is full


def overhang(b, box):
    """Extension of a shape beyond the (left, right) cell edges."""
    return box.left - b.left, b.right - box.right


def nwell(ly, cell, layers):
    """The one NWell box (PMOS region and VDD tie)."""
    nw = region(ly, cell, layers, "NWell.drawing")
    need(nw.count() == 1, cell.name, "NWell is not one shape")
    return nw.bbox()


def psd(ly, cell, layers, strips):
    """pSD boxes: the one over the VSS tie strip and the PMOS one above it."""
    boxes = sorted((p.bbox() for p in region(ly, cell, layers, "pSD.drawing").each()),
                   key=lambda b: b.bottom)
    need(len(boxes) == 2 and boxes[0].overlaps(strips[0]), cell.name,
         "expected pSD over the VSS tie and over the PMOS region")
    return boxes[1], boxes[0]


def pin_points(ly, cell, layers, tracks, dbu):
    """Track crossing (Metal2 x, Metal1 y) nearest each signal label, inside its pin."""
    (_, py, oy), (_, px, ox) = tracks["Metal1"], tracks["Metal2"]
    px, ox, py, oy = (round(v / dbu) for v in (px, ox, py, oy))
    on = lambda lo, hi, p, o: range(o + p * -(-(lo - o) // p), hi + 1, p)
    pins = region(ly, cell, layers, "Metal1.pin")
    out = {}
    for t in cell.shapes(ly.layer(*layers["Metal1.text"])).each():
        if not t.is_text() or t.text_string in ("VSS", "VDD"):
            continue
        pos = db.Point(t.text.x, t.text.y)
        hit = [p for p in pins.each() if p.inside(pos)]
        need(hit, cell.name, f"label {t.text_string} is not on a Metal1.pin")
        b = hit[0].bbox()
        pts = [db.Point(x, y) for x in on(b.left, b.right, px, ox)
               for y in on(b.bottom, b.top, py, oy) if hit[0].inside(db.Point(x, y))]
        need(pts, cell.name, f"pin {t.text_string} covers no track crossing")
        out[t.text_string] = min(pts, key=lambda p: (p.sq_distance(pos), p.x, p.y))
    need(out, cell.name, "no signal pin labels on Metal1.text")
    return out


def template(ly, cell, layers, tracks, site_w):
    """All per-cell measurements, in database units."""
    box = boundary(ly, cell, layers)
    need(box.left == 0 and box.bottom == 0, cell.name, "prBoundary not at the origin")
    need(box.width() % round(site_w / ly.dbu) == 0, cell.name, "width not a site multiple")
    strips = tie_strips(ly, cell, layers, box)
    nw = nwell(ly, cell, layers)
    pmos, tie = psd(ly, cell, layers, strips)
    return {
        "box": box, "rails": rails(ly, cell, layers, box), "strips": strips,
        "strip_overhang": overhang(strips[0], box),
        "cont_x": tie_cont_x(ly, cell, layers, strips),
        "nwell": nw, "nwell_overhang": overhang(nw, box),
        "psd_pmos": pmos, "psd_tie": tie, "psd_overhang": overhang(pmos, box),
        "pins": pin_points(ly, cell, layers, tracks, ly.dbu),
    }


def same(ref, other, name):
    """Another kit cell must agree with the reference on every template row."""
    rows = lambda t: {
        "rails": t["rails"], "height": t["box"].height(),
        "tie Activ y": [(s.bottom, s.top) for s in t["strips"]],
        "NWell": (t["nwell"].bottom, t["nwell"].top, t["nwell_overhang"]),
        "pSD y": [(b.bottom, b.top) for b in (t["psd_pmos"], t["psd_tie"])]}
    for key, want in rows(ref).items():
        need(rows(other)[key] == want, name, f"{key} differs from {REF_CELL}")
    first, pitch = ref["cont_x"][0], ref["cont_x"][1] - ref["cont_x"][0]
    need(all((x - first) % pitch == 0 for x in other["cont_x"]), name,
         f"tie Cont off the {REF_CELL} Cont grid")


def kit_side_distances(ly, layers, site_w):
    """Smallest distance of Activ and of gate (GatPoly over Activ) to a side edge, over
    every kit cell with a prBoundary, between its tie strips; also checks each such
    cell sits at the origin and is whole sites wide. Returns (Activ, gate, cells)."""
    act, gate, cells = [], [], 0
    for cell in ly.each_cell():
        pb = region(ly, cell, layers, "prBoundary.boundary")
        if pb.is_empty():
            continue
        cells += 1
        b = pb.bbox()
        need(b.left == 0 and b.bottom == 0 and b.width() % round(site_w / ly.dbu) == 0,
             cell.name, "prBoundary not at the origin or not whole sites wide")
        strips = tie_strips(ly, cell, layers, b)
        band = db.Region(db.Box(b.left, strips[0].top, b.right, strips[1].bottom))
        a = region(ly, cell, layers, "Activ.drawing") & band
        for r, out in ((a, act), (a & region(ly, cell, layers, "GatPoly.drawing"), gate)):
            if not r.is_empty():
                out.append(min(r.bbox().left - b.left, b.right - r.bbox().right))
    need(act and gate, ly.cell(REF_CELL).name, "no kit Activ or gate found")
    return min(act), min(gate), cells


def thick_oxide(rules, t, site_w, act_side, gate_side, dbu):
    """DR-9 ThickGateOx limits in nm from the rule values and the measured template
    (SG13G2 Layout Rules, sections 5.1, 5.7 and 5.8). A minimum is rounded up and a
    maximum down to the rule grid."""
    nm = {k: round(v * 1000) for k, v in rules.items() if isinstance(v, (int, float))}
    g = nm["grid"]
    up, down = (lambda v: -(-v // g) * g), (lambda v: v // g * g)
    u = lambda v: round(v * dbu * 1000)  # database units -> nm
    r = lambda *k: {n.replace("_", ".", 1): nm[n] for n in k}  # deck name -> manual name
    height, vdd_tie = u(t["box"].height()), u(t["strips"][1].bottom)
    nwell, site = u(t["nwell"].bottom), round(site_w * 1000)
    half_e = up(-(-nm["TGO_e"] // 2))
    # Side: TGO.e/2 against a mirrored hv neighbour; TGO.b / TGO.d against the closest
    # Activ / lv gate of any abutting kit cell. The largest wins.
    side = max(half_e, nm["TGO_b"] - u(act_side), nm["TGO_d"] - u(gate_side), 0)
    # Top: TGO.e/2 against the row flipped about VDD (mirror at y = height); TGO.b to
    # the VDD tie Activ. The smallest wins.
    top = min(down(height - half_e), vdd_tie - nm["TGO_b"])
    # hv PMOS finger: NWell encloses P+Activ inside ThickGateOx by NW.c1 (bottom edge);
    # at the top edge ThickGateOx extends over Activ by TGO.a and over the gate (whose edge
    # there is the Activ's) by TGO.c; the larger wins.
    lo, hi = nwell + nm["NW_c1"], top - max(nm["TGO_a"], nm["TGO_c"])
    # Cell width: the ThickGateOx left between both side insets is at least TGO.f.
    width = math.ceil((nm["TGO_f"] + 2 * side) / site) * site
    return {
        "side_inset_min": dict(
            value=side, rules=["TGO.e", "TGO.b", "TGO.d"],
            formula="max(TGO.e/2, TGO.b - kit_Activ_to_side_min, "
                    "TGO.d - kit_gate_to_side_min)",
            inputs={**r("TGO_e", "TGO_b", "TGO_d"), "kit_Activ_to_side_min": u(act_side),
                    "kit_gate_to_side_min": u(gate_side)},
            note=f"TGO.e asks to merge ThickGateOx closer than {fmt(nm['TGO_e'] / 1000)}; "
                 "the kit deck flags it as a space error, so each cell keeps TGO.e/2 "
                 "from its sides"),
        "top_max": dict(
            value=top, rules=["TGO.e", "TGO.b"],
            formula="min(height - TGO.e/2, VDD_tie_Activ_bottom - TGO.b)",
            inputs={**r("TGO_e", "TGO_b"), "height": height, "VDD_tie_Activ_bottom": vdd_tie}),
        "hv_pmos_finger_width_max": dict(
            value=hi - lo, rules=["NW.c1", "TGO.a", "TGO.c", "TGO.e", "TGO.b"],
            formula="(top_max - max(TGO.a, TGO.c)) - (NWell_bottom + NW.c1)",
            inputs={**r("NW_c1", "TGO_a", "TGO_c"), "NWell_bottom": nwell, "top_max": top},
            Activ_y=[lo, hi]),
        "hv_to_lv_gate_min": dict(
            value=nm["TGO_c"] + nm["TGO_d"], rules=["TGO.c", "TGO.d"],
            formula="TGO.c + TGO.d, GatPoly over Activ edge to edge",
            inputs=r("TGO_c", "TGO_d")),
        "hv_pmos_gate_length_min": dict(
            value=nm["Gat_a4"], rules=["Gat.a4"], formula="Gat.a4, 3.3 V PFET",
            inputs=r("Gat_a4")),
        "hv_nmos_gate_length_min": dict(
            value=nm["Gat_a3"], rules=["Gat.a3"], formula="Gat.a3, 3.3 V NFET",
            inputs=r("Gat_a3"),
            note="DR-9 named Gat.a4 for every hv gate; Gat.a4 is the 3.3 V PFET only, "
                 "the 3.3 V NFET (sg13_hv_nmos) needs Gat.a3"),
        "cell_width_min": dict(
            value=width, rules=["TGO.f", "TGO.e", "TGO.b", "TGO.d"],
            formula="ceil((TGO.f + 2 * side_inset_min) / site) * site",
            inputs={**r("TGO_f"), "side_inset_min": side, "site": site}),
    }


# GATE PITCHES

def boxes_region(boxes):
    """A region that keeps every box as given, so a filtered box can be found again."""
    r = db.Region()
    r.merged_semantics = False
    for b in boxes:
        r.insert(b)
    return r


def piece_of(pieces, box):
    """Index of the merged Activ piece holding a gate box."""
    centre = box.center()
    for i, piece in pieces.get((centre.x // 10000, centre.y // 10000), ()):
        if piece.inside(centre):
            return i
    raise Fail(f"gate at {box} lies on no Activ")


def gate_pairs(act, gat, cont, tgo, thick):
    """Neighbouring gates (GatPoly over Activ) on one merged Activ that run along y and
    overlap in y, with thin or thick oxide. Yields (gap, twice the pitch, lengths, contacted)
    in database units."""
    gates = act & gat
    oxide = {p.bbox() for p in (gates.inside(tgo) if thick else gates.outside(tgo)).each()}
    if not oxide:
        return

    # Activ pieces by 10 um bins
    pieces = {}
    for i, piece in enumerate(act.each()):
        b = piece.bbox()
        for bx in range(b.left // 10000, b.right // 10000 + 1):
            for by in range(b.bottom // 10000, b.top // 10000 + 1):
                pieces.setdefault((bx, by), []).append((i, piece))
    by_piece = {}
    for g in (p.bbox() for p in gates.each()):
        by_piece.setdefault(piece_of(pieces, g), []).append(g)

    # gates with source or drain left or right of them
    strips = {}
    for g in oxide:
        strips[db.Box(g.left - 1, g.bottom, g.left, g.top)] = g
        strips[db.Box(g.right, g.bottom, g.right + 1, g.top)] = g
    along_y = {strips[p.bbox()] for p in boxes_region(strips).overlapping(act - gat).each()}

    # neighbours overlapping in y
    between = {}
    for row in by_piece.values():
        row.sort(key=lambda b: (b.left, b.bottom))
        for i, left in enumerate(row):
            if left not in along_y:
                continue
            for j in range(i + 1, len(row)):
                right = row[j]
                low, high = max(left.bottom, right.bottom), min(left.top, right.top)
                if right not in along_y or right.left <= left.right or low >= high:
                    continue
                box = db.Box(left.right, low, right.left, high)
                if not any(g.overlaps(box) for g in row[i + 1:j]):
                    between.setdefault(box, []).append((left, right))
    region = boxes_region(between)
    on_activ = {p.bbox() for p in region.overlapping(act).each()}
    contacted = {p.bbox() for p in region.overlapping(cont & act).each()}
    for box in on_activ:
        for left, right in between[box]:
            yield (right.left - left.right, right.left + right.right - left.left - left.right,
                   (left.width(), right.width()), box in contacted)


def cell_pairs(ly, layers, thick):
    """Gate pairs of every cell that draws GatPoly itself, its subcells included, each with
    its cell name and its hierarchy depth."""
    names = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "ThickGateOx.drawing")
    for cell in ly.each_cell():
        # A cell that only places others is skipped. The io pads and the gallery flatten to
        # thousands of gates, took a minute, and showed no gap their subcells lack.
        if cell.shapes(ly.layer(*layers["GatPoly.drawing"])).is_empty():
            continue
        act, gat, cont, tgo = (region(ly, cell, layers, n) for n in names)
        gates = act & gat
        if gates.is_empty():
            continue
        for g in gates.each():
            need(g.is_box(), cell.name, f"gate at {g.bbox()} is not a rectangle")
        need((gates - gates.inside(tgo) - gates.outside(tgo)).is_empty(), cell.name,
             "a gate lies partly under ThickGateOx")

        # gates along y, then gates along x mirrored onto y
        for flip in (db.Trans(), db.Trans(db.Trans.M45)):
            for pair in gate_pairs(*(r.transformed(flip) for r in (act, gat, cont, tgo)), thick):
                yield pair + (cell.hierarchy_levels(), cell.name)


def least(pairs, contacted, key):
    """The pair of least key, the lowest cell and then the first name breaking a tie."""
    found = [p for p in pairs if p[3] == contacted]
    return min(found, key=lambda p: (key(p), p[4], p[5], p[2])) if found else None


def thin_pitches(ly, layers, rules, gds):
    """Least thin-oxide gate pitches of the kit cells, with and without a Cont between the
    gates, checked against the rule pitches, in nm."""
    nm = {k: round(v * 1000) for k, v in rules.items() if isinstance(v, (int, float))}
    u = lambda v: round(v * ly.dbu * 1000)
    pairs = list(cell_pairs(ly, layers, thick=False))
    out = {}
    for contacted, word, rule, formula in (
            (True, "contacted", nm["Cnt_a"] + 2 * nm["Cnt_f"], "Cnt.a + 2*Cnt.f + L"),
            (False, "uncontacted", nm["Gat_b"], "Gat.b + L")):
        pitch = least(pairs, contacted, lambda p: p[1])
        need(pitch, gds, f"no two thin-oxide gates on one Activ {'with' if contacted else 'without'} "
             "a Cont between them")
        gap = least(pairs, contacted, lambda p: p[0])
        lengths = {u(v) for v in pitch[2]}
        need(len(lengths) == 1, pitch[5], f"the gates of the least {word} pitch differ in length")
        length, measured = lengths.pop(), u(pitch[1]) / 2
        need(measured >= rule + length, gds,
             f"{word} gate pitch {fmt(measured / 1000)} in {pitch[5]} is below the rule "
             f"{formula} = {fmt((rule + length) / 1000)} (L {fmt(length / 1000)})")
        out[word] = dict(pitch=measured, length=length, cell=pitch[5], gap=u(gap[0]),
                         rule=rule + length, formula=formula)
    need(out["contacted"]["length"] == out["uncontacted"]["length"], gds,
         "the least contacted and uncontacted pitches differ in gate length")
    return out


def thick_gaps(ly, layers, rules, gds):
    """Least gate edge to gate edge gaps of thick-oxide gates in the kit's other cells, in nm;
    where no cell shows one, the rule minimum (SG13G2 Layout Rules, sections 5.8 and 5.14)."""
    nm = {k: round(v * 1000) for k, v in rules.items() if isinstance(v, (int, float))}
    u = lambda v: round(v * ly.dbu * 1000)
    library = Path(gds).stem
    pairs = list(cell_pairs(ly, layers, thick=True))
    out = {"library": library}
    for contacted, word, rule, formula, sections in (
            (True, "contacted", max(nm["Cnt_a"] + 2 * nm["Cnt_f"], nm["Gat_b1"]),
             "max(Cnt.a + 2*Cnt.f, Gat.b1)", "sections 5.8 and 5.14"),
            (False, "uncontacted", max(nm["Gat_b"], nm["Gat_b1"]), "max(Gat.b, Gat.b1)",
             "section 5.8")):
        gap = least(pairs, contacted, lambda p: p[0])
        if gap is None:
            out[word] = dict(gap=rule, source=f"rule: {formula} = {fmt(rule / 1000)}, "
                                              f"SG13G2 Layout Rules, {sections}")
            continue
        need(u(gap[0]) >= rule, gds, f"{word} thick-oxide gate gap {fmt(u(gap[0]) / 1000)} in "
             f"{gap[5]} is below the rule {formula} = {fmt(rule / 1000)}")
        out[word] = dict(gap=u(gap[0]), source=f"measured in {gap[5]} of {library}",
                         lengths=sorted(u(v) for v in gap[2]), cell=gap[5])
    return out


# KIT DENSITY

def kit_density(devices, sizes, cdl, lef, floor=10):
    """Mean LEF area per transistor over the kit cells of at least floor transistors, and
    over every cell that has one."""
    missing = sorted(set(devices) - set(sizes))
    need(not missing, lef, f"no MACRO for {', '.join(missing)} of the CDL")
    extra = sorted(set(sizes) - set(devices))
    need(not extra, cdl, f"no .SUBCKT for {', '.join(extra)} of the LEF")
    out = {}
    for name, low in (("main", floor), ("all", 1)):
        ratios = [sizes[c][0] * sizes[c][1] / n for c, n in sorted(devices.items()) if n >= low]
        need(ratios, cdl, f"no cell of {low} transistors or more")
        out[name] = dict(mean=sum(ratios) / len(ratios), min_devices=low, cells=len(ratios))
    out["empty"] = sorted(c for c, n in devices.items() if n == 0)
    return out


def fmt(v):
    """A length in um rounded to 0.001, as a TOML float."""
    s = f"{round(v, 3) + 0.0:.3f}".rstrip("0")
    return s + "0" if s.endswith(".") else s


def write_toml(out, sources, layers, site, tracks, t, checked, psd_other, cells, tgo, dbu,
               thin, thick, density):
    um = lambda v: fmt(v * dbu)
    pair = lambda a, b: f"[{um(a)}, {um(b)}]"
    box, (bot, top) = t["box"], t["strips"]
    lines = ["# Generated by tech/measure_template.py; do not edit, run it again.",
             "# Measured from these kit files:"]
    lines += [f"#   {p}" for p in sources]
    lines += ["# Lengths in um, rounded to 0.001 (the layout grid is 0.005).", "",
              "[source]", f'cell = "{REF_CELL}"',
              "checked_cells = [" + ", ".join(f'"{c}"' for c in checked) + "]", "",
              "[layers]"]
    lines += ["# kit layer name = [GDS layer, datatype], from the KLayout layer properties"]
    lines += [f'"{n}" = [{l}, {d}]' for n, (l, d) in layers.items()]
    lines += ["", "[site]", f'name = "{site[0]}"', f"width = {fmt(site[1])}",
              f"height = {fmt(site[2])}", "",
              "[cell]", f"height = {um(box.height())}",
              f"boundary_origin = {pair(box.left, box.bottom)}",
              f"ref_width = {um(box.width())}",
              "# every kit cell: prBoundary at the origin and whole sites wide",
              f"kit_cells_checked = {cells}", ""]
    for metal, (direction, pitch, offset) in tracks.items():
        lines += [f"[tracks.{metal}]", f'direction = "{direction}"',
                  f"pitch = {fmt(pitch)}", f"offset = {fmt(offset)}", ""]
    lines += ["[rails]", f"VSS_y = {pair(*t['rails']['VSS'])}",
              f"VDD_y = {pair(*t['rails']['VDD'])}",
              f"x_overhang = {um(t['rails']['VSS_overhang'][0])}", "",
              "[ties]", f"VSS_Activ_y = {pair(bot.bottom, bot.top)}",
              f"VDD_Activ_y = {pair(top.bottom, top.top)}",
              f"Activ_x_overhang = {um(t['strip_overhang'][0])}",
              f"Cont_pitch = {um(t['cont_x'][1] - t['cont_x'][0])}",
              f"Cont_first_x = {um(t['cont_x'][0])}", "",
              "[nwell]", f"y = {pair(t['nwell'].bottom, t['nwell'].top)}",
              f"x_overhang = {um(t['nwell_overhang'][0])}", "",
              "[psd]", f"pmos_y = {pair(t['psd_pmos'].bottom, t['psd_pmos'].top)}",
              f"tie_y = {pair(t['psd_tie'].bottom, t['psd_tie'].top)}",
              f"x_overhang = {um(t['psd_overhang'][0])}"]
    for name, v in psd_other.items():
        lines.append(f"# {name}: pSD x overhang {um(v[0])} left, {um(v[1])} right")
    lines += ["", "[pins]", 'layer = "Metal1.pin"', 'text = "Metal1.text"',
              f"grid_x = {fmt(tracks['Metal2'][1])}", f"grid_y = {fmt(tracks['Metal1'][1])}",
              "# track crossing nearest each label, inside its pin shape"]
    lines += [f"{n} = {pair(p.x, p.y)}" for n, p in sorted(t["pins"].items())]
    lines += ["", "# DR-9: ThickGateOx limits for sg13_hv_* devices in this template",
              "# (SG13G2 Layout Rules, sections 5.1, 5.7 and 5.8)."]
    for name, e in tgo.items():
        lines += ["", f"[thick_oxide.{name}]", f"value = {fmt(e['value'] / 1000)}",
                  "rules = [" + ", ".join(f'"{n}"' for n in e["rules"]) + "]",
                  f'formula = "{e["formula"]}"',
                  "inputs = { " + ", ".join(f'"{k}" = {fmt(v / 1000)}'
                                            for k, v in e["inputs"].items()) + " }"]
        if "Activ_y" in e:
            lo, hi = (fmt(v / 1000) for v in e["Activ_y"])
            lines.append(f"Activ_y = [{lo}, {hi}]")
        if "note" in e:
            lines.append(f'note = "{e["note"]}"')

    # gate pitches
    c, n = thin["contacted"], thin["uncontacted"]
    lines += ["", "# Least gate pitches of the kit cells (gate centre to gate centre on one Activ), with and",
              "# without a Cont between the gates, checked against "
              f"{c['formula']} = {fmt(c['rule'] / 1000)} and {n['formula']} = {fmt(n['rule'] / 1000)}.",
              "[gate_pitch.thin]", f"contacted = {fmt(c['pitch'] / 1000)}",
              f"uncontacted = {fmt(n['pitch'] / 1000)}", f"length = {fmt(c['length'] / 1000)}",
              f'contacted_cell = "{c["cell"]}"', f'uncontacted_cell = "{n["cell"]}"',
              f"contacted_gap = {fmt(c['gap'] / 1000)}", f"uncontacted_gap = {fmt(n['gap'] / 1000)}",
              "", "# Gate edge to gate edge. A chain's pitch adds the devices' own L.",
              "[gate_pitch.thick]"]
    for word in ("contacted", "uncontacted"):
        lines.append(f"{word}_gap = {fmt(thick[word]['gap'] / 1000)}")
    lines.append("source = { " + ", ".join(f'{w} = "{thick[w]["source"]}"'
                                           for w in ("contacted", "uncontacted")) + " }")
    for word in ("contacted", "uncontacted"):
        e = thick[word]
        if "cell" in e:
            lengths = " and ".join(dict.fromkeys(fmt(v / 1000) for v in e["lengths"]))
            lines.append(f"# The {word} gap lies between gates of L {lengths} in {e['cell']}.")
        else:
            lines.append(f"# No {thick['library']} cell has two thick-oxide gates on one Activ "
                         f"{'with' if word == 'contacted' else 'without'} a Cont between them.")

    # kit density
    lines += ["", "# Mean over the sg13g2_stdcell cells of LEF area per CDL transistor (each m counted,",
              "# fingers not)"]
    for name, title in (("main", "[kit_density]"), ("all", "[kit_density.all]")):
        e = density[name]
        lines += [title, f"mean_area_per_device_um2 = {fmt(e['mean'])}",
                  f"min_devices = {e['min_devices']}", f"cells = {e['cells']}"]
        if name == "main":
            lines.append("")
    lines.append("# These cells hold no transistor and are left out: " + ", ".join(density["empty"]))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv=None):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(Path(__file__).with_name("template.toml")))
    for key, rel in KIT_FILES.items():
        ap.add_argument("--" + key.replace("_", "-"), default=str(kit / rel))
    a = ap.parse_args(argv)
    try:
        need("PDK_ROOT" in os.environ or all(getattr(a, k) != str(kit / r)
                                                for k, r in KIT_FILES.items()),
             "PDK_ROOT", "environment variable not set")
        for key in KIT_FILES:
            need(Path(getattr(a, key)).is_file(), getattr(a, key), "file not found")
        layers = read_layers(a.lyp)
        rules = read_rules(a.rules)
        site = read_site(a.lef)
        tracks = read_tracks(a.tech_lef)
        ly = read_gds(a.gds)
        ref = template(ly, ly.cell(REF_CELL), layers, tracks, site[1])
        for v in (ref["rails"]["VSS_overhang"], ref["rails"]["VDD_overhang"],
                  ref["strip_overhang"], ref["nwell_overhang"], ref["psd_overhang"]):
            need(v[0] == v[1], REF_CELL, "an overhang differs left and right")
        need(ref["box"].height() == round(site[2] / ly.dbu), a.lef,
             f"SITE height differs from {REF_CELL}")
        psd_other = {}
        for name in CHECK_CELLS:
            other = template(ly, ly.cell(name), layers, tracks, site[1])
            same(ref, other, name)
            if other["psd_overhang"] != ref["psd_overhang"]:
                psd_other[name] = other["psd_overhang"]
        act_side, gate_side, cells = kit_side_distances(ly, layers, site[1])
        tgo = thick_oxide(rules, ref, site[1], act_side, gate_side, ly.dbu)
        thin = thin_pitches(ly, layers, rules, a.gds)
        thick = thick_gaps(read_gds(a.thick_gds, ()), layers, rules, a.thick_gds)
        density = kit_density(read_cdl(a.cdl), read_sizes(a.lef), a.cdl, a.lef)
    except Fail as e:
        sys.exit(f"measure_template: {e}")
    sources = [f"$PDK_ROOT/ihp-sg13g2/{rel}" if getattr(a, key) == str(kit / rel)
               else getattr(a, key) for key, rel in KIT_FILES.items()]
    write_toml(a.out, sources, layers, site, tracks, ref, (REF_CELL,) + CHECK_CELLS,
               psd_other, cells, tgo, ly.dbu, thin, thick, density)


if __name__ == "__main__":
    main()
