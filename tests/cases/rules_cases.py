import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from gauge_quad import guard, kit  # noqa: E402
from gauge_quad.route import box  # noqa: E402

# LAYERS
# Written out from the kit's layer table rather than taken from rules.MAPS, so that a wrong
# entry in the checker's map makes its cases fail.
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Width of the narrow line beside the wide one, um
NARROW = {"Metal1": 0.20, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20, "TopMetal2": 2.0}
MARGIN = 2.0  # um of the long line past each end of the run
PSD_OVER_ACTIV = 0.2
WELL_OVER_ACTIV = 0.31
CONT = 0.16
FAR_TIE = 22.0  # um from the island to the second, farther tie
HOLE = (0, 0, 12, 8)  # inside of a guard ring, um
UNITS = ((2, 3), (7, 3))  # lower left corners of the two units of a group, um
UNIT = (2, 1)  # Activ of a unit, um
TIES = ("ntap", "ptap")


def new(name):
    """A layout and its top cell. The caller keeps the layout, because a cell dies with it."""
    layout = kit.new_layout()
    return layout, layout.create_cell(name)


def draw(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box(x1, y1, x2, y2))


def write(cell, folder, *words):
    name = "_".join(str(word) for word in words).replace(".", "p").replace(" ", "_")
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    cell.layout().write(str(path))
    return path


def mirrored(cell, side):
    """Flip the cell about the y axis when the case asks for the other side."""
    if side == "right":
        cell.transform(db.Trans(db.Trans.M90))


