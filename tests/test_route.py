"""The grid router on small synthetic grids: spacing between nets, walled terminals, the round limit."""

from itertools import combinations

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
