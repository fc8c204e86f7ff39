"""The grid router on small synthetic grids: spacing between nets, walled terminals, the round limit."""

import hashlib
import json
import re
from collections import defaultdict
from itertools import combinations
from pathlib import Path

import pytest

from yacrdl.layout.route import Box, Router, Rules, RouteError, Shapes

# Rule values of the kit's order of size, in nm; the grid pitches below are chosen against them.
RULES = Rules(m1_width=210, m1_space=180, m2_width=200, m2_space=210, via=190, via_space=220,
              m1_pad=(210, 290), m2_pad=(290, 200))
SPACE = {"m1": RULES.m1_space, "m2": RULES.m2_space, "v1": RULES.via_space}
PITCH = 500


def grid(n):
    return [PITCH * i for i in range(n)]


def assert_spaced(shapes):
    """Every pair of shapes of different nets on one layer keeps that layer's spacing."""
    for layer, space in SPACE.items():
        for (a, na), (b, nb) in combinations(shapes.layer(layer), 2):
            if na != nb:
                assert a.dist(b) >= space, (layer, na, a, nb, b)


def test_dist_overlapping():
    assert Box(0, 0, 100, 100).dist(Box(50, 50, 150, 150)) == 0


def test_dist_side_by_side():
    assert Box(0, 0, 100, 100).dist(Box(130, 20, 200, 80)) == 30


def test_dist_diagonal():
    assert Box(0, 0, 100, 100).dist(Box(130, 140, 200, 200)) == 50


def test_dist_symmetric():
    a, b = Box(0, 0, 100, 100), Box(130, 140, 200, 200)
    c = Box(-300, 20, -200, 60)
    assert a.dist(b) == b.dist(a)
    assert a.dist(c) == c.dist(a) == 200


def test_crossing_nets_keep_spacing():
    # A runs left to right and B bottom to top through the middle of a 5 x 5 grid: straight on one layer
    # they would cross at (1000, 1000).
    xs = ys = grid(5)
    terms = {"A": [[("m1", 0, 1000)], [("m1", 2000, 1000)]],
             "B": [[("m1", 1000, 0)], [("m1", 1000, 2000)]]}
    router = Router(xs, ys, RULES, Shapes())
    routes = router.route_all(terms, 10)
    assert routes["A"] and routes["B"]
    assert_spaced(router.shapes(routes))


def test_walled_terminal():
    # A ring of net W on Metal1 around A's terminal at (1000, 1000) blocks every step and the via there.
    ring = [Box(700, 700, 1300, 750), Box(700, 1250, 1300, 1300), Box(700, 700, 750, 1300), Box(1250, 700, 1300, 1300)]
    fixed = Shapes(m1=[(b, "W") for b in ring])
    xs = ys = grid(5)
    router = Router(xs, ys, RULES, fixed)
    with pytest.raises(RouteError, match="net A"):
        router.route_all({"A": [[("m1", 0, 0)], [("m1", 1000, 1000)]]}, 10)


# Two Metal2 nets on rows 300 nm apart, closer than Mn.b: A runs along the middle row, B along the top row.
# A can step down to the bottom row at both ends; B has only Metal1 (the wrong direction, dearer) to turn to.
# In round 1 both take their straight row and clash; in round 2 A moves down.
CONGESTED = {"A": [[("m2", 0, 300)], [("m2", 3000, 300)]],
             "B": [[("m2", 500, 600)], [("m2", 2500, 600)]]}


def congested_router():
    return Router(grid(7), [0, 300, 600], RULES, Shapes())


def test_one_round_short_fails_naming_the_nets():
    with pytest.raises(RouteError, match=r"after 1 rounds, nets \['A', 'B'\]"):
        congested_router().route_all(CONGESTED, 1)


def test_enough_rounds_succeed():
    router = congested_router()
    routes = router.route_all(CONGESTED, 2)
    assert router.rounds == 2
    assert_spaced(router.shapes(routes))


def test_zero_rounds_is_a_route_error():
    # A limit of no rounds routes nothing; it must say so as a RouteError, not fail inside the router.
    with pytest.raises(RouteError):
        congested_router().route_all(CONGESTED, 0)


def test_terminals_on_one_point_are_connected():
    # Two terminals of one net on the same grid point are already joined.
    router = Router(grid(3), grid(3), RULES, Shapes())
    routes = router.route_all({"A": [[("m1", 500, 500)], [("m1", 500, 500)]]}, 1)
    assert routes["A"] == []


