from fractions import Fraction

import klayout.db as db
import pytest

from gauge_quad import kit, pair
from gauge_quad.kit import KitError

from shapes import conductors, gates, net

UNEQUAL = [(2, 4), (4, 2), (6, 2), (2, 6)]


@pytest.mark.parametrize("pattern", ["abba", "cross"])
@pytest.mark.parametrize("counts", UNEQUAL)
def test_orders_share_one_centroid(pattern, counts):
    rows = pair.orders(counts, pattern)
    assert len(rows) == (1 if pattern == "abba" else 2)
    assert [sum(row.count(name) for row in rows) for name in "AB"] == list(counts)
    assert len({len(row) for row in rows}) == 1
    assert pair.centre(rows, "A") == pair.centre(rows, "B")


def test_equal_cross_is_cross_coupled():
    assert pair.orders((4, 4), "cross") == ["ABAB", "BABA"]


def drawn_centres(cell, drawn):
    """Centroid of the gates of each device, found through the Metal3 riser of its gate."""
    layers = conductors(cell)
    centres = {}
    for name in "AB":
        poly = net(layers, kit.METAL3, db.Region(drawn.gates[name]))[kit.GATPOLY]
        places = [gate.bbox().center() for gate in gates(cell) if not poly.interacting(db.Region(gate)).is_empty()]
        assert len(places) == drawn.count(name)
        centres[name] = (Fraction(sum(point.x for point in places), len(places)), Fraction(sum(point.y for point in places), len(places)))
    return centres


@pytest.mark.parametrize("pattern", ["abba", "cross"])
@pytest.mark.parametrize("counts", UNEQUAL)
def test_drawn_pair_shares_one_centroid(new_cell, pattern, counts):
    cell = new_cell()
    drawn = pair.pair(cell, "pmos", 1, 0.5, counts, pattern)
    assert (drawn.count("A"), drawn.count("B")) == counts
    centres = drawn_centres(cell, drawn)
    assert centres["A"] == centres["B"]


@pytest.mark.parametrize("pattern", ["abba", "cross"])
def test_drains_keep_apart(new_cell, pattern):
    cell = new_cell()
    drawn = pair.pair(cell, "nmos", 1, 0.5, (2, 2), pattern)
    layers = conductors(cell)
    first = net(layers, kit.METAL3, db.Region(drawn.drains["A"]))
    assert first[kit.METAL3].interacting(db.Region(drawn.drains["B"])).is_empty()
    assert first[kit.METAL3].interacting(db.Region(drawn.gates["A"])).is_empty()


@pytest.mark.parametrize("counts, pattern, message", [
    ((1, 3), "abba", r"1:3 has two odd counts"),
    ((1, 2), "cross", r"a cross pair needs even counts in both devices, not 1:2"),
    ((0, 2), "abba", r"pair counts 0:2 must each be 1 or more"),
    ((2, 2), "diagonal", r"unknown pair pattern 'diagonal'"),
])
def test_refused_pair_writes_nothing(new_cell, counts, pattern, message):
    cell = new_cell()
    with pytest.raises(KitError, match=message):
        pair.pair(cell, "pmos", 1, 0.5, counts, pattern)
    assert cell.is_empty()
