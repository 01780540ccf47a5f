from fractions import Fraction

import pytest

from gauge_quad import mirror
from gauge_quad.kit import KitError

from shapes import bus_drains, bus_on_gates, tied_gates

UNEQUAL = [(1, 2), (2, 1), (17, 6), (6, 17), (2, 4)]


# FINGER ORDER

@pytest.mark.parametrize("m, n", UNEQUAL)
def test_centroid_order_centres_coincide(m, n):
    order = mirror.centroid_order(m, n)
    assert (order.count("A"), order.count("B")) == (m, n)
    assert len(order) == m + n
    assert order == order[::-1]
    assert mirror.centroid(order, "A") == mirror.centroid(order, "B") == Fraction(m + n - 1, 2)


@pytest.mark.parametrize("m, n", [(1, 1), (3, 5)])
def test_centroid_order_refuses_two_odd_counts(m, n):
    with pytest.raises(KitError, match=rf"{m}:{n} has two odd counts"):
        mirror.centroid_order(m, n)


@pytest.mark.parametrize("m, n", UNEQUAL + [(1, 1), (3, 5)])
def test_interdigitated_order_keeps_counts(m, n):
    order = mirror.interdigitated_order(m, n)
    assert (order.count("A"), order.count("B"), len(order)) == (m, n, m + n)


@pytest.mark.parametrize("ratio, counts", [("1:2", (1, 2)), (" 17 : 6 ", (17, 6)), ((6, 17), (6, 17)), (("2", "4"), (2, 4))])
def test_whole_ratio_reads_both_forms(ratio, counts):
    assert mirror.whole_ratio(ratio) == counts


@pytest.mark.parametrize("ratio", ["1.5:1", (1.5, 1), "0:1", "1:2:3", "a:b", "1/2:1"])
def test_whole_ratio_refuses(ratio):
    with pytest.raises(KitError, match=r"ratio .* must"):
        mirror.whole_ratio(ratio)


# DRAWN MIRRORS

@pytest.mark.parametrize("kind", ["pmos", "nmos"])
@pytest.mark.parametrize("ratio, order", [((1, 2), "centroid"), ((17, 6), "centroid"), ((3, 5), "interdigitated")])
@pytest.mark.parametrize("dummies, series", [(1, 1), (2, 1), (1, 3)])
def test_dummies_stand_at_both_ends(new_cell, kind, ratio, order, dummies, series):
    cell = new_cell()
    mirror.mirror(cell, kind, 1, 0.5, ratio, order=order, dummies=dummies, series=series)
    end = dummies * series
    pattern = "".join("b" if tied else "d" for tied in tied_gates(cell, series))
    assert pattern == "d" * end + "b" * (sum(ratio) * series) + "d" * end


def test_cascode_rows_have_dummies_at_both_ends(new_cell):
    cell = new_cell()
    drawn = mirror.mirror(cell, "pmos", 1, 0.5, (1, 2), cascode_width=1)
    tied = tied_gates(cell)
    assert len(drawn.rows) == 2 and len(tied) == 10
    # Both rows share their x, so the gates come in pairs from left to right.
    assert tied == [False] * 2 + [True] * 6 + [False] * 2


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
@pytest.mark.parametrize("ratio", [(1, 2), (2, 1), (17, 6), (6, 17)])
def test_drawn_finger_ratio_is_exact(new_cell, kind, ratio):
    cell = new_cell()
    drawn = mirror.mirror(cell, kind, 1, 0.5, ratio)
    assert (bus_drains(cell, drawn.buses["A"]), bus_drains(cell, drawn.buses["B"])) == ratio
    assert bus_on_gates(cell, drawn.buses["A"]) and not bus_on_gates(cell, drawn.buses["B"])


def refusal(message, **arguments):
    return pytest.param(arguments, message, id="-".join(f"{key}={value}" for key, value in arguments.items()))


@pytest.mark.parametrize("arguments, message", [
    refusal(r"ratio '1\.5:1' must be whole", ratio="1.5:1"),
    refusal(r"1:1 has two odd counts", ratio=(1, 1)),
    refusal(r"unknown finger order 'spiral'", ratio=(3, 5), order="spiral"),
    refusal(r"unknown device 'bjt'", kind="bjt"),
    refusal(r"finger width 0\.29 um", width=0.29),
    refusal(r"finger length 10\.01 um", length=10.01),
    refusal(r"series 5", series=5),
    refusal(r"at least one dummy", dummies=0),
    pytest.param(dict(cascode_width=0.29), r"finger width 0\.29 um", id="cascode_width=0.29"),
])
def test_refused_mirror_writes_nothing(new_cell, arguments, message):
    cell = new_cell()
    call = dict(kind="pmos", width=1, length=0.5, ratio=(1, 2)) | arguments
    with pytest.raises(KitError, match=message):
        mirror.mirror(cell, **call)
    assert cell.is_empty()
