import klayout.db as db
import pytest

from gauge_quad import guard, kit, mirror
from gauge_quad.kit import KitError

from shapes import region

INNER = db.Box(0, 0, 12000, 7000)

AS_REGION = pytest.param(lambda shapes: shapes, id="region")
AS_POLYGONS = pytest.param(lambda shapes: list(shapes.each()), id="polygons")


def slotted(ring, outer, inner):
    """The ring with a 5 nm slot cut through its bottom side."""
    middle = outer.center().x
    return ring - db.Region(db.Box(middle, outer.bottom - 10, middle + 5, inner.bottom + 10))


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
@pytest.mark.parametrize("layer", [kit.ACTIV, kit.METAL1], ids=["activ", "metal1"])
def test_ring_has_one_hole(new_cell, kind, layer):
    cell = new_cell()
    outer = guard.ring(cell, INNER, kind)
    polygons = list(region(cell, layer).merged().each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    assert polygons[0].bbox() == outer


@pytest.mark.parametrize("form", [AS_POLYGONS, AS_REGION])
@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_is_closed_finds_a_slot(new_cell, kind, form):
    cell = new_cell()
    outer = guard.ring(cell, INNER, kind)
    for layer in (kit.ACTIV, kit.METAL1):
        ring = region(cell, layer).merged()
        assert guard.is_closed(form(ring))
        assert not guard.is_closed(form(slotted(ring, outer, INNER)))


def test_is_closed_refuses_open_and_bridged_shapes():
    ring = db.Region(db.Box(0, 0, 1000, 1000)) - db.Region(db.Box(100, 100, 900, 900))
    bridge = db.Region(db.Box(400, 100, 405, 900))
    island = db.Region(db.Box(2000, 0, 3000, 1000))
    assert guard.is_closed(list(ring.each()))
    for shapes in (ring - db.Region(db.Box(0, 400, 100, 405)), ring + bridge, ring + island):
        assert not guard.is_closed(list(shapes.each()))


def test_ring_implants(new_cell):
    well, substrate = new_cell("well"), new_cell("substrate")
    guard.ring(well, INNER, "ntap")
    guard.ring(substrate, INNER, "ptap")
    assert (region(well, kit.ACTIV) - region(well, kit.NWELL)).is_empty()
    assert region(well, kit.PSD).is_empty()
    assert (region(substrate, kit.ACTIV) - region(substrate, kit.PSD)).is_empty()
    assert region(substrate, kit.NWELL).is_empty()


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_mirror_ring_is_closed(new_cell, kind):
    cell = new_cell()
    drawn = mirror.mirror(cell, kind, 1, 0.5, (1, 2))
    band = db.Region(drawn.ring) - db.Region(drawn.inner)
    for layer in (kit.ACTIV, kit.METAL1):
        ring = (region(cell, layer) & band).merged()
        polygons = list(ring.each())
        assert len(polygons) == 1 and polygons[0].holes() == 1
        assert not guard.is_closed(list(slotted(ring, drawn.ring, drawn.inner).each()))


@pytest.mark.parametrize("kind, width", [("nwell", guard.RING_WIDTH), ("ntap", guard.RING_WIDTH / 4)])
def test_refused_ring_writes_nothing(new_cell, kind, width):
    cell = new_cell()
    with pytest.raises(KitError, match=r"ring"):
        guard.ring(cell, INNER, kind, width)
    assert cell.is_empty()
