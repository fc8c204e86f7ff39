"""LEF abstract of one row cell, written from its GDS.

Each port's PIN is the merged shape under its label and every piece of
Metal2 that its net reaches through Via1; every other Metal1 and Metal2
shape is OBS, the rest of the net's Metal1 too, and so is every Via1 cut.  The text follows the
kit's cell LEF: no UNITS (the kit's tech LEF holds DATABASE MICRONS 1000),
microns with at most 3 decimals and trailing zeros dropped.

    python3 -m yacrdl.lef GDS CELL --pins "A:INPUT X:OUTPUT VDD:POWER VSS:GROUND" -o OUT
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from yacrdl import template

PR_BOUNDARY = (189, 4)
VIA1 = (19, 0)
# LEF layer name -> (drawing, label text) GDS layers
METALS = {
    "Metal1": ((8, 0), (8, 25)),
    "Metal2": ((10, 0), (10, 25)),
}

# DIRECTION and USE for each kind of port, as the kit's cell LEF writes them
DIRECTIONS = {
    "INPUT": ("INPUT", "SIGNAL"),
    "OUTPUT": ("OUTPUT", "SIGNAL"),
    "INOUT": ("INOUT", "SIGNAL"),
    "POWER": ("INOUT", "POWER"),
    "GROUND": ("INOUT", "GROUND"),
}


class LefError(Exception):
    """The GDS cannot be abstracted into a LEF macro."""


def um(nm):
    """Integer nm -> microns as the kit writes them: 0, 4, 1.44, 0.855."""
    sign = "-" if nm < 0 else ""
    whole, frac = divmod(abs(nm), 1000)
    if frac == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{frac:03d}".rstrip("0")


def _read(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"GDS not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise LefError(f"cannot read GDS {path}: {str(err).splitlines()[0]}") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"cell {cell_name} not in {path}")
    return layout, cell


def _region(layout, cell, lnum_dtype):
    index = layout.find_layer(*lnum_dtype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _texts(layout, cell, lnum_dtype):
    index = layout.find_layer(*lnum_dtype)
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


def site(path="tech/template.toml"):
    """The row site of the template: name, width and height in nm."""
    try:
        entry = template.load(path)["site"]
        return entry["name"], round(entry["width"] * 1000), round(entry["height"] * 1000)
    except template.TemplateError as err:
        raise LefError(str(err)) from None
    except (KeyError, TypeError) as err:
        raise LefError(f"{path}: [site] needs name, width and height ({err})") from None


def _size(layout, cell, site_width, row_height):
    boundary = _region(layout, cell, PR_BOUNDARY).merged()
    if boundary.is_empty():
        raise LefError(f"cell {cell.name} has no prBoundary (189/4)")
    box = boundary.bbox()
    if boundary.count() != 1 or not boundary.is_box() or box.left != 0 or box.bottom != 0:
        raise LefError(f"cell {cell.name}: prBoundary is not one box from (0,0), got {box}")
    if box.width() % site_width:
        raise LefError(f"cell {cell.name}: width {um(box.width())} is not a multiple "
                       f"of the site width {um(site_width)}")
    if box.height() != row_height:
        raise LefError(f"cell {cell.name}: height {um(box.height())} is not the row "
                       f"height {um(row_height)}")
    return box.width(), box.height()


class _Nets:
    """Union-find over merged metal polygons, keyed (layer name, index)."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def _hits(polygons, shape):
    probe = db.Region(shape)
    return [i for i, p in enumerate(polygons)
            if p.bbox().overlaps(shape.bbox()) and not (db.Region(p) & probe).is_empty()]


def _rects(polygons):
    """Non-overlapping horizontal slabs of the polygons, sorted by y then x."""
    rects, others = [], []
    for polygon in polygons:
        for trap in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if trap.is_box():
                b = trap.bbox()
                rects.append((b.bottom, b.left, b.top, b.right))
            else:  # an all-angle edge: keep it as a LEF POLYGON
                others.append(tuple((pt.x, pt.y) for pt in trap.each_point_hull()))
    lines = [f"RECT {um(l)} {um(b)} {um(r)} {um(t)} ;" for b, l, t, r in sorted(rects)]
    lines += ["POLYGON " + " ".join(f"{um(x)} {um(y)}" for x, y in pts) + " ;"
              for pts in sorted(others)]
    return lines


