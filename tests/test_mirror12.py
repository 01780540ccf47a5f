from gauge_quad import kit

from shapes import bus_drains, bus_on_gates, gates, pin_labels, region, tied_gates


def test_pins_are_labelled_on_their_metal(mirror12):
    module, top = mirror12
    assert pin_labels(top, (1, 2)) == [("in", 2), ("out", 2), ("vdd", 1), ("vss", 1)]


def test_gate_count_and_split(mirror12):
    module, top = mirror12
    series = module.SERIES
    drawn = gates(top)
    assert series == 3 and len(drawn) == 15
    for gate in drawn:
        box = gate.bbox()
        assert (box.width(), box.height()) == (kit.um(module.FINGER_LENGTH), kit.um(module.FINGER_WIDTH))
    tied = tied_gates(top, series)
    assert tied == [False] * 3 + [True] * 9 + [False] * 3


def test_drains_reach_their_buses(mirror12):
    module, top = mirror12
    metal2 = region(top, kit.METAL2).merged()
    buses = [polygon.bbox() for polygon in metal2.each()]
    assert len(buses) == 2
    diode = [bus for bus in buses if bus_on_gates(top, bus)]
    other = [bus for bus in buses if not bus_on_gates(top, bus)]
    assert len(diode) == 1 and len(other) == 1
    assert (bus_drains(top, diode[0]), bus_drains(top, other[0])) == module.RATIO


def test_every_via1_sits_in_both_metals(mirror12):
    module, top = mirror12
    vias = region(top, kit.VIA1)
    assert vias.count() > 0
    assert (vias - region(top, kit.METAL1)).is_empty()
    assert (vias - region(top, kit.METAL2)).is_empty()
