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
from collections import defaultdict
from dataclasses import dataclass, field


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
    """Boxes binned by x for near-neighbour queries."""
    BIN = 1000

    def __init__(self):
        self.bins = defaultdict(list)

    def add(self, box, item):
        for b in range(box.x1 // self.BIN - 1, box.x2 // self.BIN + 2):
            self.bins[b].append((box, item))

    def near(self, box, reach):
        seen = set()
        for b in range((box.x1 - reach) // self.BIN, (box.x2 + reach) // self.BIN + 1):
            for other, item in self.bins.get(b, ()):
                if id(other) not in seen and box.dist(other) < reach:
                    seen.add(id(other))
                    yield other, item


class Router:
    def __init__(self, xs, ys, rules, fixed):
        self.xs, self.ys, self.r, self.fixed = sorted(set(xs)), sorted(set(ys)), rules, fixed
        self.space = {"m1": rules.m1_space, "m2": rules.m2_space, "v1": rules.via_space}
        self._build()

    # -- resources ---------------------------------------------------------------------------------------------
    def _shapes_of(self, res):
        kind = res[0]
        if kind == "via":
            x, y = self.xs[res[1]], self.ys[res[2]]
            w1, h1 = self.r.m1_pad
            w2, h2 = self.r.m2_pad
            v = self.r.via // 2
            return [("m1", around(x, y, w1 // 2, h1 // 2)), ("m2", around(x, y, w2 // 2, h2 // 2)),
                    ("v1", around(x, y, v, v))]
        layer, i, j, ni, nj = res
        w = (self.r.m1_width if layer == "m1" else self.r.m2_width) // 2
        ax, ay, bx, by = self.xs[i], self.ys[j], self.xs[ni], self.ys[nj]
        return [(layer, Box(min(ax, bx) - w, min(ay, by) - w, max(ax, bx) + w, max(ay, by) + w))]

    def _build(self):
        self.res = []
        for i in range(len(self.xs)):
            for j in range(len(self.ys)):
                self.res.append(("via", i, j))
                for layer in ("m1", "m2"):
                    if i + 1 < len(self.xs):
                        self.res.append((layer, i, j, i + 1, j))
                    if j + 1 < len(self.ys):
                        self.res.append((layer, i, j, i, j + 1))
        fixed = {layer: _Index() for layer in ("m1", "m2", "v1")}
        for layer in ("m1", "m2", "v1"):
            for box, net in self.fixed.layer(layer):
                fixed[layer].add(box, net)
        index = {layer: _Index() for layer in ("m1", "m2", "v1")}
        self.shape = {}
        self.blocked = {}   # resource -> nets it may still serve (None: any), from fixed shapes
        for res in self.res:
            shapes = self._shapes_of(res)
            self.shape[res] = shapes
            allowed = None
            for layer, box in shapes:
                for _, net in fixed[layer].near(box, self.space[layer]):
                    allowed = {net} if allowed is None else allowed & {net}
                    if not allowed:
                        break
                index[layer].add(box, res)
            self.blocked[res] = allowed
        self.conflicts = {}
        for res in self.res:
            near = set()
            for layer, box in self.shape[res]:
                for _, other in index[layer].near(box, self.space[layer]):
                    near.add(other)
            self.conflicts[res] = near

    # -- search ------------------------------------------------------------------------------------------------
    def _usable(self, res, net):
        allowed = self.blocked[res]
        return allowed is None or allowed == {net}

    def _cost(self, res, net, base):
        others = {n for r in self.conflicts[res] for n in self.used[r] if n != net}
        return (base + self.hist[res]) * (1 + self.pres * len(others))

    def _steps(self, node, net):
        layer, i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if not (0 <= ni < len(self.xs) and 0 <= nj < len(self.ys)):
                continue
            res = (layer, min(i, ni), min(j, nj), max(i, ni), max(j, nj))
            if not self._usable(res, net):
                continue
            length = abs(self.xs[ni] - self.xs[i]) + abs(self.ys[nj] - self.ys[j])
            wrong = (layer == "m1" and dj == 0) or (layer == "m2" and di == 0)
            yield (layer, ni, nj), res, self._cost(res, net, length * (3 if wrong else 1))
        res = ("via", i, j)
        if self._usable(res, net):
            yield ("m2" if layer == "m1" else "m1", i, j), res, self._cost(res, net, 600)

    def _search(self, sources, targets, net):
        dist = {s: 0 for s in sources}
        prev = {}
        heap = [(0, s) for s in sources]
        heapq.heapify(heap)
        while heap:
            d, node = heapq.heappop(heap)
            if d > dist.get(node, math.inf):
                continue
            if node in targets:
                path = []
                while node in prev:
                    node, res = prev[node]
                    path.append(res)
                return path, node
            for nxt, res, cost in self._steps(node, net):
                nd = d + cost
                if nd < dist.get(nxt, math.inf):
                    dist[nxt] = nd
                    prev[nxt] = (node, res)
                    heapq.heappush(heap, (nd, nxt))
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
        if res[0] == "via":
            return [("m1", res[1], res[2]), ("m2", res[1], res[2])]
        layer, i, j, ni, nj = res
        return [(layer, i, j), (layer, ni, nj)]

    def route_all(self, terminals, rounds):
        """terminals: net -> list of terminals, each a list of (layer, x, y). Returns net -> resources."""
        if rounds < 1:
            raise RouteError(f"route_rounds is {rounds}; it must be a count of at least 1")
        self.used = defaultdict(set)
        self.hist = defaultdict(int)
        self.pres = 0.5
        routes = {}
        order = sorted(terminals, key=lambda n: (-len(terminals[n]), n))
        for round_no in range(1, rounds + 1):
            for net in order:
                for res in routes.get(net, ()):
                    self.used[res].discard(net)
                routes[net] = self._route_net(net, terminals[net])
                for res in routes[net]:
                    self.used[res].add(net)
            clashes = self._clashes(routes)
            if not clashes:
                self.rounds = round_no
                return routes
            for res in clashes:
                self.hist[res] += 200
            self.pres *= 1.6
        raise RouteError(f"{len(clashes)} conflicting grid steps left after {rounds} rounds, "
                         f"nets {sorted({n for r in clashes for n in self.used[r]})}")

    def _clashes(self, routes):
        out = set()
        for net, rs in routes.items():
            for res in rs:
                for other in self.conflicts[res]:
                    if any(n != net for n in self.used[other]):
                        out.add(res)
        return out

    def shapes(self, routes):
        """The drawn shapes of the routes as Shapes, each with its net."""
        out = Shapes()
        for net, rs in routes.items():
            for res in set(rs):
                for layer, box in self.shape[res]:
                    out.layer(layer).append((box, net))
        return out