def lef_text(gds_path, cell_name, directions, template_path="tech/template.toml"):
    """Return the LEF text of cell_name in gds_path; raise LefError on any fault."""
    site_name, site_width, row_height = site(template_path)
    for port, kind in directions.items():
        if kind not in DIRECTIONS:
            raise LefError(f"port {port}: direction {kind} is not one of "
                           + ", ".join(DIRECTIONS))
    layout, cell = _read(gds_path, cell_name)
    width, height = _size(layout, cell, site_width, row_height)

    polygons = {name: list(_region(layout, cell, drawing).merged().each())
                for name, (drawing, _) in METALS.items()}

    # Labels pick their merged polygon; a label over no metal or naming no port fails.
    ports_on = {}   # (layer, index) -> set of port names
    pins = {port: set() for port in directions}
    for name, (_, text_layer) in METALS.items():
        for text in _texts(layout, cell, text_layer):
            port, at = text.string, f"({um(text.x)}, {um(text.y)})"
            if port not in directions:
                raise LefError(f"label {port} at {at} on {name} names no port in the pin list")
            under = [i for i, p in enumerate(polygons[name]) if p.inside(db.Point(text.x, text.y))]
            if not under:
                raise LefError(f"label {port} at {at} has no {name} under it")
            ports_on.setdefault((name, under[0]), set()).add(port)
            pins[port].add((name, under[0]))
    for port, keys in pins.items():
        if not keys:
            raise LefError(f"port {port} has no label on Metal1 (8/25) or Metal2 (10/25)")

    # Shorts: labels of different ports on one metal net, Via1 joining Metal1 to Metal2.
    nets = _Nets()
    for via in _region(layout, cell, VIA1).merged().each():
        ends = [(name, i) for name in METALS for i in _hits(polygons[name], via)]
        for key in ends[1:]:
            nets.join(ends[0], key)
    on_net = {}
    for key, ports in ports_on.items():
        on_net.setdefault(nets.find(key), set()).update(ports)
    for ports in on_net.values():
        if len(ports) > 1:
            raise LefError("short: labels " + " and ".join(sorted(ports))
                           + " are on one connected metal")

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site_name} ;",
    ]
    # A router lands a Via2 on the net's Metal2. Access points on the rest of its Metal1 left OpenROAD
    # with no valid access pattern for the cell (DRT-0085), so that Metal1 stays OBS.
    members = {}
    for name in METALS:
        for i in range(len(polygons[name])):
            members.setdefault(nets.find((name, i)), []).append((name, i))
    for port, keys in pins.items():
        for key in list(keys):
            keys.update(m for m in members[nets.find(key)] if m[0] == "Metal2")
    on_pin = set().union(*pins.values())
    for port in sorted(directions):
        direction, use = DIRECTIONS[directions[port]]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for name in METALS:
            chosen = [polygons[name][i] for n, i in sorted(pins[port]) if n == name]
            if chosen:
                lines.append(f"      LAYER {name} ;")
                lines += ["        " + r for r in _rects(chosen)]
        lines += ["    END", f"  END {port}"]
    obs = []
    for name in METALS:
        rest = [p for i, p in enumerate(polygons[name]) if (name, i) not in on_pin]
        if rest:
            obs.append(f"    LAYER {name} ;")
            obs += ["      " + r for r in _rects(rest)]
    # Every Via1 cut, so that a block's router keeps its own Via1 at V1.b from the cell's and never
    # lands one over them (a merged cut breaks V1.a)
    cuts = list(_region(layout, cell, VIA1).merged().each())
    if cuts:
        obs.append("    LAYER Via1 ;")
        obs += ["      " + r for r in _rects(cuts)]
    if obs:
        lines += ["  OBS", *obs, "  END"]
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _clear(out):
    """Remove an old LEF first, so that a failure never leaves a stale one."""
    try:
        out.unlink(missing_ok=True)
    except OSError as err:
        raise LefError(f"cannot remove old {out}: {err.strerror}") from None


def write_lef(gds_path, cell_name, directions, out_path, template_path="tech/template.toml"):
    """Write the LEF of cell_name to out_path; on LefError no file is left there."""
    out = Path(out_path)
    _clear(out)
    text = lef_text(gds_path, cell_name, directions, template_path)
    tmp = out.with_name(out.name + ".tmp")
    try:
        tmp.write_text(text)
        os.replace(tmp, out)
    except OSError as err:
        tmp.unlink(missing_ok=True)
        raise LefError(f"cannot write {out}: {err.strerror}") from None
    return out


def parse_pins(spec):
    """'A:INPUT X:OUTPUT' -> {'A': 'INPUT', 'X': 'OUTPUT'}."""
    directions = {}
    for item in spec.replace(",", " ").split():
        port, sep, kind = item.partition(":")
        if not sep or not port or not kind:
            raise LefError(f"pin {item!r}: expected NAME:DIRECTION")
        if port in directions:
            raise LefError(f"pin {port} given twice")
        directions[port] = kind.upper()
    if not directions:
        raise LefError("no pins given")
    return directions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yacrdl.lef",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--pins", required=True,
                        help='NAME:DIRECTION list, e.g. "A:INPUT X:OUTPUT VDD:POWER VSS:GROUND"')
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--template", default="tech/template.toml", help="the row site's source")
    args = parser.parse_args(argv)
    try:
        _clear(Path(args.out))
        write_lef(args.gds, args.cell, parse_pins(args.pins), args.out, args.template)
    except LefError as err:
        print(f"yacrdl.lef: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
