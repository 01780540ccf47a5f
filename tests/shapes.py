import klayout.db as db

from gauge_quad import kit


def region(cell, pair):
    """Every shape of a layer in cell and below it, unmerged."""
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*pair)))


def gates(cell):
    """Gate areas (GatPoly over Activ) from left to right."""
    over = (region(cell, kit.GATPOLY) & region(cell, kit.ACTIV)).merged()
    return sorted(over.each(), key=lambda polygon: polygon.bbox().left)


def tied_gates(cell, series=1):
    """For each gate from left to right, whether its poly joins the gates of other fingers.

    The bar joins the gates of every device finger into one poly, while a dummy's poly carries
    only its own series gates, so a poly with more gates than one finger has is a bar."""
    poly = region(cell, kit.GATPOLY).merged()
    drawn = gates(cell)
    over = db.Region(drawn)
    tied = []
    for gate in drawn:
        polygon = poly.interacting(db.Region(gate))
        tied.append(over.interacting(polygon).count() > series)
    return tied


def bus_strips(cell, bus):
    """Metal1 joined through Via1 to the Metal2 bus that holds the box bus."""
    metal2 = region(cell, kit.METAL2).merged().interacting(db.Region(bus))
    vias = region(cell, kit.VIA1).inside(metal2)
    return region(cell, kit.METAL1).merged().interacting(vias)


def bus_drains(cell, bus):
    """Count of drain strips on a bus, which are the Metal1 over Activ."""
    return bus_strips(cell, bus).interacting(region(cell, kit.ACTIV)).count()


def bus_on_gates(cell, bus):
    """Whether the bus reaches a poly contact, as the drain bus of a diode does."""
    contacts = region(cell, kit.CONT) & region(cell, kit.GATPOLY)
    return not bus_strips(cell, bus).interacting(contacts).is_empty()


# CONNECTIVITY
# Diffusion is Activ less GatPoly, so that a flood never crosses a channel.
STACK = [(kit.METAL4, kit.VIA3, kit.METAL3), (kit.METAL3, kit.VIA2, kit.METAL2), (kit.METAL2, kit.VIA1, kit.METAL1)]


def conductors(cell):
    """Merged shapes of every conducting layer, by name."""
    found = {pair: region(cell, pair).merged() for pair in (kit.METAL4, kit.METAL3, kit.METAL2, kit.METAL1, kit.GATPOLY)}
    found["diffusion"] = (region(cell, kit.ACTIV) - region(cell, kit.GATPOLY)).merged()
    found["vias"] = {via: region(cell, via) for _, via, _ in STACK}
    found["contacts"] = region(cell, kit.CONT)
    return found


def net(layers, seed_layer, seed):
    """Every piece of the net that holds the region seed on seed_layer, by layer."""
    pieces = {name: db.Region() for name in (kit.METAL4, kit.METAL3, kit.METAL2, kit.METAL1, kit.GATPOLY, "diffusion")}
    pieces[seed_layer] = layers[seed_layer].interacting(seed)
    while True:
        before = sum(piece.count() for piece in pieces.values())
        for upper, via, lower in STACK:
            down = layers["vias"][via].interacting(pieces[upper])
            up = layers["vias"][via].interacting(pieces[lower])
            pieces[lower] = layers[lower].interacting(down + pieces[lower].dup())
            pieces[upper] = layers[upper].interacting(up + pieces[upper].dup())
        for below in (kit.GATPOLY, "diffusion"):
            contacts = layers["contacts"].interacting(pieces[kit.METAL1]) & layers[below]
            pieces[below] = layers[below].interacting(contacts + pieces[below].dup())
            back = layers["contacts"].interacting(pieces[below])
            pieces[kit.METAL1] = layers[kit.METAL1].interacting(back + pieces[kit.METAL1].dup())
        if sum(piece.count() for piece in pieces.values()) == before:
            return pieces


def labelled(cell, metal, name):
    """A small box at the label of a pin on its metal, in the top cell."""
    for shape in cell.shapes(cell.layout().layer(*kit.LABELS[metal])).each():
        if shape.text.string == name:
            spot = shape.text.trans.disp
            return db.Region(db.Box(spot, spot).enlarged(1, 1))
    raise AssertionError(f"no label {name} on Metal{metal}")


def pin_labels(cell, metals):
    """Sorted (name, metal) of every label on the given metals, each checked to sit on its pin and its metal."""
    labels = []
    for metal in metals:
        for shape in cell.shapes(cell.layout().layer(*kit.LABELS[metal])).each():
            labels.append((shape.text.string, metal, shape.text.trans.disp))
    for name, metal, spot in labels:
        point = db.Region(db.Box(spot, spot).enlarged(1, 1))
        assert point.inside(region(cell, kit.PINS[metal])).count() == 1, name
        assert point.inside(region(cell, kit.METALS[metal]).merged()).count() == 1, name
    return sorted((name, metal) for name, metal, spot in labels)
