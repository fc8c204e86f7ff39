"""The klayout.db layout generator: one NMOS row and one PMOS row on the kit's row template at the kit's gate
pitches, diffusion shared where neighbours share a net, thin- and thick-oxide PMOS in one row ThickGateOx's
spacing apart, Metal1 and Metal2 routing by yacrdl.layout.route.

    build(CDL, LAYOUT_TOML, OUT_GDS); `python3 -m yacrdl.cli gds CELL` runs it for a cell.

Rule values come from the kit's DRC rule table and the row from tech/template.toml; nothing is typed twice.
"""
import json
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from yacrdl import netlist, template
from yacrdl.layout.route import Box, Router, Rules, Shapes, RouteError, around

RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# Widening of every contacted gap in nm, tried in turn until the cell routes: the kit's own pitch first
SPREADS = (0, 100, 170, 250, 330)
# Tries of a layout in which the contact columns that its routes left short of M1.d are drawn long enough
LONG_TRIES = 3
Y_STEP = 130   # nm between the router's rows: a third of a Metal2 pitch, so tracks can land on either side


class LayoutError(Exception):
    """A cell the generator cannot draw, with the reason."""


def nm(um):
    return int(round(um * 1000))


def kit_rules():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set; the kit's rule table is needed")
    path = Path(root) / "ihp-sg13g2" / RULES_JSON
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as e:
        raise LayoutError(f"{path}: cannot read the kit's rule table ({e})")
    return {k: nm(v) for k, v in rules.items() if isinstance(v, (int, float))}


@dataclass
class Placed:
    dev: netlist.Device
    left: str       # net on the left diffusion
    right: str
    xg: int         # gate centre
    row: str        # "n" or "p"


@dataclass
class Column:
    x: int
    net: str
    contacted: bool
    low: int        # Activ bottom and the top the column's contacts may use
    high: int
    row: str