# GRID OF CRDL_XOR2_1
GRID = Path(__file__).parent / "cases/route/xor2_grid.json"


def grid_record(blocked, conflicts):
    """A router's blocked resources and conflict sets as the case file holds them. Resources are numbered in
    sorted order. Blocked resources are listed under the nets they may still serve, joined by spaces, and
    each conflict set is kept as its size and the first 16 hex digits of the SHA-256 of its sorted numbers."""
    order = sorted(blocked)
    number = {res: k for k, res in enumerate(order)}
    groups = defaultdict(list)
    for k, res in enumerate(order):
        if blocked[res] is not None:
            groups[" ".join(sorted(blocked[res]))].append(k)
    entries = []
    for res in order:
        numbers = " ".join(str(k) for k in sorted(number[other] for other in conflicts[res]))
        entries.append(f"{len(conflicts[res])} {hashlib.sha256(numbers.encode()).hexdigest()[:16]}")
    return {"resources": len(order), "blocked": dict(sorted(groups.items())), "conflicts": entries}


def integers(values, size=None):
    return isinstance(values, list) and all(type(v) is int for v in values) and size in (None, len(values))


def read_grid(path):
    """The router's inputs and the reference record of a case file. A garbled file raises ValueError."""
    data = json.loads(Path(path).read_text())
    try:
        rules = Rules(**{name: tuple(v) if isinstance(v, list) else v for name, v in data["rules"].items()})
        fixed = Shapes(**{layer: [(Box(*box), net) for *box, net in shapes] for layer, shapes in data["fixed"].items()})
        boxes = [[b.x1, b.y1, b.x2, b.y2] for layer in ("m1", "m2", "v1") for b, _ in fixed.layer(layer)]
        inputs = (data["xs"], data["ys"], rules, fixed)
        record = {key: data[key] for key in ("resources", "blocked", "conflicts")}
    except (AttributeError, KeyError, TypeError, ValueError) as e:
        raise ValueError(f"{path}: garbled router case ({e!r})")
    if not (integers(inputs[0]) and integers(inputs[1]) and all(integers(b, 4) for b in boxes)):
        raise ValueError(f"{path}: a grid line or fixed box that is not integers in nm")
    count = record["resources"]
    if not (type(count) is int and isinstance(record["conflicts"], list) and isinstance(record["blocked"], dict)):
        raise ValueError(f"{path}: resources, blocked or conflicts of the wrong type")
    if len(record["conflicts"]) != count:
        raise ValueError(f"{path}: {len(record['conflicts'])} conflict entries for {count} resources")
    garbled = [e for e in record["conflicts"] if not (isinstance(e, str) and re.fullmatch(r"\d+ [0-9a-f]{16}", e))]
    if garbled:
        raise ValueError(f"{path}: garbled conflict entry {garbled[0]!r}")
    for nets, numbers in record["blocked"].items():
        if not (integers(numbers) and all(0 <= k < count for k in numbers)):
            raise ValueError(f"{path}: blocked for '{nets}' lists a number that is no resource")
    return inputs, record


def grid_differences(router, record):
    """Where a router's blocked resources and conflict sets differ from a record, a line each."""
    built = grid_record(router.blocked, router.conflicts)
    if built["resources"] != record["resources"]:
        return [f"{built['resources']} resources, the reference has {record['resources']}"]
    order = sorted(router.blocked)
    out = []
    for nets in sorted(set(built["blocked"]) | set(record["blocked"])):
        ours, theirs = set(built["blocked"].get(nets, [])), set(record["blocked"].get(nets, []))
        out += [f"{order[k]} blocked for '{nets}' only here" for k in sorted(ours - theirs)]
        out += [f"{order[k]} blocked for '{nets}' only in the reference" for k in sorted(theirs - ours)]
    out += [f"{order[k]} conflicts '{ours}', the reference '{theirs}'"
            for k, (ours, theirs) in enumerate(zip(built["conflicts"], record["conflicts"])) if ours != theirs]
    return out


@pytest.fixture(scope="module")
def xor2_grid():
    inputs, record = read_grid(GRID)
    return Router(*inputs), record


def test_xor2_grid_is_the_reference_build(xor2_grid):
    router, record = xor2_grid
    assert record["resources"] > 1000 and record["blocked"]
    differences = grid_differences(router, record)
    assert not differences, "\n".join(differences[:20])


