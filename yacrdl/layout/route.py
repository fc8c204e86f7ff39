"""A small negotiated-congestion grid router for one cell: Metal1 (mostly vertical), Metal2 (mostly
horizontal), Via1 between. Coordinates are integers in nm.

Every grid step and via is a resource with the shapes it draws. Two resources of different nets conflict
when their shapes on a layer come closer than that layer's spacing; a resource that conflicts with a
fixed shape of another net is never used. Nets are routed over and over, each round making shared
resources dearer, until no two nets conflict (PathFinder's scheme). What this cannot check (notches within
one net, minimum areas) is mended or judged later by the kit's DRC.
"""
import heapq
import math
from bisect import bisect_left, bisect_right
from collections import defaultdict
from dataclasses import dataclass, field


OFF_COLUMN = 4


class RouteError(Exception):
    """Nets that the router could not connect without a conflict."""


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def dist(self, o):
        dx = max(0, o.x1 - self.x2, self.x1 - o.x2)
        dy = max(0, o.y1 - self.y2, self.y1 - o.y2)
        return math.hypot(dx, dy)


def around(x, y, hx, hy):
    return Box(x - hx, y - hy, x + hx, y + hy)


@dataclass
class Rules:
    m1_width: int      # Metal1 wire: wide enough to hold a Via1 with V1.c on its sides
    m1_space: int      # M1.b
    m2_width: int      # Mn.a
    m2_space: int      # Mn.b
    via: int           # V1.a
    via_space: int     # V1.b
    m1_pad: tuple      # (w, h) Metal1 over a Via1: V1.c on the sides, V1.c1 at the ends (vertical)
    m2_pad: tuple      # (w, h) Metal2 over a Via1: Mn.c1 at the ends (horizontal), Mn.c on the sides


@dataclass
class Shapes:
    """Shapes in the cell, per layer, each as (Box, net)."""
    m1: list = field(default_factory=list)
    m2: list = field(default_factory=list)
    v1: list = field(default_factory=list)

    def layer(self, name):
        return getattr(self, name)


class _Index:
    """Boxes grouped by their x extent, each group sorted by its lowest y."""

    def __init__(self, entries):
        groups = defaultdict(list)
        for box, item in entries:
            groups[box.x1, box.x2].append((box.y1, box.y2, item))
        self.columns = []
        for (x1, x2), rows in sorted(groups.items()):
            rows.sort(key=lambda row: row[0])
            lows = [y1 for y1, _, _ in rows]
            items = [item for _, _, item in rows]
            self.columns.append((x1, x2, lows, rows, items, max(y2 - y1 for y1, y2, _ in rows)))
        self.lefts = [column[0] for column in self.columns]
        self.widest = max((x2 - x1 for x1, x2, *_ in self.columns), default=0)
        self.reached = {}

    def _columns_near(self, x1, x2, reach):
        """The columns closer than reach in x to the extent x1 to x2, each with the least gap in y (span)
        that keeps its rows out of reach. The answer is kept, since most queries share a column's extent."""
        key = (x1, x2, reach)
        if key not in self.reached:
            found = []
            first = bisect_right(self.lefts, x1 - reach - self.widest)
            last = bisect_left(self.lefts, x2 + reach)
            for cx1, cx2, lows, rows, items, tallest in self.columns[first:last]:
                dx = max(0, cx1 - x2, x1 - cx2)
                if dx < reach:
                    # dy * dy < reach * reach - dx * dx holds exactly where dy < span
                    span = math.isqrt(reach * reach - dx * dx - 1) + 1
                    found.append((span, lows, rows, items, tallest))
            self.reached[key] = found
        return self.reached[key]

    def near(self, box, reach):
        """The items whose boxes come closer to box than reach."""
        found = []
        for span, lows, rows, items, tallest in self._columns_near(box.x1, box.x2, reach):
            # Rows that start above floor and below box.y2 + span are all near, so only the rows that start
            # lower are tested.
            floor = box.y1 - span
            start = bisect_right(lows, floor - tallest)
            middle = bisect_right(lows, floor)
            end = bisect_left(lows, box.y2 + span)
            found.extend(item for _, y2, item in rows[start:middle] if y2 > floor)
            found.extend(items[middle:end])
        return found


