import dataclasses
from decimal import Decimal

import klayout.db as db

from . import device, guard, kit, pair
from .kit import KitError
from .mirror import BUS_SPACE, BUS_WIDTH, LANDING, RING_MARGIN
from .route import rect, via_array, via_stack

WELL_GAP = Decimal("2.40")  # tie ring to tie ring of two wells at different potentials (NW.b1 and the well overhang)
CHANNEL_GAP = Decimal("1.00")  # tie ring to the first routing track
SUBSTRATE_GAP = Decimal("1.00")  # last track to the substrate tie ring
STUB_WIDTH = Decimal("0.60")
NORTH = ("g", "a", "c", "b")  # tracks above the wells, nearest first
SOUTH = ("d1", "d4", "d2", "d3")  # tracks below the wells, nearest first


@dataclasses.dataclass
class Group:
    device: str  # 'M1' or 'M4' for a single device, 'M2 M3' for the pair
    net: str  # the well and source node
    ring: db.Box
    inner: db.Box
    gate: db.Box = None  # Metal1 landing on the gate bar of a single device
    drain: db.Box = None  # Metal2 drain bus of a single device
    fingers: int = 0


@dataclasses.dataclass
class Quad:
    groups: list  # left to right
    tracks: dict  # Metal4 routing track of each net
    substrate: db.Box  # outer edge of the substrate tie ring


def check(width, length, fingers, series=1):
    """Refuse a quad that the kit or the layout cannot draw, before anything is drawn."""
    kit.check_finger(width, length)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 4 or fingers % 4:
        raise KitError(f"{fingers!r} fingers a device: a quad needs a multiple of 4, because M1 and M4 are "
                       "split in two halves and M2 and M3 are drawn as a two-row cross")
    if series not in (1, 2, 3, 4):
        raise KitError(f"series {series!r} must be a whole number of gates from 1 to 4")


