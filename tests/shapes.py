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