def test_a_changed_conflict_set_is_reported(xor2_grid):
    router, record = xor2_grid
    conflicts = list(record["conflicts"])
    size, digest = conflicts[100].split()
    conflicts[100] = f"{int(size) + 1} {digest}"
    differences = grid_differences(router, dict(record, conflicts=conflicts))
    assert len(differences) == 1 and f"{sorted(router.blocked)[100]} conflicts" in differences[0]


def test_a_resource_blocked_for_another_net_is_reported(xor2_grid):
    router, record = xor2_grid
    blocked = {nets: list(numbers) for nets, numbers in record["blocked"].items()}
    first, second = [nets for nets in blocked if nets][:2]
    blocked[second].append(blocked[first].pop())
    assert len(grid_differences(router, dict(record, blocked=blocked))) == 2


def test_a_missing_case_fails(tmp_path):
    with pytest.raises(OSError):
        read_grid(tmp_path / "xor2_grid.json")


def truncated(text):
    return text[:len(text) // 2]


def edited(change):
    def edit(text):
        data = json.loads(text)
        change(data)
        return json.dumps(data)
    return edit


GARBLED = {
    "truncated": truncated,
    "no_rules": edited(lambda data: data.pop("rules")),
    "fixed_box_without_net": edited(lambda data: data["fixed"]["m1"][0].pop()),
    "fixed_box_in_um": edited(lambda data: data["fixed"]["m1"][0].__setitem__(0, 0.5)),
    "conflict_entry_dropped": edited(lambda data: data["conflicts"].pop()),
    "conflicts_not_a_list": edited(lambda data: data.__setitem__("conflicts", "7156")),
    "conflict_digest_cut": edited(lambda data: data["conflicts"].__setitem__(0, data["conflicts"][0][:-1])),
    "blocked_past_the_last_resource": edited(lambda data: data["blocked"][""].append(data["resources"])),
}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_a_garbled_case_fails(tmp_path, fault):
    path = tmp_path / "xor2_grid.json"
    path.write_text(GARBLED[fault](GRID.read_text()))
    with pytest.raises(ValueError):
        read_grid(path)


# PIN STUBS AND SAME-NET VIAS
STUB = (500, 290)


def test_a_pin_terminal_is_reached_through_a_stub():
    xs = ys = grid(5)
    router = Router(xs, ys, RULES, Shapes(), m2_xs=xs, stub=STUB)
    routes = router.route_all({"A": [[("m1", 0, 1000)], [("pin", x, y) for x in xs for y in ys]]}, 5)
    assert [res[0] for res in routes["A"]] == ["stub"]
    m2 = [box for box, net in router.shapes(routes).m2]
    assert [(b.x2 - b.x1, b.y2 - b.y1) for b in m2] == [STUB]


def test_a_stub_keeps_the_spacing_from_another_net():
    # B's fixed Metal2 runs along y = 1000, so no stub of A may sit within Mn.b of it
    xs = ys = grid(5)
    fixed = Shapes(m2=[(Box(0, 900, 2000, 1100), "B")])
    router = Router(xs, ys, RULES, fixed, m2_xs=xs, stub=STUB)
    routes = router.route_all({"A": [[("m1", 0, 0)], [("pin", x, y) for x in xs for y in ys]]}, 5)
    drawn = router.shapes(routes)
    assert_spaced(Shapes(m2=drawn.m2 + fixed.m2))


def vias_at(*centres, kinds=None):
    """Routes of one net holding a via at each centre on a 10 nm grid, joined by Metal1 and Metal2 steps."""
    xs = sorted({x for x, _ in centres} | {0})
    ys = sorted({y for _, y in centres} | {0})
    router = Router(xs, ys, RULES, Shapes())
    res = [("via", xs.index(x), ys.index(y)) for x, y in centres]
    return router, {"A": res}


def test_two_vias_of_one_net_closer_than_v1_b_keep_one():
    router, routes = vias_at((1000, 1000), (1100, 1000))
    v1 = router.shapes(routes).v1
    assert len(v1) == 1


def test_two_vias_of_one_net_just_at_v1_b_keep_both():
    # Via1 is 190 nm, so centres 410 nm apart leave exactly V1.b between them
    router, routes = vias_at((1000, 1000), (1410, 1000))
    assert len(router.shapes(routes).v1) == 2


def test_close_vias_on_separate_metal1_keep_both():
    # 400 nm apart the vias break V1.b, but their Metal1 pads stay 190 nm apart (past M1.b), so neither
    # joins what the other does and neither is left out; the kit's DRC reports them
    router, routes = vias_at((1000, 1000), (1400, 1000))
    assert len(router.shapes(routes).v1) == 2
