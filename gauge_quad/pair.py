import dataclasses
from decimal import Decimal
from fractions import Fraction

import klayout.db as db

from . import device, guard, kit
from .kit import KitError
from .mirror import BUS_SPACE, BUS_WIDTH, LANDING, RING_MARGIN, centroid_order, interdigitated_order
from .route import rect, via_array

RISER_WIDTH = Decimal("0.60")  # Metal3 risers that join the buses of the two rows
RISER_ROOM = 2 * (RISER_WIDTH + BUS_SPACE)  # beside the rows at each end, for two risers


@dataclasses.dataclass
class Pair:
    pattern: str
    orders: list  # finger order of each row, bottom row first, dummies left out
    rows: list  # device.Row of each row, bottom row first
    gates: dict  # Metal3 riser on the gate buses of each device
    drains: dict  # Metal3 riser on the drain buses of each device
    ring: db.Box  # outer edge of the guard ring
    inner: db.Box  # inner edge of the guard ring

    def count(self, name):
        return sum(order.count(name) for order in self.orders)


def orders(counts, pattern):
    """Finger order of each row: 'abba' gives one palindrome row, 'cross' two rows in which every
    column of the top row is the bottom row's mirror image, so both devices share one centroid."""
    a, b = counts
    if a < 1 or b < 1:
        raise KitError(f"pair counts {a}:{b} must each be 1 or more")
    if pattern == "abba":
        return [centroid_order(a, b)]
    if pattern == "cross":
        if a % 2 or b % 2:
            raise KitError(f"a cross pair needs even counts in both devices, not {a}:{b}")
        bottom = interdigitated_order(a // 2, b // 2)
        return [bottom, bottom[::-1]]
    raise KitError(f"unknown pair pattern {pattern!r}; use 'abba' or 'cross'")


def centre(rows, name):
    """Centroid (x, y) of a device in finger pitches and rows, from the row orders."""
    places = [(Fraction(x), Fraction(y)) for y, order in enumerate(rows) for x, letter in enumerate(order) if letter == name]
    return sum(x for x, y in places) / len(places), sum(y for x, y in places) / len(places)


def pair(cell, kind, width, length, counts, pattern="abba", origin=(0, 0), dummies=1, series=1):
    """Draw devices A and B of width by length fingers in a common-centroid pattern inside a tie ring.

    The sources of both devices go to the ring, which is the well tie of a PMOS pair (ntap) or the
    substrate tie of an NMOS pair (ptap). Each device keeps its own gate and drain. The gate and
    drain buses of the rows run on Metal2, and a Metal3 riser beside the rows joins the buses of one
    net, A's at the left end and B's at the right end."""
    kit.device_model(kind)
    kit.check_finger(width, length)
    sequence = orders(counts, pattern)
    pitch = kit.um(BUS_WIDTH + BUS_SPACE)
    bus = kit.um(BUS_WIDTH)

    # ROWS
    # The top row is drawn in a cell of its own and placed upside down, so that the gate heads of
    # both rows face the channel between them.
    tie = "ntap" if kind == "pmos" else "ptap"
    group = guard.group(cell, tie)
    bottom = device.finger_row(cell, kind, width, length, sequence[0], origin, dummies, gates="heads", series=series,
                               group=group)
    rows = [bottom]
    pads_top = max(finger.head.top for finger in bottom.fingers if finger.head)
    gate_tracks = {"A": pads_top + kit.um(BUS_SPACE), "B": pads_top + kit.um(BUS_SPACE) + pitch}
    if len(sequence) == 2:
        upper = cell.layout().create_cell(f"{cell.name}_top_row")
        top = device.finger_row(upper, kind, width, length, sequence[1], (origin[0], 0), dummies, gates="heads", series=series)
        head_depth = max(finger.head.top for finger in top.fingers if finger.head) - top.active.top
        channel_top = gate_tracks["B"] + 2 * pitch + bus
        flip = db.Trans(db.Trans.M0, 0, channel_top + kit.um(BUS_SPACE) + head_depth + top.active.top)
        cell.insert(db.CellInstArray(upper.cell_index(), flip), group)
        rows.append(_moved(top, flip))
        top_tracks = {"B": gate_tracks["B"] + pitch, "A": gate_tracks["B"] + 2 * pitch}

    # GATE BUSES
    left = min(row.active.left for row in rows) - kit.um(RISER_ROOM)
    right = max(row.active.right for row in rows) + kit.um(RISER_ROOM)
    gate_buses = {name: [db.Box(left, y, right, y + bus)] for name, y in gate_tracks.items()}
    if len(rows) == 2:
        for name, y in top_tracks.items():
            gate_buses[name].append(db.Box(left, y, right, y + bus))
    for boxes in gate_buses.values():
        for box in boxes:
            rect(cell, kit.METAL2, box)
    for index, row in enumerate(rows):
        for finger in row.fingers:
            if finger.head:
                _strap(cell, finger.head, gate_buses[finger.device][index])

    # DRAIN BUSES
    drain_buses = {"A": [], "B": []}
    for index, row in enumerate(rows):
        if index == 0:
            edge = min(pad.bottom for pad in row.dummy_pads) - kit.um(BUS_SPACE) - bus
            tracks = {"A": edge, "B": edge - pitch}
        else:
            edge = max(pad.top for pad in row.dummy_pads) + kit.um(BUS_SPACE)
            tracks = {"A": edge, "B": edge + pitch}
        for name, y in tracks.items():
            drain_buses[name].append(rect(cell, kit.METAL2, db.Box(left, y, right, y + bus)))
        for finger in row.fingers:
            if finger.device != device.DUMMY:
                _strap(cell, finger.drain, drain_buses[finger.device][index])

    # RISERS
    riser = kit.um(RISER_WIDTH)
    columns = {"gate A": left, "drain A": left + pitch, "drain B": right - pitch - riser, "gate B": right - riser}
    gates, drains = {}, {}
    for name, buses in [("gate A", gate_buses["A"]), ("gate B", gate_buses["B"]),
                        ("drain A", drain_buses["A"]), ("drain B", drain_buses["B"])]:
        x = columns[name]
        low, high = min(box.bottom for box in buses), max(box.top for box in buses)
        line = rect(cell, kit.METAL3, db.Box(x, low, x + riser, high))
        for box in buses:
            via_array(cell, 2, db.Box(x, box.bottom, x + riser, box.top))
        (gates if name.startswith("gate") else drains)[name[-1]] = line

    # OUTLINE AND RING
    extent = db.Box()
    for row in rows:
        extent += row.active
        for pad in row.dummy_pads:
            extent += pad
    for boxes in list(gate_buses.values()) + list(drain_buses.values()):
        for box in boxes:
            extent += box
    inner = extent.enlarged(kit.um(RING_MARGIN), kit.um(RING_MARGIN))
    outer = guard.ring(cell, inner, tie)

    # SOURCES
    for row in rows:
        for finger in row.fingers:
            strips = [finger.source, finger.drain] if finger.device == device.DUMMY else [finger.source]
            for strip in strips:
                if row is bottom:
                    rect(cell, kit.METAL1, db.Box(strip.left, inner.bottom, strip.right, strip.bottom))
                else:
                    rect(cell, kit.METAL1, db.Box(strip.left, strip.top, strip.right, inner.top))
    return Pair(pattern, sequence, rows, gates, drains, outer, inner)


def _strap(cell, pad, bus):
    """Metal1 from a pad or strip to a Metal2 bus, with a via at the bus."""
    land, middle = kit.um(LANDING), pad.center().x
    rect(cell, kit.METAL1, db.Box(pad.left, min(pad.bottom, bus.bottom), pad.right, max(pad.top, bus.top)))
    via_array(cell, 1, db.Box(middle - land // 2, bus.bottom, middle + land // 2, bus.top))


def _moved(row, trans):
    """A row of a placed cell, in the coordinates of the cell above it."""
    fingers = [dataclasses.replace(finger, source=trans * finger.source, drain=trans * finger.drain, gate=trans * finger.gate,
                                   gates=[trans * gate for gate in finger.gates], middles=[trans * strip for strip in finger.middles],
                                   head=trans * finger.head if finger.head else None)
               for finger in row.fingers]
    return dataclasses.replace(row, fingers=fingers, active=trans * row.active, bar=trans * row.bar if not row.bar.empty() else row.bar,
                               gate_pads=[trans * pad for pad in row.gate_pads], dummy_pads=[trans * pad for pad in row.dummy_pads])