def ptap(cell, x1, y1, x2, y2, contacted=True):
    draw(cell, "Activ", x1, y1, x2, y2)
    draw(cell, "pSD", x1 - PSD_OVER_ACTIV, y1 - PSD_OVER_ACTIV, x2 + PSD_OVER_ACTIV, y2 + PSD_OVER_ACTIV)
    if contacted:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        draw(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def ntap(cell, x1, y1, x2, y2):
    draw(cell, "Activ", x1, y1, x2, y2)
    draw(cell, "NWell", x1 - WELL_OVER_ACTIV, y1 - WELL_OVER_ACTIV, x2 + WELL_OVER_ACTIV, y2 + WELL_OVER_ACTIV)
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    draw(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


# LATCH-UP
# The tie is a 1 by 4 um ptap at the origin, and islands sit level with it, so their distance
# to the tie runs along x.

def island(folder, distance):
    """A contacted ptap tie and a 1 um N+ island whose far edge is distance um from the tie."""
    layout, cell = new("island")
    ptap(cell, 0, 0, 1, 4)
    draw(cell, "Activ", distance, 1.5, 1 + distance, 2.5)
    return write(cell, folder, "island", distance)


def two_ties(folder, distance, order, side="left"):
    """An island whose far edge is distance um from the near tie, with a second tie FAR_TIE um
    beyond its other edge. The near tie is inserted first or last, on the left or the right."""
    layout, cell = new("two_ties")
    ties = {"near": (0, 0, 1, 4), "far": (1 + distance + FAR_TIE, 0, 2 + distance + FAR_TIE, 4)}
    for which in ("near", "far") if order == "near first" else ("far", "near"):
        ptap(cell, *ties[which])
    draw(cell, "Activ", distance, 1.5, 1 + distance, 2.5)
    mirrored(cell, side)
    return write(cell, folder, "two_ties", distance, order, side)


def straddling(folder):
    """An N+ bar from 10 um to 30 um away from the tie."""
    layout, cell = new("straddling")
    ptap(cell, 0, 0, 1, 4)
    draw(cell, "Activ", 11, 1.5, 31, 2.5)
    return write(cell, folder, "straddling")


def uncontacted(folder):
    """An N+ island 5 um from a ptap that has no contact."""
    layout, cell = new("uncontacted")
    ptap(cell, 0, 0, 1, 4, contacted=False)
    draw(cell, "Activ", 6, 1.5, 7, 2.5)
    return write(cell, folder, "uncontacted")


def diagonal(folder, past=0):
    """An island whose far corner is exactly 20 um from the tie's corner, along a 3-4-5 triangle,
    or moved out by past um in x and in y."""
    layout, cell = new("diagonal")
    ptap(cell, 0, 0, 1, 1)
    draw(cell, "Activ", 12 + past, 16 + past, 13 + past, 17 + past)
    return write(cell, folder, "diagonal", past)


def between_ties(folder):
    """An N+ bar between two ties 60 um apart, whose middle is 30 um from both."""
    layout, cell = new("between_ties")
    ptap(cell, -1, -5, 0, 6)
    ptap(cell, 60, -5, 61, 6)
    draw(cell, "Activ", 5, 0, 55, 1)
    return write(cell, folder, "between_ties")


def under_implant(folder, implant):
    """A 2 by 1 um Activ island 50 um from a contacted tie, covered by the implant named."""
    layout, cell = new("implant")
    ptap(cell, 0, 0, 1, 1)
    draw(cell, "Activ", 51, 0, 53, 1)
    draw(cell, implant, 50.8, -0.2, 53.2, 1.2)
    return write(cell, folder, "under", implant)


# WIDE METAL

def metal_pair(folder, layer, wide, space, run, side="left", form="narrow short"):
    """A line wide um wide and a narrow line at space um, side by side over a run of run um.

    form says which line is the short one; for 'offset' both are long and overlap by run."""
    long = run + 2 * MARGIN
    spans = {
        "narrow short": ((0, long), (MARGIN, MARGIN + run)),
        "wide short": ((MARGIN, MARGIN + run), (0, long)),
        "offset": ((0, long), (long - run, 2 * long - run)),
    }
    (wide_bottom, wide_top), (narrow_bottom, narrow_top) = spans[form]
    layout, cell = new("metal_pair")
    draw(cell, layer, 0, wide_bottom, wide, wide_top)
    draw(cell, layer, wide + space, narrow_bottom, wide + space + NARROW[layer], narrow_top)
    mirrored(cell, side)
    return write(cell, folder, layer, wide, space, run, side, form)


def two_wide(folder, layer, width, space, run):
    """Two lines of width um side by side at space um over run um, both wide."""
    layout, cell = new("two_wide")
    draw(cell, layer, 0, 0, run, width)
    draw(cell, layer, 0, width + space, run, 2 * width + space)
    return write(cell, folder, "two_wide", layer, width, space)


def landings(folder, space):
    """A 0.2 um line space um from a 1 um bus over 6.4 um, with landings 0.02 um nearer the bus,
    0.5 um long every 0.9 um, so that no facing edge is 1 um long."""
    layout, cell = new("landings")
    draw(cell, "Metal1", 0, 0, 8, 1)
    draw(cell, "Metal1", 0.8, 1 + space, 7.2, 1.2 + space)
    for n in range(8):
        x = 0.8 + 0.9 * n
        draw(cell, "Metal1", x, 1 + space - 0.02, min(x + 0.5, 7.2), 1.2 + space)
    return write(cell, folder, "landings", space)


def stepped(folder, space):
    """A 1 um bus whose facing edge steps by one grid step every 0.8 um, beside a narrow line,
    so that the space runs from space to space + 0.015 um over 3.2 um in edges of 0.8 um."""
    layout, cell = new("stepped")
    for n in range(4):
        draw(cell, "Metal1", 0.8 * n, 0, 0.8 * (n + 1), 1 - 0.005 * n)
    draw(cell, "Metal1", 0, 1 + space, 3.2, 1.2 + space)
    return write(cell, folder, "stepped", space)


# GUARD RINGS
# A ptap ring guards a group of N+ units, an ntap ring a group of P+ units in their own well.

def unit(layout, tie):
    cell = layout.create_cell(f"{tie}_unit")
    width, height = UNIT
    draw(cell, "Activ", 0, 0, width, height)
    if tie == "ntap":
        draw(cell, "pSD", -PSD_OVER_ACTIV, -PSD_OVER_ACTIV, width + PSD_OVER_ACTIV, height + PSD_OVER_ACTIV)
        draw(cell, "NWell", -WELL_OVER_ACTIV, -WELL_OVER_ACTIV, width + WELL_OVER_ACTIV, height + WELL_OVER_ACTIV)
    return cell


def place_group(cell, tie, corners=UNITS):
    member = unit(cell.layout(), tie)
    mark = guard.group(cell, tie)
    for x, y in corners:
        cell.insert(db.CellInstArray(member.cell_index(), db.Trans(kit.um(x), kit.um(y))), mark)


def ringed(tie, ring_tie=None):
    layout, cell = new("ringed")
    guard.ring(cell, box(*HOLE), ring_tie or tie)
    place_group(cell, tie)
    return layout, cell


def ring_around_group(folder, tie):
    layout, cell = ringed(tie)
    return write(cell, folder, "ring", tie)


def ring_with_gap(folder, tie):
    """The ring with a one grid step slot cut through its Activ at the middle of the bottom side."""
    layout, cell = ringed(tie)
    activ = layout.layer(*LAYERS["Activ"])
    middle = kit.um((HOLE[0] + HOLE[2]) / 2)
    slot = db.Box(middle, kit.um(HOLE[1]) - kit.um(guard.RING_WIDTH) - 10, middle + 5, kit.um(HOLE[1]) + 10)
    ring = db.Region(cell.shapes(activ)) - db.Region(slot)
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(ring)
    return write(cell, folder, "ring_gap", tie)


def wrong_ring(folder, tie):
    layout, cell = ringed(tie, "ntap" if tie == "ptap" else "ptap")
    return write(cell, folder, "wrong_ring", tie)


def no_ring(folder, tie):
    """The group beside a contacted tie strip of its kind that does not enclose it."""
    layout, cell = new("no_ring")
    (ptap if tie == "ptap" else ntap)(cell, 0, 2, 1, 6)
    place_group(cell, tie)
    return write(cell, folder, "no_ring", tie)


def ring_without_contacts(folder, tie):
    layout, cell = ringed(tie)
    cell.shapes(layout.layer(*LAYERS["Cont"])).clear()
    return write(cell, folder, "ring_uncontacted", tie)


def array_partly_outside(folder, tie):
    """The group as one array instance of two units, the second of which lands outside the ring."""
    layout, cell = new("array")
    outer = guard.ring(cell, box(*HOLE), tie)
    member = unit(layout, tie)
    x, y = (kit.um(value) for value in UNITS[0])
    pitch = db.Vector(outer.right + kit.um(2) - x, 0)
    array = db.CellInstArray(member.cell_index(), db.Trans(x, y), pitch, db.Vector(0, 0), 2, 1)
    cell.insert(array, guard.group(cell, tie))
    return write(cell, folder, "array_outside", tie)


def group_partly_outside(folder, tie):
    """One unit inside the ring and one 2 um outside it."""
    layout, cell = new("partly_outside")
    outer = guard.ring(cell, box(*HOLE), tie)
    place_group(cell, tie, (UNITS[0], (outer.right * kit.DBU + 2, UNITS[0][1])))
    return write(cell, folder, "partly_outside", tie)


def ring_metal_gap(folder, tie):
    """The ring closed in Activ with a 0.5 um gap cut through its Metal1."""
    layout, cell = ringed(tie)
    metal = layout.layer(*LAYERS["Metal1"])
    gap = box(HOLE[0] + 4, HOLE[1] - 1, HOLE[0] + 4.5, HOLE[1] + 0.1)
    ring = db.Region(cell.shapes(metal)) - db.Region(gap)
    cell.shapes(metal).clear()
    cell.shapes(metal).insert(ring)
    return write(cell, folder, "ring_metal_gap", tie)


def ring_corner_touch(folder, tie):
    """The ring with its top right corner square cut out, so that two sides meet at one point."""
    layout, cell = ringed(tie)
    width = float(guard.RING_WIDTH)
    corner = box(HOLE[2], HOLE[3], HOLE[2] + width, HOLE[3] + width)
    for name in ("Activ", "Metal1"):
        layer = layout.layer(*LAYERS[name])
        ring = db.Region(cell.shapes(layer)) - db.Region(corner)
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(ring)
    return write(cell, folder, "ring_corner_touch", tie)


def ring_with_bar(folder, tie):
    """The ring with a contacted tie bar across it, between the two units, as a second hole."""
    layout, cell = new("ring_bar")
    guard.ring(cell, box(*HOLE), tie)
    place_group(cell, tie, ((2, 1), (2, 5)))
    bar = (HOLE[0], 2.9, HOLE[2], 3.5)
    if tie == "ptap":
        ptap(cell, *bar)
    else:
        ntap(cell, *bar)
    draw(cell, "Metal1", *bar)
    return write(cell, folder, "ring_bar", tie)


def ring_shared(folder, tie):
    """The group in a ring that also holds a unit of another group."""
    layout, cell = ringed(tie)
    stranger = unit(layout, tie)
    cell.insert(db.CellInstArray(stranger.cell_index(), db.Trans(kit.um(2), kit.um(6))))
    return write(cell, folder, "ring_shared", tie)


# ERROR INPUTS

def empty_top(folder):
    layout, cell = new("empty")
    return write(cell, folder, "empty_top")


def no_cell(folder):
    path = Path(folder) / "no_cell.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    kit.new_layout().write(str(path))
    return path


def two_tops(folder):
    layout, cell = new("first")
    draw(cell, "Metal1", 0, 0, 1, 1)
    second = layout.create_cell("second")
    draw(second, "Metal1", 0, 0, 1, 1)
    return write(cell, folder, "two_tops")


def garbled_mark(folder, value="gauge_quad.group ptap"):
    """A ringed group whose mark has a word missing or wrong."""
    layout, cell = ringed("ptap")
    mark = layout.properties_id({1: value})
    for instance in list(cell.each_inst()):
        instance.prop_id = mark
    return write(cell, folder, "garbled", value.split()[-1])


def marked_elsewhere(folder, attribute=2):
    """A well formed mark under an attribute other than the group attribute."""
    layout, cell = ringed("ptap")
    mark = layout.properties_id({attribute: "gauge_quad.group ptap 1"})
    for instance in list(cell.each_inst()):
        instance.prop_id = mark
    return write(cell, folder, "marked_elsewhere", attribute)


def foreign_layers(folder):
    """Shapes on layers that the map does not hold: TEXT and Metal1 under another datatype."""
    layout, cell = new("foreign")
    cell.shapes(layout.layer(63, 0)).insert(box(0, 0, 5, 5))
    cell.shapes(layout.layer(8, 5)).insert(box(0, 0, 5, 0.5))
    return write(cell, folder, "foreign")


def truncated(folder):
    """A GDS cut off after half its bytes."""
    path = island(folder, 10)
    data = path.read_bytes()
    cut = path.with_name("truncated.gds")
    cut.write_bytes(data[:len(data) // 2])
    return cut


# KIT DECK
# Every part sits at least 100 um from the others, so no tie reaches another part's N+.

def deck_agreement(folder):
    """An M1.e error (0.21 um beside a 0.31 um line over 1.01 um) and an N+ island 20.1 um from its tie."""
    layout, cell = new("agreement")
    draw(cell, "Metal1", 0, 0, 0.31, 5)
    draw(cell, "Metal1", 0.52, 2, 0.72, 3.01)
    ptap(cell, 100, 0, 101, 4)
    draw(cell, "Activ", 121.1, 1.5, 122.1, 2.5)
    return write(cell, folder, "deck_agreement")


def deck_differences(folder):
    """N+ that the own check flags and the kit deck passes: a bar from 10 um to 30 um off its tie,
    an island 5 um from an uncontacted tie, and an island 21 um from a tie's corner at 22.5 degrees."""
    layout, cell = new("differences")
    ptap(cell, 0, 0, 1, 4)
    draw(cell, "Activ", 11, 1.5, 31, 2.5)
    ptap(cell, 100, 0, 101, 4, contacted=False)
    draw(cell, "Activ", 106, 1.5, 107, 2.5)
    ptap(cell, 200, 0, 201, 1)
    draw(cell, "Activ", 220.4, 9.04, 220.9, 9.54)
    return write(cell, folder, "deck_differences")


def every_case(folder):
    made = [island(folder, distance) for distance in (19.9, 20.1)]
    made += [two_ties(folder, distance, order, side) for distance in (19.9, 20.1)
             for order in ("near first", "far first") for side in ("left", "right")]
    made += [straddling(folder), uncontacted(folder), diagonal(folder), diagonal(folder, 0.005),
             between_ties(folder)]
    made += [metal_pair(folder, "Metal1", wide, space, run, side)
             for wide, space, run in ((0.31, 0.22, 1.01), (0.31, 0.21, 1.01), (0.29, 0.21, 1.01), (0.31, 0.21, 0.99))
             for side in ("left", "right")]
    made += [metal_pair(folder, "Metal1", wide, space, run)
             for wide, space, run in ((10.01, 0.59, 10.01), (9.99, 0.59, 10.01), (10.01, 0.59, 9.99), (10.01, 0.60, 10.01))]
    made += [metal_pair(folder, layer, wide, space, run) for layer in ("Metal2", "Metal5")
             for wide, space, run in ((0.40, 0.24, 1.01), (0.40, 0.23, 1.01), (0.38, 0.23, 1.01), (0.40, 0.23, 0.99))]
    made += [metal_pair(folder, "TopMetal2", wide, space, run)
             for wide, space, run in ((5.01, 4.99, 50.01), (5.01, 5.0, 50.01), (4.99, 4.99, 50.01), (5.01, 4.99, 49.99))]
    for tie in TIES:
        made += [ring_around_group(folder, tie), ring_with_gap(folder, tie), wrong_ring(folder, tie),
                 no_ring(folder, tie), group_partly_outside(folder, tie), ring_without_contacts(folder, tie),
                 array_partly_outside(folder, tie)]
    made += [under_implant(folder, "nSD.block"), under_implant(folder, "nSD")]
    made += [two_wide(folder, layer, width, space, run) for layer, width, space, run in
             (("Metal1", 0.5, 0.2, 5), ("Metal3", 0.5, 0.22, 5), ("Metal1", 11, 0.5, 20), ("TopMetal2", 6, 4, 60))]
    made += [landings(folder, 0.21), landings(folder, 0.24), stepped(folder, 0.2), stepped(folder, 0.22)]
    for tie in TIES:
        made += [ring_metal_gap(folder, tie), ring_corner_touch(folder, tie), ring_with_bar(folder, tie),
                 ring_shared(folder, tie)]
    made += [empty_top(folder), no_cell(folder), two_tops(folder), garbled_mark(folder), truncated(folder),
             marked_elsewhere(folder), foreign_layers(folder)]
    made += [deck_agreement(folder), deck_differences(folder)]
    return made


def main():
    parser = argparse.ArgumentParser(description="Write the GDS cases of the own layout checks.")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args()
    for path in every_case(args.folder):
        print(path)


if __name__ == "__main__":
    main()