class Router:
    PRESENT = (0.5, 1.6)   # the cost of a shared resource: first factor, growth a round
    HISTORY = 200          # cost added to a resource each round it ends shared

    def __init__(self, xs, ys, rules, fixed, m2_xs=None, stub=None):
        self.xs, self.ys, self.r, self.fixed = sorted(set(xs)), sorted(set(ys)), rules, fixed
        # (w, h) of a pin's Metal2 over a Via1 on a column; a node ("pin", x, y) is reached through one
        self.stub = stub
        # Columns where vertical Metal2 and vias cost their plain price; horizontal Metal2 and Metal2 or a via
        # off them cost OFF_COLUMN times it. None: the old pricing, the wrong way three times.
        self.m2_cols = None if m2_xs is None else {i for i, x in enumerate(self.xs) if x in set(m2_xs)}
        self.space = {"m1": rules.m1_space, "m2": rules.m2_space, "v1": rules.via_space}
        self._build()

    # -- resources ---------------------------------------------------------------------------------------------
    def _shapes_of(self, res):
        kind = res[0]
        if kind == "stub":
            x, y = self.xs[res[1]], self.ys[res[2]]
            w1, h1 = self.r.m1_pad
            w2, h2 = self.stub
            v = self.r.via // 2
            return [("m1", around(x, y, w1 // 2, h1 // 2)), ("m2", around(x, y, w2 // 2, h2 // 2)),
                    ("v1", around(x, y, v, v))]
        if kind in ("via", "turned"):
            x, y = self.xs[res[1]], self.ys[res[2]]
            w1, h1 = self.r.m1_pad
            w2, h2 = self.r.m2_pad
            if kind == "turned":
                # the same via with each pad turned a quarter: Metal1 along x, Metal2 along y
                w1, h1, w2, h2 = h1, w1, h2, w2
            v = self.r.via // 2
            return [("m1", around(x, y, w1 // 2, h1 // 2)), ("m2", around(x, y, w2 // 2, h2 // 2)),
                    ("v1", around(x, y, v, v))]
        layer, i, j, ni, nj = res
        w = (self.r.m1_width if layer == "m1" else self.r.m2_width) // 2
        ax, ay, bx, by = self.xs[i], self.ys[j], self.xs[ni], self.ys[nj]
        return [(layer, Box(min(ax, bx) - w, min(ay, by) - w, max(ax, bx) + w, max(ay, by) + w))]

    def _moves(self, node):
        """The steps out of a node in search order, each as (next node, resource, base cost)."""
        layer, i, j = node
        out = []
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if not (0 <= ni < len(self.xs) and 0 <= nj < len(self.ys)):
                continue
            res = (layer, min(i, ni), min(j, nj), max(i, ni), max(j, nj))
            length = abs(self.xs[ni] - self.xs[i]) + abs(self.ys[nj] - self.ys[j])
            if self.m2_cols is None:
                wrong = (layer == "m1" and dj == 0) or (layer == "m2" and di == 0)
                out.append(((layer, ni, nj), res, length * (3 if wrong else 1)))
            elif layer == "m1":
                out.append(((layer, ni, nj), res, length))
            else:
                out.append(((layer, ni, nj), res, length * (1 if dj and i in self.m2_cols else OFF_COLUMN)))
        off = self.m2_cols is not None and i not in self.m2_cols
        out.append((("m2" if layer == "m1" else "m1", i, j), ("via", i, j), 600 * (OFF_COLUMN if off else 1)))
        if self.m2_cols is not None:
            out.append((("m2" if layer == "m1" else "m1", i, j), ("turned", i, j), 600 * (OFF_COLUMN if off else 1)))
        if self.stub is not None and layer == "m1" and not off:
            out.append((("pin", i, j), ("stub", i, j), 600))
        return out

    def _build(self):
        # Resources and their shapes
        self.res = []
        for i in range(len(self.xs)):
            for j in range(len(self.ys)):
                self.res.append(("via", i, j))
                if self.stub is not None and (self.m2_cols is None or i in self.m2_cols):
                    self.res.append(("stub", i, j))
                if self.m2_cols is not None:
                    self.res.append(("turned", i, j))
                for layer in ("m1", "m2"):
                    if i + 1 < len(self.xs):
                        self.res.append((layer, i, j, i + 1, j))
                    if j + 1 < len(self.ys):
                        self.res.append((layer, i, j, i, j + 1))
        self.shape = {res: self._shapes_of(res) for res in self.res}
        self.moves = {(layer, i, j): self._moves((layer, i, j))
                      for layer in ("m1", "m2") for i in range(len(self.xs)) for j in range(len(self.ys))}
        self.moves.update({("pin", res[1], res[2]): [] for res in self.res if res[0] == "stub"})

        # Shape index per layer
        drawn = defaultdict(list)
        for res, shapes in self.shape.items():
            for layer, box in shapes:
                drawn[layer].append((box, res))
        index = {layer: _Index(entries) for layer, entries in drawn.items()}

        # Nets of the fixed shapes near each resource
        near_nets = defaultdict(set)
        for layer, grid in index.items():
            for box, net in self.fixed.layer(layer):
                for res in grid.near(box, self.space[layer]):
                    near_nets[res].add(net)
        self.blocked = {}   # resource -> nets it may still serve (None: any), from fixed shapes
        for res in self.res:
            nets = near_nets.get(res)
            if nets is not None and len(nets) > 1:
                nets = set()
            self.blocked[res] = nets

        # Resources whose shapes come too close
        self.conflicts = {}
        for res, shapes in self.shape.items():
            near = set()
            for layer, box in shapes:
                near.update(index[layer].near(box, self.space[layer]))
            self.conflicts[res] = near

    # -- search ------------------------------------------------------------------------------------------------
    # A net taking or leaving res is counted at every resource in conflict with res, which relies on the
    # conflicts being symmetric.
    def _take(self, res, net):
        if net not in self.used[res]:
            self.used[res].add(net)
            for other in self.conflicts[res]:
                nets = self.nearby[other]
                nets[net] = nets.get(net, 0) + 1

    def _release(self, res, net):
        if net in self.used[res]:
            self.used[res].discard(net)
            for other in self.conflicts[res]:
                nets = self.nearby[other]
                if nets[net] == 1:
                    del nets[net]
                else:
                    nets[net] -= 1

    def _search(self, sources, targets, net):
        # A step is usable where no fixed shape of another net is near it; its cost grows with the nets
        # that share it now (present) and with the rounds it ended shared (history).
        dist = {s: 0 for s in sources}
        prev = {}
        heap = [(0, s) for s in sources]
        heapq.heapify(heap)
        moves, blocked, nearby, hist, pres = self.moves, self.blocked, self.nearby, self.hist, self.pres
        pop, push, inf = heapq.heappop, heapq.heappush, math.inf
        while heap:
            d, node = pop(heap)
            if d > dist.get(node, inf):
                continue
            if node in targets:
                path = []
                while node in prev:
                    node, res = prev[node]
                    path.append(res)
                return path, node
            for nxt, res, base in moves[node]:
                allowed = blocked[res]
                if allowed is not None and (len(allowed) != 1 or net not in allowed):
                    continue
                nets = nearby.get(res)
                others = (len(nets) - (net in nets)) if nets else 0
                nd = d + (base + hist.get(res, 0)) * (1 + pres * others)
                if nd < dist.get(nxt, inf):
                    dist[nxt] = nd
                    prev[nxt] = (node, res)
                    push(heap, (nd, nxt))
        return None, None

    def node(self, layer, x, y):
        return (layer, self.xs.index(x), self.ys.index(y))

    def _route_net(self, net, terms):
        nodes_of = [[self.node(*p) for p in t] for t in terms]
        tree = set(nodes_of[0])
        used = []
        left = nodes_of[1:]
        while left:
            targets = {n: k for k, t in enumerate(left) for n in t}
            path, end = self._search(tree, targets, net)
            if path is None:
                raise RouteError(f"net {net}: no path to {len(left)} terminal(s)")
            reached = targets[end] if not path else None   # a terminal on the tree already
            for res in path:
                used.append(res)
                for n in self._ends(res):
                    tree.add(n)
                    if n in targets and reached is None:
                        reached = targets[n]
            left.pop(reached)
        return used

    @staticmethod
    def _ends(res):
        if res[0] in ("via", "turned"):
            return [("m1", res[1], res[2]), ("m2", res[1], res[2])]
        if res[0] == "stub":
            return [("m1", res[1], res[2]), ("m2", res[1], res[2]), ("pin", res[1], res[2])]
        layer, i, j, ni, nj = res
        return [(layer, i, j), (layer, ni, nj)]

    def route_all(self, terminals, rounds):
        """terminals: net -> list of terminals, each a list of (layer, x, y). Returns net -> resources."""
        if rounds < 1:
            raise RouteError(f"route_rounds is {rounds}; it must be a count of at least 1")
        self.used = defaultdict(set)
        self.nearby = defaultdict(dict)   # resource -> net -> how many resources in conflict with it the net holds
        self.hist = defaultdict(int)
        self.pres = self.PRESENT[0]
        routes = {}
        order = sorted(terminals, key=lambda n: (-len(terminals[n]), n))
        for round_no in range(1, rounds + 1):
            for net in order:
                for res in routes.get(net, ()):
                    self._release(res, net)
                routes[net] = self._route_net(net, terminals[net])
                for res in routes[net]:
                    self._take(res, net)
            clashes = self._clashes(routes)
            if not clashes:
                self.rounds = round_no
                return routes
            for res in clashes:
                self.hist[res] += self.HISTORY
            self.pres *= self.PRESENT[1]
        raise RouteError(f"{len(clashes)} conflicting grid steps left after {rounds} rounds, "
                         f"nets {sorted({n for r in clashes for n in self.used[r]})}")

    def _clashes(self, routes):
        out = set()
        for net, rs in routes.items():
            for res in rs:
                nets = self.nearby[res]
                if len(nets) > (net in nets):
                    out.add(res)
        return out

    def shapes(self, routes):
        """The drawn shapes of the routes as Shapes, each with its net. Where two vias of one net come
        closer than V1.b and join the same Metal1 and Metal2 pieces, the second Via1 is left out. Pieces
        of one net closer than the spacing count as one, since the mends fill the gap between them."""
        out = Shapes()
        for net, rs in routes.items():
            drawn = [(layer, box) for res in sorted(set(rs), key=repr) for layer, box in self.shape[res]]
            m1 = _pieces([box for layer, box in drawn if layer == "m1"], self.r.m1_space)
            m2 = _pieces([box for layer, box in drawn if layer == "m2"], self.r.m2_space)
            kept = []   # (Via1, the pieces it joins)
            for layer, box in drawn:
                if layer == "v1":
                    joins = (m1(box), m2(box))
                    if any(joins == other and box.dist(v) < self.r.via_space for v, other in kept):
                        continue
                    kept.append((box, joins))
                out.layer(layer).append((box, net))
        return out


def _pieces(boxes, space):
    """A function giving the piece (a number) that touches a box, the boxes joined where they come
    closer than space."""
    parent = list(range(len(boxes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(boxes):
        for j in range(i):
            if a.dist(boxes[j]) < space:
                parent[find(i)] = find(j)
    return lambda box: min((find(i) for i, b in enumerate(boxes) if b.dist(box) == 0), default=None)