def quad(cell, width, length, fingers, dummies=1, series=1):
    """Draw the up-down PMOS quad: M1 and M4 with gates on g and sources on a and c, M2 (gate a)
    and M3 (gate c) sharing the source b, each of fingers fingers of width by length.

    Each device sits in an n-well tied to its own source by a closed ntap ring. M1 and M4 are split
    into halves placed M1 M4 | M2 M3 | M4 M1, so that all four devices share one centroid, and M2
    and M3 form a two-row cross inside one well. The nets run on Metal4 tracks above (g, a, c, b)
    and below (d1, d4, d2, d3) the wells, inside a substrate tie ring."""
    check(width, length, fingers, series)
    layout = cell.layout()
    half = fingers // 2
    plan = [("M1", "a"), ("M4", "c"), ("M2 M3", "b"), ("M4", "c"), ("M1", "a")]
    groups, risers, cursor = [], {}, 0
    substrate_group = guard.group(cell, "ptap")
    for index, (name, net) in enumerate(plan):
        part = layout.create_cell(f"{cell.name}_{name.replace(' ', '_').lower()}_{index}")
        if name == "M2 M3":
            drawn = pair.pair(part, "pmos", width, length, (fingers, fingers), "cross", dummies=dummies, series=series)
            group = Group(name, net, drawn.ring, drawn.inner, fingers=drawn.count("A"))
            ends = {"a": drawn.gates["A"], "c": drawn.gates["B"], "d2": drawn.drains["A"], "d3": drawn.drains["B"]}
        else:
            group = _single(part, name, net, width, length, half, dummies, series)
            ends = {}
        shift = db.Trans(cursor - group.ring.left, 0)
        cell.insert(db.CellInstArray(part.cell_index(), shift), substrate_group)
        groups.append(_shifted(group, shift))
        risers.update({key: shift * box for key, box in ends.items()})
        group = groups[-1]
        cursor = group.ring.right + kit.um(WELL_GAP)

    # TRACKS
    pitch, bus = kit.um(BUS_WIDTH + BUS_SPACE), kit.um(BUS_WIDTH)
    left = min(group.ring.left for group in groups)
    right = max(group.ring.right for group in groups)
    top = max(group.ring.top for group in groups) + kit.um(CHANNEL_GAP)
    bottom = min(group.ring.bottom for group in groups) - kit.um(CHANNEL_GAP)
    tracks = {}
    for n, net in enumerate(NORTH):
        tracks[net] = rect(cell, kit.METAL4, db.Box(left, top + n * pitch, right, top + n * pitch + bus))
    for n, net in enumerate(SOUTH):
        tracks[net] = rect(cell, kit.METAL4, db.Box(left, bottom - n * pitch - bus, right, bottom - n * pitch))

    # STUBS
    stub = kit.um(STUB_WIDTH)
    for group in groups:
        if group.gate is not None:
            _stub(cell, group.gate, 1, tracks["g"], group.gate.left)
            _stub(cell, group.drain, 2, tracks["d1" if group.device == "M1" else "d4"], group.drain.center().x - stub // 2)
        spot = group.ring.center().x - stub // 2
        edge = db.Box(spot, group.inner.top, spot + stub, group.ring.top)
        _stub(cell, edge, 1, tracks[group.net], spot)
    for net, riser in risers.items():
        track = tracks[net]
        reach = db.Box(riser.left, min(riser.bottom, track.bottom), riser.right, max(riser.top, track.top))
        rect(cell, kit.METAL3, reach)
        via_array(cell, 3, db.Box(riser.left, track.bottom, riser.right, track.top))

    # SUBSTRATE RING
    extent = db.Box(left, tracks[SOUTH[-1]].bottom, right, tracks[NORTH[-1]].top)
    substrate = guard.ring(cell, extent.enlarged(kit.um(SUBSTRATE_GAP), kit.um(SUBSTRATE_GAP)), "ptap")
    return Quad(groups, tracks, substrate)


def _single(cell, name, net, width, length, count, dummies, series):
    """One device of count fingers with its gate bar, a drain bus below and its own tie ring."""
    row = device.finger_row(cell, "pmos", width, length, "A" * count, (0, 0), dummies, series=series,
                            group=guard.group(cell, "ntap"))
    bus = kit.um(BUS_WIDTH)
    y = min(pad.bottom for pad in row.dummy_pads) - kit.um(BUS_SPACE) - bus
    drain = rect(cell, kit.METAL2, db.Box(row.active.left, y, row.active.right, y + bus))
    for finger in row.of("A"):
        middle = finger.drain.center().x
        rect(cell, kit.METAL1, db.Box(finger.drain.left, drain.bottom, finger.drain.right, finger.drain.bottom))
        via_array(cell, 1, db.Box(middle - kit.um(LANDING) // 2, drain.bottom, middle + kit.um(LANDING) // 2, drain.top))

    # GATE LANDING
    pad = row.gate_pads[0]
    stub = kit.um(STUB_WIDTH)
    gate = rect(cell, kit.METAL1, db.Box(pad.left, pad.bottom, pad.left + stub, pad.top + stub))

    extent = db.Box(row.active) + row.bar + drain + gate
    for other in row.gate_pads + row.dummy_pads:
        extent += other
    inner = extent.enlarged(kit.um(RING_MARGIN), kit.um(RING_MARGIN))
    outer = guard.ring(cell, inner, "ntap")
    for finger in row.fingers:
        strips = [finger.source, finger.drain] if finger.device == device.DUMMY else [finger.source]
        for strip in strips:
            rect(cell, kit.METAL1, db.Box(strip.left, inner.bottom, strip.right, strip.bottom))
    top = db.Box(gate.left, gate.top - stub, gate.right, gate.top)
    return Group(name, net, outer, inner, gate=top, drain=drain, fingers=count)


def _stub(cell, land, metal, track, x):
    """A Metal3 line from a landing on Metal1 or Metal2 to a Metal4 track, with the vias at both ends."""
    stub = kit.um(STUB_WIDTH)
    spot = db.Box(x, land.bottom, x + stub, land.top) if land.height() <= stub else db.Box(x, land.top - stub, x + stub, land.top)
    via_stack(cell, metal, 3, spot)
    rect(cell, kit.METAL3, db.Box(x, min(spot.bottom, track.bottom), x + stub, max(spot.top, track.top)))
    via_array(cell, 3, db.Box(x, track.bottom, x + stub, track.top))


def _shifted(group, trans):
    return dataclasses.replace(group, ring=trans * group.ring, inner=trans * group.inner,
                               gate=trans * group.gate if group.gate else None, drain=trans * group.drain if group.drain else None)