class Generator:
    def __init__(self, cell, placement, tpl, rules, metal2_pins=()):
        self.cell, self.placement, self.t, self.k = cell, placement, tpl, rules
        signals = [p for p in cell.ports if p not in ("VDD", "VSS")]
        for port in metal2_pins:
            if port not in signals:
                raise LayoutError(f"metal2_pins names {port}, which is not a signal port of {cell.name}")
        self.metal2_pins = list(metal2_pins)
        self.shapes = Shapes()
        self.fixed = []   # (layer, Box) drawn as they are
        self.terms = {}   # net -> list of terminals, each a list of (layer, x, y)
        self.rounds = int(placement.get("route_rounds", 1))
        self.long = set()  # (row, x) of the contact columns drawn to M1.d on their own
        self.spread = 0    # nm added to every contacted gap, where the routes need room

    # PLACEMENT
    def rows(self):
        names = {d.name: d for d in self.cell.devices}
        # Devices that a sized CDL may leave out (a group whose option is none)
        optional = set(self.placement.get("optional", []))
        seen = []
        rows = {}
        for row in ("nmos", "pmos"):
            chains, chain = [], []
            for entry in self.placement.get(row, []):
                if entry == "|":
                    if chain:
                        chains.append(chain)
                    chain = []
                    continue
                if entry not in names and entry in optional:
                    continue
                if entry not in names:
                    raise LayoutError(f"placement names {entry}, which is not a device of {self.cell.name}")
                dev = names[entry]
                if dev.kind != row[0]:
                    raise LayoutError(f"{entry} is a {dev.model} placed in the {row} row")
                if chain and not (self._shares(chain[-1], dev) and self.joins(chain + [dev])):
                    chains.append(chain)
                    chain = []
                chain.append(dev)
                seen.append(entry)
            if chain:
                chains.append(chain)
            rows[row[0]] = chains
        empty = [row for row in ("nmos", "pmos") if not rows[row[0]]]
        if empty:
            raise LayoutError(f"the placement's {' and '.join(empty)} row is empty; the generator draws two rows")
        unplaced = sorted(set(names) - set(seen))
        if unplaced:
            raise LayoutError(f"the generator cannot place {unplaced}: not in the placement file")
        twice = sorted({n for n in seen if seen.count(n) > 1})
        if twice:
            raise LayoutError(f"placement lists {twice} more than once")
        for d in self.cell.devices:
            if nm(d.w) < self.k["Cnt_a"] + 2 * self.k["Cnt_c"]:
                raise LayoutError(f"the generator cannot place {d.name}: W {d.w} um leaves no room for a contact")
        return rows

    def _shares(self, a, b):
        """One diffusion can hold a and b side by side: same model and a common net. Unequal widths share
        it through a notch unless the rules leave no room for one."""
        if a.model != b.model or not {a.d, a.s} & {b.d, b.s}:
            return False
        return a.w == b.w or self.notch_fits(a.hv)

    def notch_fits(self, hv):
        # The step keeps Act.c from the wider gate and Gat.d from the narrower one's poly.
        return self.gaps(hv)[0] >= self.k["Act_c"] + self.k["Gat_d"]

    def gaps(self, hv):
        """Gate edge to gate edge with a contact between and without one, in nm."""
        pitch = self.t["gate_gap"]["thick" if hv else "thin"]
        return pitch["contacted"], pitch["uncontacted"]

    def joins(self, chain):
        """Whether one diffusion can hold the chain as orient() turns it: each device's left net is its
        left neighbour's right net (a device that shares only the neighbour's far net starts a new one)."""
        nets = self.orient(chain)
        return all(nets[i][0] == nets[i - 1][1] for i in range(1, len(nets)))

    def orient(self, chain):
        """Left and right nets of each device so that shared nets face each other."""
        out = []
        for i, d in enumerate(chain):
            if i == 0:
                nxt = chain[1] if len(chain) > 1 else None
                right = d.d if nxt and d.d in (nxt.d, nxt.s) else d.s if nxt and d.s in (nxt.d, nxt.s) else d.d
            else:
                left = out[-1][1]
                right = d.s if d.d == left else d.d
            left = d.s if right == d.d else d.d
            out.append((left, right))
        return out

    def internal(self, net):
        """A net that lives on one diffusion column between two devices: no port, no gate, and exactly two
        source or drain ends in the cell. It needs no contact."""
        if net in self.cell.ports:
            return False
        ends = sum((d.d == net) + (d.s == net) for d in self.cell.devices)
        return ends == 2 and not any(d.g == net for d in self.cell.devices)

    # DRAWING
    def row_limits(self, kind, hv):
        return row_limits(self.t, self.k, kind, hv)

    def row_hv(self, kind):
        return any(d.hv for d in self.cell.devices if d.kind == kind)

    def _ybounds(self, kind, dev):
        y1, _ = self.row_limits(kind, self.row_hv(kind))
        return y1, y1 + nm(dev.w)

    def draw(self):
        rows = self.rows()
        k = self.k
        end = k["Cnt_a"] // 2 + k["Cnt_c"]            # Activ beyond the outer contact centre
        extent = {"n": 0, "p": 0}
        self.placed = {"n": [], "p": []}
        self.columns = {"n": [], "p": []}
        self.strips = {"n": [], "p": []}
        self.hv_chains = []
        for kind, chains in rows.items():
            x, prev = None, None
            for chain in chains:
                hv = chain[0].hv
                if prev is None:
                    x = self._edge_gap(hv) + end
                else:
                    # Activ to Activ: Act.b, or across a ThickGateOx edge TGO.a + TGO.b.
                    x += (k["Act_b"] if hv == prev else k["TGO_a"] + k["TGO_b"]) + 2 * end
                x = self._chain(kind, chain, x, end)
                prev = hv
            extent[kind] = x + end + self._edge_gap(prev)
        site = self.t["site_width"]
        self.width = -(-max(extent.values()) // site) * site
        self._row_template(self.width)
        self.pads()
        for kind in ("n", "p"):
            for p in self.placed[kind]:
                self._gate(p)
            for col in self.columns[kind]:
                if col.contacted:
                    self._contact_column(kind, col)
        self._tgo(self.placed["p"], self.width)
        return self.width

    def _chain(self, kind, chain, x, end):
        """Place one diffusion chain from its first contact column at x; returns its last column's x."""
        k = self.k
        hv = chain[0].hv
        contacted_gap, uncontacted_gap = self.gaps(hv)
        contacted_gap += self.spread
        y1 = self.row_limits(kind, self.row_hv(kind))[0]
        nets = self.orient(chain)
        col_nets = [nets[0][0]] + [right for _, right in nets]
        contacted = [True] + [not self.internal(n) for n in col_nets[1:-1]] + [True]
        widths = [nm(d.w) for d in chain]
        cols = [x]
        edges = []
        for i, dev in enumerate(chain):
            w_left = widths[i - 1] if i else widths[i]
            gap = self._gap(contacted[i], contacted_gap, uncontacted_gap, w_left != widths[i])
            left = cols[-1] + (gap - gap // 2 if i else contacted_gap // 2)
            right = left + nm(dev.l)
            self.placed[kind].append(Placed(dev, nets[i][0], nets[i][1], left + nm(dev.l) // 2, kind))
            edges.append((left, right))
            if i + 1 < len(chain):
                gap = self._gap(contacted[i + 1], contacted_gap, uncontacted_gap, widths[i + 1] != widths[i])
                cols.append(right + gap // 2)
            else:
                cols.append(right + contacted_gap // 2)
        # Activ: each device from its step to the next; a step sits Act.c from the wider gate
        steps = [cols[0] - end]
        for i in range(1, len(chain)):
            if widths[i] == widths[i - 1]:
                steps.append(cols[i])
            elif widths[i] > widths[i - 1]:
                steps.append(edges[i][0] - k["Act_c"])
            else:
                steps.append(edges[i - 1][1] + k["Act_c"])
        steps.append(cols[-1] + end)
        for i, dev in enumerate(chain):
            self._activ(kind, dev, steps[i], steps[i + 1])
        for i, (cx, net) in enumerate(zip(cols, col_nets)):
            near = [widths[j] for j in (i - 1, i) if 0 <= j < len(chain)]
            self.columns[kind].append(Column(cx, net, contacted[i], y1, y1 + min(near), kind))
        if hv:
            self.hv_chains.append((steps[0], steps[-1]))
        return cols[-1]

    def _gap(self, contacted, contacted_gap, uncontacted_gap, unequal):
        if contacted:
            return contacted_gap
        if unequal:
            # Without a contact the step needs Act.c from one gate and Gat.d from the other.
            return max(uncontacted_gap, self.k["Act_c"] + self.k["Gat_d"])
        return uncontacted_gap

    def _activ(self, kind, dev, x1, x2):
        y1, ymax = self.row_limits(kind, self.row_hv(kind))
        w = nm(dev.w)
        if y1 + w > ymax:
            raise LayoutError(f"the generator cannot place {dev.name}: W {dev.w} um is over the "
                              f"{(ymax - y1) / 1000:.3f} um the row allows")
        self.fixed.append(("Activ", Box(x1, y1, x2, y1 + w)))
        if kind == "p":
            c = self.k["pSD_c"]
            self.fixed.append(("pSD", Box(x1 - c, y1 - c, x2 + c, y1 + w + c)))

    def _gate(self, p):
        k = self.k
        y1, y2 = self._ybounds(p.row, p.dev)
        l = nm(p.dev.l)
        hl = l // 2
        pad = k["Cnt_a"] // 2 + k["Cnt_d"]
        xc, yc = self.pad[p.dev.name]
        if yc > y2:
            poly = Box(p.xg - hl, y1 - k["Gat_c"], p.xg + hl, yc + pad)
        else:
            poly = Box(p.xg - hl, yc - pad, p.xg + hl, y2 + k["Gat_c"])
        self.fixed.append(("GatPoly", poly))
        self.fixed.append(("GatPoly", Box(min(p.xg - hl, xc - pad), yc - pad, max(p.xg + hl, xc + pad), yc + pad)))
        self.fixed.append(("Cont", around(xc, yc, k["Cnt_a"] // 2, k["Cnt_a"] // 2)))
        # The routes that reach it bring the pad's Metal1 to its least area (M1.d); the kit's DRC checks it.
        m1 = around(xc, yc, k["Cnt_a"] // 2, pad_half(k))
        self.shapes.m1.append((m1, p.dev.g))
        self.terms.setdefault(p.dev.g, []).append([("m1", xc, yc)])
        self.xs.add(xc)
        self.ys.add(yc)

    def _contact_column(self, kind, col):
        k = self.k
        w = col.high - col.low
        n = max(1, (w - 2 * k["Cnt_c"] + k["Cnt_b"]) // (k["Cnt_a"] + k["Cnt_b"]))
        span = n * k["Cnt_a"] + (n - 1) * k["Cnt_b"]
        cy0 = col.low + (w - span) // 2
        ys = []
        for i in range(n):
            cy = cy0 + i * (k["Cnt_a"] + k["Cnt_b"]) + k["Cnt_a"] // 2
            self.fixed.append(("Cont", around(col.x, cy, k["Cnt_a"] // 2, k["Cnt_a"] // 2)))
            ys.append(cy)
        # Metal1 over the column, M1.c1 beyond the contacts. A column that the routes left short of M1.d
        # in an earlier try is drawn a via pad wide and long enough, running on towards its rail first
        # (NMOS down to the VSS rail's M1.e, PMOS up to M1.b below the gate contacts) and then away.
        long = (kind, col.x) in self.long
        hw = self.rules.m1_pad[0] // 2 if long else k["Cnt_a"] // 2
        h = span + 2 * k["M1_c1"]
        mid = cy0 + span // 2
        strip = Box(col.x - hw, mid - h // 2, col.x + hw, mid + h - h // 2)
        rails = self.t["rails"]
        tall = min_height(k, 2 * hw)
        if long and strip.y2 - strip.y1 < tall:
            if kind == "n":
                y1 = max(rails["VSS"][1] + k["M1_e"], strip.y2 - tall)
                strip = Box(strip.x1, min(strip.y1, y1), strip.x2, max(strip.y2, y1 + tall))
            else:
                y2 = min(self.gate_y["p_above"] - pad_half(k) - k["M1_b"], strip.y1 + tall)
                strip = Box(strip.x1, min(strip.y1, y2 - tall), strip.x2, max(strip.y2, y2))
        if col.net == "VSS":
            strip = Box(strip.x1, rails["VSS"][0], strip.x2, strip.y2)
        elif col.net == "VDD":
            strip = Box(strip.x1, strip.y1, strip.x2, rails["VDD"][1])
        self.shapes.m1.append((strip, col.net))
        self.strips[kind].append((strip, col.net))
        if col.net not in ("VDD", "VSS"):
            self.terms.setdefault(col.net, []).append([("m1", col.x, y) for y in ys])
            self.xs.add(col.x)
            self.ys.update(ys)

    def _row_template(self, width):
        t = self.t
        for name, (y1, y2) in t["rails"].items():
            # Rails are wider than 0.3 um and run the whole cell: M1.e spacing applies to them.
            grow = self.k["M1_e"] - self.k["M1_b"]
            self.shapes.m1.append((Box(0, y1 - grow, width, y2 + grow), name))
            self.fixed.append(("Metal1", Box(0, y1, width, y2)))
            self.fixed.append(("Metal1.pin", Box(0, y1, width, y2)))
            self.labels.append(("Metal1.text", name, width // 2, (y1 + y2) // 2))
        for y1, y2 in (t["tie_bottom"], t["tie_top"]):
            self.fixed.append(("Activ", Box(0, y1, width, y2)))
            c = self.k["Cnt_a"] // 2
            x = t["tie_cont_x0"] + c   # the template gives the first contact's left edge
            while x + c + t["tie_cont_x0"] <= width:
                self.fixed.append(("Cont", around(x, (y1 + y2) // 2, c, c)))
                x += t["tie_cont_pitch"]
        ov = t["nwell_overhang"]
        self.fixed.append(("NWell", Box(-ov, t["nwell_y"][0], width + ov, t["nwell_y"][1])))
        ov = t["psd_overhang"]
        self.fixed.append(("pSD", Box(-ov, t["psd_pmos"][0], width + ov, t["psd_pmos"][1])))
        self.fixed.append(("pSD", Box(-ov, t["psd_tie"][0], width + ov, t["psd_tie"][1])))
        self.fixed.append(("prBoundary", Box(0, 0, width, t["height"])))

    def _edge_gap(self, hv):
        """Activ to the cell's side: Act.b for thin oxide; for thick, ThickGateOx (TGO.a beyond the Activ)
        stays the template's side inset inside the side (DR-9)."""
        return self.t["tgo_edge_in"] + self.k["TGO_a"] if hv else self.k["Act_b"]

    def _tgo(self, pplaced, width):
        hv = [p for p in pplaced if p.dev.hv]
        if not hv:
            return
        y1 = self.row_limits("p", True)[0]
        y2 = y1 + max(nm(p.dev.w) for p in hv)
        boxes = []
        for x1, x2 in self.hv_chains:
            x1 = max(self.t["tgo_edge_in"], x1 - self.k["TGO_a"])
            x2 = min(width - self.t["tgo_edge_in"], x2 + self.k["TGO_a"])
            if boxes and x1 - boxes[-1][1] < self.k["TGO_e"]:
                # TGO.e: closer regions merge, unless a thin-oxide device lies between them, which the
                # merged ThickGateOx would turn into a thick-oxide one
                thin = [p.dev.name for p in pplaced if not p.dev.hv and boxes[-1][1] < p.xg < x1]
                if thin:
                    raise LayoutError(f"the generator cannot place {thin}: thin-oxide devices between two "
                                      f"thick-oxide ones closer than TGO.e; place them at an end of the row")
                boxes[-1] = (boxes[-1][0], x2)
            else:
                boxes.append((x1, x2))
        for x1, x2 in boxes:
            self.fixed.append(("ThickGateOx", Box(x1, y1 - self.k["TGO_c"], x2, y2 + self.k["TGO_c"])))


    # GATE CONTACTS
    def pads(self):
        """Gate contact (x, y) of every placed device, in self.pad. Each row's contacts sit in one line,
        NMOS above the row in the channel and PMOS above the row under the VDD rail. A contact may move
        along its gate (a long gate) or on a GatPoly jog (a short one), to keep GatPoly.b from its
        neighbours' and Metal1.b from a VDD column that runs up past it; a PMOS gate that finds no place
        takes its contact below the row."""
        self.pad = {}
        for kind in ("n", "p"):
            placed = sorted(self.placed[kind], key=lambda p: p.xg)
            vdd = [c.x for c in self.columns[kind] if c.net == "VDD" and c.contacted] if kind == "p" else []
            got = self._line(placed, vdd)
            for p in placed:
                if p.dev.name in got:
                    self.pad[p.dev.name] = (got[p.dev.name], self.gate_y["n" if kind == "n" else "p_above"])
                elif kind == "p":
                    self.pad[p.dev.name] = (p.xg, self.gate_y["p_below"])
                else:
                    raise LayoutError(f"the generator cannot place the gate contact of {p.dev.name}: no room "
                                      f"beside its neighbours' (GatPoly.b)")

    def _line(self, placed, vdd):
        """Contact x of each gate in one line, as near its gate as the neighbours allow: a backward pass keeps
        the places that leave the gates to the right a place, a forward pass takes the nearest of them."""
        k = self.k
        half = k["Cnt_a"] // 2 + k["Cnt_d"]
        clear = k["Cnt_a"] + k["M1_b"]
        spans = []
        for p in placed:
            hl = nm(p.dev.l) // 2
            if hl >= half:
                lo, hi = p.xg - hl + half, p.xg + hl - half
            else:
                reach = self.t["gate_gap"]["thin"]["contacted"] // 2 + hl
                lo, hi = p.xg - reach, p.xg + reach
            xs = [x for x in range(lo - lo % 5, hi + 1, 5) if all(abs(x - v) >= clear for v in vdd)]
            box = {x: (min(p.xg - hl, x - half), max(p.xg + hl, x + half)) for x in xs}
            spans.append(box)
        # backward: a place is kept only if the next gate still has one Gat.b beyond it
        for i in range(len(spans) - 2, -1, -1):
            right = max((b[0] for b in spans[i + 1].values()), default=None)
            spans[i] = {x: b for x, b in spans[i].items() if right is not None and b[1] + k["Gat_b"] <= right}
        got = {}
        edge = None
        for p, box in zip(placed, spans):
            fits = [x for x, b in box.items() if edge is None or b[0] >= edge + k["Gat_b"]]
            if not fits:
                return got
            # on a Metal2 column the contact can take a via without a jog
            x = min(fits, key=lambda v: (v % self.t["m2_pitch"] != 0, abs(v - p.xg), v))
            got[p.dev.name] = x
            edge = box[x][1]
        return got

def row_limits(t, k, kind, hv):
    """Lowest and highest Activ y in nm of a device in the NMOS ("n") or PMOS ("p") row."""
    if kind == "n":
        return t["psd_tie"][1] + k["pSD_j"], t["nwell_y"][0] - k["NW_d"]
    # The PMOS gate contacts sit above the row, with a via's Metal1 on them M1.e below the VDD rail.
    gate_room = t["rails"]["VDD"][0] - k["M1_e"] - route_rules(k).m1_pad[1] // 2 - pad_rise(k)
    if hv:
        return t["nwell_y"][0] + k["NW_c1"], min(t["tgo_top_max"] - k["TGO_c"], gate_room)
    return t["nwell_y"][0] + k["NW_c"], min(t["tie_top"][0] - k["Act_b"], gate_room)


def pad_half(k):
    """Half the height of the Metal1 over a gate contact: M1.c1 beyond the contact."""
    return k["Cnt_a"] // 2 + k["M1_c1"]


def pad_rise(k):
    """Activ top to the gate contacts' line: the contact columns' Metal1 ends M1.c1 past their last contact,
    which sits Cnt.c inside the Activ, and the gate contacts' Metal1 keeps M1.b from it."""
    return -k["Cnt_c"] + k["M1_c1"] + k["M1_b"] + pad_half(k)


def widest(kind, hv):
    """The widest single finger in um that the row takes; for PMOS, hv is whether any PMOS is thick-oxide."""
    t, k = row_template(template.load()), kit_rules()
    y1, y2 = row_limits(t, k, kind, hv)
    return (y2 - y1) / 1000


def row_template(t):
    """The values of tech/template.toml that the generator uses, in nm."""
    try:
        pair = lambda v: (nm(v[0]), nm(v[1]))
        return {
            "height": nm(t["cell"]["height"]), "site_width": nm(t["site"]["width"]),
            "rails": {"VSS": pair(t["rails"]["VSS_y"]), "VDD": pair(t["rails"]["VDD_y"])},
            "tie_bottom": pair(t["ties"]["VSS_Activ_y"]), "tie_top": pair(t["ties"]["VDD_Activ_y"]),
            "tie_cont_pitch": nm(t["ties"]["Cont_pitch"]), "tie_cont_x0": nm(t["ties"]["Cont_first_x"]),
            "nwell_y": pair(t["nwell"]["y"]), "nwell_overhang": nm(t["nwell"]["x_overhang"]),
            "psd_pmos": pair(t["psd"]["pmos_y"]), "psd_tie": pair(t["psd"]["tie_y"]),
            "psd_overhang": nm(t["psd"]["x_overhang"]),
            "tgo_edge_in": nm(t["thick_oxide"]["side_inset_min"]["value"]),
            "tgo_top_max": nm(t["thick_oxide"]["top_max"]["value"]),
            "m2_pitch": nm(t["tracks"]["Metal2"]["pitch"]),
            "gate_gap": {oxide: gate_gaps(t, oxide) for oxide in ("thin", "thick")},
        }
    except (KeyError, TypeError, IndexError) as e:
        raise LayoutError(f"tech/template.toml lacks or garbles {e}")


def gate_gaps(t, oxide):
    """Gate edge to gate edge in nm with a contact between and without one, as tech/template.toml gives
    them from the kit's cells."""
    entry = t.get("gate_pitch", {}).get(oxide)
    if not isinstance(entry, dict):
        raise LayoutError(f"tech/template.toml has no [gate_pitch.{oxide}]; run tech/measure_template.py")
    out = {}
    for key in ("contacted", "uncontacted"):
        value = entry.get(f"{key}_gap")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.05 <= value <= 5:
            raise LayoutError(f"tech/template.toml: [gate_pitch.{oxide}] {key}_gap is {value!r}, "
                              f"not a length in um")
        out[key] = nm(value)
    return out


def route_rules(k):
    via, end = k["V1_a"], k["V1_c1"]
    return Rules(m1_width=k["M1_a"], m1_space=k["M1_b"], m2_width=k["Mn_a"], m2_space=k["Mn_b"],
                 via=via, via_space=k["V1_b"],
                 m1_pad=(via + 2 * k["V1_c"], via + 2 * end), m2_pad=(via + 2 * end, max(k["Mn_a"], via + 2 * k["Mn_c"])))


def min_height(k, width):
    """Least height of a Metal1 piece of this width for M1.d (kit_rules keeps areas in 1000 nm^2), on 10 nm."""
    return -(-k["M1_d"] * 1000 // width // 10) * 10


def column_pitch(k):
    """Least distance between routing columns: Metal1 over a Via1 on each, M1.b apart."""
    r = route_rules(k)
    return r.m1_pad[0] + r.m1_space


def place(gen):
    """Place and draw the devices and the row; returns the cell's width in nm. A device that does not fit
    its row raises LayoutError here, before any routing."""
    k = gen.k
    gen.rules = route_rules(k)
    gen.xs, gen.ys, gen.labels = set(), set(), []
    ntop = max(gen.row_limits("n", False)[0] + nm(d.w) for d in gen.cell.devices if d.kind == "n")
    pdevs = [d for d in gen.cell.devices if d.kind == "p"]
    hv = any(d.hv for d in pdevs)
    pbot = gen.row_limits("p", hv)[0]
    # Each row's gate contacts lie in a line above its tallest Activ, their Metal1 M1.b clear of the
    # contact columns'; a PMOS gate with no room there takes the line below the PMOS row.
    ptop = pbot + max(nm(d.w) for d in pdevs)
    gen.gate_y = {"n": ntop + pad_rise(k), "p_above": ptop + pad_rise(k), "p_below": pbot - pad_rise(k)}
    width = gen.draw()
    # One Metal1 track in the channel, midway between the NMOS gate contacts and the PMOS contact columns
    bottom = min(b.y1 for b, _ in gen.strips["p"])
    gen.track_y = (gen.gate_y["n"] + pad_half(k) + bottom) // 10 * 5
    return width


def draw(gen):
    """Place, draw and route; returns a klayout.db.Layout holding the cell."""
    k = gen.k
    width = place(gen)
    rails = gen.t["rails"]
    lo = rails["VSS"][1] + k["M1_e"] + gen.rules.m1_pad[1] // 2
    hi = rails["VDD"][0] - k["M1_e"] - gen.rules.m1_pad[1] // 2
    # The grid: every terminal's x and y, rows every Y_STEP between the rails' keep-outs, the Metal2
    # columns, and a column midway across any gap wider than a column pitch. The router's spacing checks
    # decide what fits.
    off_grid = sorted(y for y in gen.ys if not lo <= y <= hi)
    if off_grid:
        raise LayoutError(f"terminals at y {off_grid} nm lie in the rails' keep-out ({lo} to {hi} nm is free)")
    ys = set(gen.ys) | set(range(lo - lo % 10, hi, Y_STEP)) | {gen.track_y}
    # Metal2 prefers the template's column grid
    columns = set(range(gen.t["m2_pitch"], width, gen.t["m2_pitch"]))
    xs = set(gen.xs) | columns
    srt = sorted(xs)
    for a, b in zip(srt, srt[1:]):
        if b - a > column_pitch(k):
            xs.add((a + b) // 2 // 5 * 5)
    nets = {n: t for n, t in gen.terms.items() if len(t) > 1}
    # Each port of metal2_pins ends on a Via1 whose Metal2 pad is long enough for Mn.d, so the block's
    # router can land a Via2 there: the cell's own wiring walls in its Metal1.
    stub = None
    if gen.metal2_pins:
        across = gen.rules.m2_pad[0]
        stub = (10 * math.ceil(k["Mn_d"] * 1000 / across / 10), across)
        anywhere = [("pin", x, y) for x in sorted(columns) for y in sorted(ys)]
        for port in gen.metal2_pins:
            nets[port] = gen.terms[port] + [anywhere]
    router = Router(xs, ys, gen.rules, gen.shapes, m2_xs=columns, stub=stub)
    try:
        routes = router.route_all(nets, gen.rounds)
    except RouteError as e:
        e.width = width
        raise
    gen.route_rounds = router.rounds
    drawn = router.shapes(routes)
    for layer in ("m1", "m2", "v1"):
        gen.shapes.layer(layer).extend(drawn.layer(layer))
    return _write(gen, width)


LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
          "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "pSD": (14, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "prBoundary": (189, 4)}


def _write(gen, width):
    gen.short = []
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(gen.cell.name)
    idx = {name: layout.layer(*ln) for name, ln in LAYERS.items()}
    regions = {}
    for name, b in gen.fixed:
        regions.setdefault(name, db.Region()).insert(db.Box(b.x1, b.y1, b.x2, b.y2))
    for layer, name in (("m1", "Metal1"), ("m2", "Metal2"), ("v1", "Via1")):
        nets = {}
        for b, net in gen.shapes.layer(layer):
            if layer == "m1" and net in ("VDD", "VSS") and b.x1 == 0 and b.x2 == width:
                continue  # the rail's keep-out; the rail itself is in gen.fixed
            nets.setdefault(net, db.Region()).insert(db.Box(b.x1, b.y1, b.x2, b.y2))
        space = {"m1": gen.k["M1_b"], "m2": gen.k["Mn_b"]}.get(layer)
        least = {"m1": gen.k["M1_d"], "m2": gen.k["Mn_d"]}.get(layer)
        width = {"m1": gen.k["M1_a"], "m2": gen.k["Mn_a"]}.get(layer)
        mended = []   # (Box, net) of every net's Metal after its mends, for the nets mended after it
        for net, region in nets.items():
            if space:
                # A gap within one net narrower than the spacing is a notch (M1.b, Mn.b), so fill it: grow
                # by half the spacing and shrink back. The fill can come within half a spacing of another
                # net only where the router left exactly the spacing; the kit's DRC judges the result.
                region = region.sized(space // 2).sized(-(space // 2))
                others = [b for b, other in gen.shapes.layer(layer) + mended if other != net]
                region = _fill_notches(region, space, others)
                region = _widen_necks(region, width, space, others)
                region = _fill_notches(region, space, others)
                region, short = _least_area(region, least * 1000, space, others, width)
                gen.short += [(layer, b) for b in short]
                for poly in region.each():
                    for trap in poly.decompose_trapezoids(db.Polygon.TD_simple):
                        b = trap.bbox()
                        mended.append((Box(b.left, b.bottom, b.right, b.top), net))
            regions.setdefault(name, db.Region()).insert(region)
    for name, region in regions.items():
        top.shapes(idx[name]).insert(region.merged())
    for layer_name, text, x, y in gen.labels + _port_labels(gen):
        top.shapes(idx[layer_name]).insert(db.Text(text, db.Trans(db.Vector(x, y))))
    return layout


def _widen_necks(region, narrowest, space, others):
    """Fill each neck narrower than the layer's least width (M1.a, M2.a) that two wires of one net leave
    where they join a step apart, with a box of the least width across it in y or in x, whichever leaves
    fewer necks, where that keeps the spacing from every box of another net."""
    region = region.merged()
    for pair in region.width_check(narrowest).each():
        b = pair.bbox()
        before = region.width_check(narrowest).count()
        grow_y, grow_x = narrowest - b.height(), narrowest - b.width()
        candidates = []
        if grow_y > 0:
            candidates.append(Box(b.left, b.bottom - grow_y // 2, b.right, b.top + grow_y - grow_y // 2))
        if grow_x > 0:
            candidates.append(Box(b.left - grow_x // 2, b.bottom, b.right + grow_x - grow_x // 2, b.top))
        for box in candidates:
            box = Box(box.x1 // 5 * 5, box.y1 // 5 * 5, -(-box.x2 // 5) * 5, -(-box.y2 // 5) * 5)
            if not all(box.dist(o) >= space for o in others):
                continue
            trial = (region + db.Region(db.Box(box.x1, box.y1, box.x2, box.y2))).merged()
            if trial.width_check(narrowest).count() < before:
                region = trial
                break
    return region


def _fill_notches(region, space, others):
    """Fill each notch of one net narrower than the spacing: a dent with the box between its sides, and a
    pair of corners closer than the spacing (a staircase where two pads meet a step apart) with a box
    reaching half a spacing past both, where the box keeps the spacing from every box of another net
    and leaves fewer notches."""
    region = region.merged()
    for pair in region.notch_check(space).each():
        b = pair.bbox()
        before = region.notch_check(space).count()
        half = space // 2
        for box in (Box(b.left, b.bottom, b.right, b.top),
                    Box((b.left - half) // 5 * 5, (b.bottom - half) // 5 * 5,
                        -(-(b.right + half) // 5) * 5, -(-(b.top + half) // 5) * 5)):
            if box.x1 == box.x2 or box.y1 == box.y2 or not all(box.dist(o) >= space for o in others):
                continue
            trial = (region + db.Region(db.Box(box.x1, box.y1, box.x2, box.y2))).merged()
            if trial.notch_check(space).count() < before:
                region = trial
                break
    return region


def _least_area(region, area, space, others, narrowest):
    """Lengthen every piece of region under the least area (M1.d, Mn.d): its lowest, highest, leftmost or
    rightmost rectangle runs on past the piece's edge, as far as the area needs, where the part added keeps
    the spacing from every box of another net. A piece with no such room stays as it is, for the kit's DRC
    to report."""
    out = db.Region()
    short = []
    for poly in region.merged().each():
        missing = area - poly.area()
        if missing <= 0:
            out.insert(poly)
            continue
        ways = [way for more in (1, 1.5, 2, 3) for way in _lengthened(poly, int(missing * more), narrowest)]
        for added in ways:
            if not all(a.dist(o) >= space for a in added for o in others):
                continue
            grown = db.Region(poly)
            for a in added:
                grown.insert(db.Box(a.x1, a.y1, a.x2, a.y2))
            grown.merge()
            if (grown.area() >= area and grown.width_check(narrowest).is_empty()
                    and grown.notch_check(space).is_empty()):
                out.insert(grown)
                break
        else:
            out.insert(poly)
            short.append(poly.bbox())
    return out, short


def _lengthened(poly, missing, narrowest):
    """Candidate pieces to add to poly, one list per way of lengthening it, the shortest first. A rectangle
    narrower than the layer's least width is never lengthened."""
    boxes = [t.bbox() for t in poly.decompose_trapezoids(db.Polygon.TD_simple)]
    bottom = min(boxes, key=lambda b: (b.bottom, b.left))
    top = max(boxes, key=lambda b: (b.top, b.left))
    left = min(boxes, key=lambda b: (b.left, b.bottom))
    right = max(boxes, key=lambda b: (b.right, b.bottom))
    step = lambda across: -(-missing // across // 10) * 10
    ways = []
    if bottom.width() >= narrowest:
        d = step(bottom.width())
        ways.append([Box(bottom.left, bottom.bottom - d, bottom.right, bottom.bottom)])
    if top.width() >= narrowest:
        u = step(top.width())
        ways.append([Box(top.left, top.top, top.right, top.top + u)])
    if left.height() >= narrowest:
        l = step(left.height())
        ways.append([Box(left.left - l, left.bottom, left.left, left.top)])
    if right.height() >= narrowest:
        r = step(right.height())
        ways.append([Box(right.right, right.bottom, right.right + r, right.top)])
    # a foot or a head: the lowest or highest rectangle widened at its outer edge, one side or both
    for box, at_bottom in ((bottom, True), (top, False)):
        if box.width() < narrowest:
            continue
        y1, y2 = (box.bottom, box.bottom + narrowest) if at_bottom else (box.top - narrowest, box.top)
        e = step(narrowest)
        ways.append([Box(box.left - e, y1, box.left, y2)])
        ways.append([Box(box.right, y1, box.right + e, y2)])
        half = -(-e // 2 // 10) * 10
        ways.append([Box(box.left - half, y1, box.left, y2), Box(box.right, y1, box.right + half, y2)])
    # both ends, in steps of a tenth
    if bottom.width() == top.width() >= narrowest:
        d = step(bottom.width())
        for part in range(10, d, max(10, d // 100 * 10)):
            ways.append([Box(bottom.left, bottom.bottom - part, bottom.right, bottom.bottom),
                         Box(top.left, top.top, top.right, top.top + d - part)])
    if left.height() == right.height() >= narrowest:
        l = step(left.height())
        for part in range(10, l, max(10, l // 100 * 10)):
            ways.append([Box(left.left - part, left.bottom, left.left, left.top),
                         Box(right.right, right.bottom, right.right + l - part, right.top)])
    return sorted(ways, key=lambda way: sum((a.x2 - a.x1) + (a.y2 - a.y1) for a in way))


def _port_labels(gen):
    """One Metal1 label per signal port, on the first terminal of its net."""
    out = []
    for port in gen.cell.ports:
        if port in ("VDD", "VSS"):
            continue
        if port not in gen.terms:
            raise LayoutError(f"port {port} has no terminal in the layout")
        _, x, y = gen.terms[port][0][0]
        out.append(("Metal1.text", port, x, y))
    return out


def generator(cdl, layout_toml):
    cell = netlist.read(cdl)
    conf = _read_toml(layout_toml)
    netlist.check_pins(cell, conf.get("ports", "").split())
    if conf.get("path") != "fallback":
        raise LayoutError(f"{layout_toml}: path is '{conf.get('path')}', not fallback")
    if "placement" not in conf:
        raise LayoutError(f"{layout_toml}: no placement file named")
    placement = _read_toml(conf["placement"])
    pins = conf.get("metal2_pins", [])
    if not isinstance(pins, list) or not all(isinstance(p, str) for p in pins):
        raise LayoutError(f"{layout_toml}: metal2_pins must be a list of port names")
    return Generator(cell, placement, row_template(template.load()), kit_rules(), pins)


def fit(cdl, layout_toml):
    """The width in um that CDL takes by the fallback path, from placement alone; LayoutError where a
    device does not fit. The loop calls it before a candidate is simulated."""
    return place(generator(cdl, layout_toml)) / 1000


def build(cdl, layout_toml, out_gds):
    """Draw CDL by its committed path into OUT_GDS; on any failure no GDS is left behind.
    The top cell takes the name of the CDL's .SUBCKT (the sized CDL of a drive names the drive)."""
    out_gds = Path(out_gds)
    if out_gds.exists():
        out_gds.unlink()
    least = _read_toml(layout_toml).get("least_spread_nm", 0)
    if least not in SPREADS:
        raise LayoutError(f"{layout_toml}: least_spread_nm is {least!r}, not one of {list(SPREADS)}")
    refusals = []
    for spread in (s for s in SPREADS if s >= least):
        try:
            gen, layout = _draw_long(cdl, layout_toml, spread)
            break
        except RouteError as e:
            refusals.append(f"{e} at {e.width / 1000:.2f} um")
    else:
        raise LayoutError(f"the generator cannot route {netlist.read(cdl).name}: " + "; ".join(refusals))
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_name(out_gds.name + ".tmp")
    layout.write(str(tmp), db.SaveLayoutOptions())
    tmp.rename(out_gds)
    return gen


def _draw_long(cdl, layout_toml, spread):
    """Draw the cell with every contacted gap widened by spread nm; where the routes leave a contact
    column short of M1.d, draw it again with that column long enough."""
    long = set()
    for _ in range(LONG_TRIES):
        gen = generator(cdl, layout_toml)
        gen.spread = spread
        gen.long = set(long)
        layout = draw(gen)
        found = {(kind, (b.x1 + b.x2) // 2) for kind in ("n", "p") for b, _ in gen.strips[kind]
                 for layer, piece in gen.short
                 if layer == "m1" and piece.contains(db.Point((b.x1 + b.x2) // 2, (b.y1 + b.y2) // 2))}
        if found <= long:
            break
        long |= found
    return gen, layout


def _read_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise LayoutError(f"{path}: {e}")
