import klayout.db as db
import pytest

from gauge_quad import device, guard, kit, quad
from gauge_quad.kit import KitError

from shapes import conductors, gates, labelled, net, pin_labels, region

NETS = ("g", "a", "b", "c", "d1", "d2", "d3", "d4")

# Gate net and the nets of the two diffusions beside the gate, for each kind of finger in a well.
EXPECTED = {
    "a": {("g", ("a", "d1")): "M1", ("a", ("a",)): "dummy"},
    "c": {("g", ("c", "d4")): "M4", ("c", ("c",)): "dummy"},
    "b": {("a", ("b", "d2")): "M2", ("c", ("b", "d3")): "M3", ("b", ("b",)): "dummy"},
}


def read_wells(cell):
    """For each n-well: the net of its tie, and the count of each kind of finger inside it."""
    layers = conductors(cell)
    nets = {name: net(layers, kit.METAL4, labelled(cell, 4, name)) for name in NETS}
    drawn = gates(cell)
    wells = []
    for well in region(cell, kit.NWELL).merged().each():
        inside = db.Region(well)
        taps = (region(cell, kit.ACTIV) & inside) - region(cell, kit.PSD) - region(cell, kit.GATPOLY)
        ties = [name for name in NETS if not nets[name]["diffusion"].interacting(taps).is_empty()]
        fingers = {}
        for gate in drawn:
            if not db.Region(gate).inside(inside).is_empty():
                spot = db.Region(gate)
                poly = tuple(name for name in NETS if not nets[name][kit.GATPOLY].interacting(spot).is_empty())
                sides = tuple(name for name in NETS if not nets[name]["diffusion"].interacting(spot).is_empty())
                key = (poly[0] if len(poly) == 1 else poly, sides)
                fingers[key] = fingers.get(key, 0) + 1
        wells.append((tuple(ties), fingers))
    return wells


def test_pins_are_labelled_on_their_metal(tlquad):
    module, top = tlquad
    assert pin_labels(top, (1, 2, 3, 4)) == sorted([(name, 4) for name in NETS] + [("vss", 1)])


def test_each_device_sits_in_a_well_tied_to_its_source(tlquad):
    module, top = tlquad
    wells = read_wells(top)
    assert sorted(ties for ties, fingers in wells) == [("a",), ("a",), ("b",), ("c",), ("c",)]
    totals = {}
    for (tie,), fingers in wells:
        for key, count in fingers.items():
            assert key in EXPECTED[tie], (tie, key)
            name = EXPECTED[tie][key]
            totals[name] = totals.get(name, 0) + count
    fingers = module.FINGERS
    assert {name: count for name, count in totals.items() if name != "dummy"} == {"M1": fingers, "M2": fingers, "M3": fingers, "M4": fingers}
    assert totals["dummy"] == 12


def test_halves_of_m1_and_m4_share_the_centre(tlquad):
    module, top = tlquad
    layers = conductors(top)
    drain = {name: net(layers, kit.METAL4, labelled(top, 4, name))["diffusion"] for name in ("d1", "d2", "d3", "d4")}
    centres = {}
    for name, pieces in drain.items():
        places = [gate.bbox().center() for gate in gates(top) if not pieces.interacting(db.Region(gate)).is_empty()]
        centres[name] = (sum(point.x for point in places) / len(places), sum(point.y for point in places) / len(places))
    # Every device of the loop shares one centroid in x; the cross of M2 and M3 also in y.
    xs = [centre[0] for centre in centres.values()]
    assert max(xs) - min(xs) < 1
    assert abs(centres["d2"][1] - centres["d3"][1]) < 1


def test_every_finger_is_the_drawn_size(tlquad):
    module, top = tlquad
    for gate in gates(top):
        box = gate.bbox()
        assert (box.width(), box.height()) == (kit.um(module.FINGER_LENGTH), kit.um(module.FINGER_WIDTH))


@pytest.mark.parametrize("arguments, message", [
    pytest.param(dict(fingers=6), r"6 fingers a device: a quad needs a multiple of 4", id="fingers=6"),
    pytest.param(dict(fingers=0), r"0 fingers", id="fingers=0"),
    pytest.param(dict(fingers=4.0), r"4\.0 fingers", id="fingers=4.0"),
    pytest.param(dict(width=0.29), r"finger width 0\.29 um is under", id="width=0.29"),
    pytest.param(dict(length=0.12), r"finger length 0\.12 um is outside", id="length=0.12"),
    pytest.param(dict(width="ten"), r"'ten' is not a size", id="width=garbled"),
    pytest.param(dict(length=None), r"None is not a size", id="length=missing"),
    pytest.param(dict(series=5), r"series 5", id="series=5"),
])
def test_refused_quad_writes_nothing(new_cell, arguments, message):
    cell = new_cell()
    call = dict(width=1, length=0.5, fingers=4) | arguments
    with pytest.raises(KitError, match=message):
        quad.quad(cell, **call)
    assert cell.is_empty() and cell.layout().cells() == 1


def test_missing_pcell_library_fails(new_cell, monkeypatch):
    cell = new_cell()
    monkeypatch.setattr(kit, "PCELL_LIBRARY", "nolib")
    with pytest.raises(KitError, match=r"did not register nolib"):
        device.pcell(cell.layout(), "pmos", 1, 0.5)


@pytest.mark.parametrize("width, length, message", [("1x", 0.5, r"'1x' is not a size"), (1, "", r"'' is not a size")])
def test_garbled_pcell_parameter_fails(new_cell, width, length, message):
    cell = new_cell()
    with pytest.raises(KitError, match=message):
        device.pcell(cell.layout(), "pmos", width, length)


def test_every_group_has_a_closed_tie_ring(tlquad):
    module, top = tlquad
    active = region(top, kit.ACTIV)
    wells = list(region(top, kit.NWELL).merged().each())
    assert len(wells) == 5
    for well in wells:
        taps = ((active & db.Region(well)) - region(top, kit.PSD)).merged()
        assert guard.is_closed(taps)
    substrate = (active - region(top, kit.NWELL)).merged()
    assert guard.is_closed(substrate)
