"""The klayout.db layout generator: one NMOS row and one PMOS row on the kit's row template, diffusion shared
where neighbours share a net, thin- and thick-oxide PMOS in one row ThickGateOx's spacing apart, Metal1 and
Metal2 routing by yacrdl.layout.route.

    build(CDL, LAYOUT_TOML, OUT_GDS); `python3 -m yacrdl.cli gds CELL` runs it for a cell.

Rule values come from the kit's DRC rule table and the row from tech/template.toml; nothing is typed twice.
"""
import json
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from yacrdl import netlist, template
from yacrdl.layout.route import Box, Router, Rules, Shapes, RouteError, around

RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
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


class Generator:
    def __init__(self, cell, placement, tpl, rules):
        self.cell, self.placement, self.t, self.k = cell, placement, tpl, rules
        self.shapes = Shapes()
        self.fixed = []   # (layer, Box) drawn as they are
        self.terms = {}   # net -> list of terminals, each a list of (layer, x, y)
        self.rounds = int(placement.get("route_rounds", 1))

    # -- placement -------------------------------------------------------------------------------------------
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

    @staticmethod
    def _shares(a, b):
        return a.w == b.w and a.l == b.l and a.model == b.model and bool({a.d, a.s} & {b.d, b.s})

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

    # -- drawing ---------------------------------------------------------------------------------------------
    def half_pitch(self, dev):
        # Contact and gate columns are routing columns too, so they keep column_pitch apart (rounded to 5 nm).
        least = self.k["Cnt_a"] // 2 + self.k["Cnt_f"] + nm(dev.l) // 2
        return -(-max(least, column_pitch(self.k)) // 5) * 5

    def row_limits(self, kind, hv):
        return row_limits(self.t, self.k, kind, hv)

    def draw(self):
        rows = self.rows()
        k = self.k
        end = k["Cnt_a"] // 2 + k["Cnt_c"]            # Activ beyond the outer contact centre
        x0 = {"n": 0, "p": 0}
        placed = {"n": [], "p": []}
        contacts = {"n": [], "p": []}                   # (x, net, chain width)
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
                nets = self.orient(chain)
                xs = [x]
                for dev, (left, right) in zip(chain, nets):
                    hp = self.half_pitch(dev)
                    placed[kind].append(Placed(dev, left, right, xs[-1] + hp, kind))
                    xs.append(xs[-1] + 2 * hp)
                col_nets = [nets[0][0]] + [r for _, r in nets]
                for cx, net in zip(xs, col_nets):
                    contacts[kind].append((cx, net, nm(chain[0].w)))
                self._activ(kind, chain, xs[0] - end, xs[-1] + end)
                if hv:
                    self.hv_chains.append((xs[0] - end, xs[-1] + end))
                x, prev = xs[-1], hv
            x0[kind] = x + end + self._edge_gap(prev)
        site = self.t["site_width"]
        width = -(-max(x0.values()) // site) * site
        self.width = width
        self._row_template(width)
        for kind in ("n", "p"):
            for p in placed[kind]:
                self._gate(p)
            for cx, net, w in contacts[kind]:
                self._contact_column(kind, cx, net, w)
        self._tgo(placed["p"], width)
        return width

    def _activ(self, kind, chain, x1, x2):
        y1, ymax = self.row_limits(kind, self.row_hv(kind))
        w = nm(chain[0].w)
        if y1 + w > ymax:
            raise LayoutError(f"the generator cannot place {chain[0].name}: W {chain[0].w} um is over the "
                              f"{(ymax - y1) / 1000:.3f} um the row allows")
        self.fixed.append(("Activ", Box(x1, y1, x2, y1 + w)))
        if kind == "p":
            self.fixed.append(("pSD", Box(x1 - self.k["pSD_c"], y1 - self.k["pSD_c"],
                                          x2 + self.k["pSD_c"], y1 + w + self.k["pSD_c"])))

    def row_hv(self, kind):
        return any(d.hv for d in self.cell.devices if d.kind == kind)

    def _ybounds(self, kind, dev):
        y1, _ = self.row_limits(kind, self.row_hv(kind))
        return y1, y1 + nm(dev.w)

    def _gate(self, p):
        k = self.k
        y1, y2 = self._ybounds(p.row, p.dev)
        hl = nm(p.dev.l) // 2
        pad = k["Cnt_a"] // 2 + k["Cnt_d"]
        # Gate contacts sit above the Activ in both rows: the NMOS ones in the channel, the PMOS ones
        # between the PMOS row and the VDD rail.
        yc = self.gate_y[p.row]
        poly = Box(p.xg - hl, y1 - k["Gat_c"], p.xg + hl, yc + pad)
        self.fixed.append(("GatPoly", poly))
        self.fixed.append(("GatPoly", around(p.xg, yc, max(pad, hl), pad)))
        self.fixed.append(("Cont", around(p.xg, yc, k["Cnt_a"] // 2, k["Cnt_a"] // 2)))
        # The gate's Metal1 is one via pad wide and tall enough for M1.d on its own.
        w = self.rules.m1_pad[0]
        h = max(self.rules.m1_pad[1], min_height(self.k, w))
        m1 = around(p.xg, yc, w // 2, h // 2)
        self.shapes.m1.append((m1, p.dev.g))
        self.terms.setdefault(p.dev.g, []).append([("m1", p.xg, yc)])
        self.xs.add(p.xg)
        self.ys.add(yc)

    def _contact_column(self, kind, cx, net, w):
        k = self.k
        y1, _ = self.row_limits(kind, self.row_hv(kind))
        n = max(1, (w - 2 * k["Cnt_c"] + k["Cnt_b"]) // (k["Cnt_a"] + k["Cnt_b"]))
        span = n * k["Cnt_a"] + (n - 1) * k["Cnt_b"]
        cy0 = y1 + (w - span) // 2
        ys = []
        for i in range(n):
            cy = cy0 + i * (k["Cnt_a"] + k["Cnt_b"]) + k["Cnt_a"] // 2
            self.fixed.append(("Cont", around(cx, cy, k["Cnt_a"] // 2, k["Cnt_a"] // 2)))
            ys.append(cy)
        # Metal1 over the column: one routing wire wide, M1.c1 beyond the contacts, and tall enough for M1.d.
        hw = self.rules.m1_width // 2
        h = max(span + 2 * k["M1_c1"], min_height(k, self.rules.m1_width))
        mid = cy0 + span // 2
        strip = Box(cx - hw, mid - h // 2, cx + hw, mid + h - h // 2)
        rails = self.t["rails"]
        if net == "VSS":
            strip = Box(strip.x1, rails["VSS"][0], strip.x2, strip.y2)
        elif net == "VDD":
            strip = Box(strip.x1, strip.y1, strip.x2, rails["VDD"][1])
        self.shapes.m1.append((strip, net))
        if net not in ("VDD", "VSS"):
            self.terms.setdefault(net, []).append([("m1", cx, y) for y in ys])
            self.xs.add(cx)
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
        y1, y2 = self._ybounds("p", hv[0].dev)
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


def row_limits(t, k, kind, hv):
    """Lowest and highest Activ y in nm of a device in the NMOS ("n") or PMOS ("p") row."""
    if kind == "n":
        return t["psd_tie"][1] + k["pSD_j"], t["nwell_y"][0] - k["NW_d"]
    # The PMOS gate contacts sit above the row, with their Metal1 M1.e below the VDD rail.
    gate_room = t["rails"]["VDD"][0] - k["M1_e"] - min_height(k, route_rules(k).m1_pad[0]) // 2 \
        - k["Cnt_e"] - k["Cnt_a"] // 2
    if hv:
        return t["nwell_y"][0] + k["NW_c1"], min(t["tgo_top_max"] - k["TGO_c"], gate_room)
    return t["nwell_y"][0] + k["NW_c"], min(t["tie_top"][0] - k["Act_b"], gate_room)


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
        }
    except (KeyError, TypeError, IndexError) as e:
        raise LayoutError(f"tech/template.toml lacks or garbles {e}")


def route_rules(k):
    via, end = k["V1_a"], k["V1_c1"]
    return Rules(m1_width=via + 2 * k["V1_c"], m1_space=k["M1_b"], m2_width=k["Mn_a"], m2_space=k["Mn_b"],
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
    # Gate contacts sit Cnt.e above the Activ; their Metal1 lies in gate columns, which keep column_pitch
    # from the contact columns, so it needs no more room.
    pw = max(nm(d.w) for d in pdevs)
    gen.gate_y = {"n": ntop + k["Cnt_e"] + k["Cnt_a"] // 2, "p": pbot + pw + k["Cnt_e"] + k["Cnt_a"] // 2}
    return gen.draw()


def draw(gen):
    """Place, draw and route; returns a klayout.db.Layout holding the cell."""
    k = gen.k
    width = place(gen)
    rails = gen.t["rails"]
    lo = rails["VSS"][1] + k["M1_e"] + gen.rules.m1_pad[1] // 2
    hi = rails["VDD"][0] - k["M1_e"] - gen.rules.m1_pad[1] // 2
    # The grid: every terminal's x and y, rows every Y_STEP between the rails' keep-outs, and a column
    # midway across any gap wider than a column pitch. The router's spacing checks decide what fits.
    off_grid = sorted(y for y in gen.ys if not lo <= y <= hi)
    if off_grid:
        raise LayoutError(f"terminals at y {off_grid} nm lie in the rails' keep-out ({lo} to {hi} nm is free)")
    ys = set(gen.ys) | set(range(lo - lo % 10, hi, Y_STEP))
    xs = set(gen.xs)
    srt = sorted(xs)
    for a, b in zip(srt, srt[1:]):
        if b - a > column_pitch(k):
            xs.add((a + b) // 2 // 5 * 5)
    nets = {n: t for n, t in gen.terms.items() if len(t) > 1}
    router = Router(xs, ys, gen.rules, gen.shapes)
    try:
        routes = router.route_all(nets, gen.rounds)
    except RouteError as e:
        raise LayoutError(f"the generator cannot route {gen.cell.name}: {e}")
    gen.route_rounds = router.rounds
    drawn = router.shapes(routes)
    for layer in ("m1", "m2", "v1"):
        gen.shapes.layer(layer).extend(drawn.layer(layer))
    return _write(gen, width)


LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
          "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "pSD": (14, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "prBoundary": (189, 4)}


def _write(gen, width):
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
        for region in nets.values():
            if space:
                # A gap within one net narrower than the spacing is a notch (M1.b, Mn.b), so fill it: grow
                # by half the spacing and shrink back. The fill can come within half a spacing of another
                # net only where the router left exactly the spacing; the kit's DRC judges the result.
                region = region.sized(space // 2).sized(-(space // 2))
            regions.setdefault(name, db.Region()).insert(region)
    for name, region in regions.items():
        top.shapes(idx[name]).insert(region.merged())
    for layer_name, text, x, y in gen.labels + _port_labels(gen):
        top.shapes(idx[layer_name]).insert(db.Text(text, db.Trans(db.Vector(x, y))))
    return layout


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
    return Generator(cell, placement, row_template(template.load()), kit_rules())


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
    gen = generator(cdl, layout_toml)
    layout = draw(gen)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_name(out_gds.name + ".tmp")
    layout.write(str(tmp), db.SaveLayoutOptions())
    tmp.rename(out_gds)
    return gen


def _read_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise LayoutError(f"{path}: {e}")
