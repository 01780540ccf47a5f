import dataclasses
from decimal import Decimal
from fractions import Fraction

import klayout.db as db

from . import device, guard, kit
from .kit import KitError
from .route import rect, via_array

BUS_WIDTH = Decimal("0.60")
BUS_SPACE = Decimal("0.40")
RING_MARGIN = Decimal("0.60")
LANDING = Decimal("0.30")  # Metal1 width under a via on a 0.16 um strip
CASCODE_RISE = Decimal("1.80")  # main row top to cascode row bottom


@dataclasses.dataclass
class Mirror:
    order: str  # finger order, dummies left out
    rows: list  # main row first, then the cascode row
    buses: dict  # drain bus of each device on Metal2
    gates: list  # Metal1 gate pads of each row
    ring: db.Box  # outer edge of the guard ring
    inner: db.Box  # inner edge of the guard ring
    joint: db.Box = None  # Metal2 joining the main drains of A, stacked diodes only

    def count(self, device_name):
        return self.order.count(device_name)


def whole_ratio(ratio):
    """(m, n) of whole finger counts, from a pair or a string 'm:n'."""
    parts = ratio.split(":") if isinstance(ratio, str) else list(ratio)
    if len(parts) != 2:
        raise KitError(f"ratio {ratio!r} must have two counts, m:n")
    counts = []
    for part in parts:
        try:
            value = Fraction(str(part).strip())
        except (ValueError, ZeroDivisionError):
            raise KitError(f"ratio {ratio!r} must be whole finger counts m:n") from None
        if value.denominator != 1 or value < 1:
            raise KitError(f"ratio {ratio!r} must be whole finger counts m:n, each 1 or more")
        counts.append(int(value))
    return tuple(counts)


def _spread(a, b, names):
    """a of names[0] and b of names[1], spread as evenly as the counts allow."""
    total, placed, out = a + b, 0, []
    for index in range(total):
        if placed < a and (placed + 1) * total <= (index + 1) * a + total // 2:
            out.append(names[0])
            placed += 1
        else:
            out.append(names[1])
    if out.count(names[0]) != a:
        raise AssertionError("finger spread lost a finger")
    return "".join(out)


def centroid_order(m, n, names=("A", "B")):
    """A palindrome of m fingers of A and n of B, so that both centroids lie at the row's centre."""
    if m % 2 and n % 2:
        raise KitError(f"{m}:{n} has two odd counts, which no single row places common-centroid; "
                       "use order='interdigitated' or double both counts")
    centre = names[0] if m % 2 else names[1] if n % 2 else ""
    half = _spread(m // 2, n // 2, names)
    return half + centre + half[::-1]


def interdigitated_order(m, n, names=("A", "B")):
    return _spread(m, n, names)


def centroid(order, name):
    places = [index for index, letter in enumerate(order) if letter == name]
    return Fraction(sum(places), len(places))


def mirror(cell, kind, width, length, ratio, order="centroid", cascode_width=None, origin=(0, 0), dummies=1,
           diode=True, series=1, stacked=False):
    """Draw a mirror of input device A and output device B in the ratio m:n, inside its guard ring.

    Every finger is width by length, or a stack of series gates of that size. The sources go to the
    ring, which is the well tie of a PMOS mirror (ntap) or the substrate tie of an NMOS mirror (ptap).
    With diode, the gates are tied to the drain of A (of the cascode of A, where there is one). A
    cascode row of the same length and order is stacked above the main row when cascode_width is
    given; its gate pads are left open.

    With stacked, a cascoded mirror is drawn as two stacked diodes instead: the cascode gates are
    tied to the drain of the cascode of A, and the main gates to the main drains of A, which are
    joined on Metal2 between the rows."""
    if stacked and (cascode_width is None or not diode):
        raise KitError("stacked diodes need a cascode row and diode=True")
    m, n = whole_ratio(ratio)
    if order == "centroid":
        sequence = centroid_order(m, n)
    elif order == "interdigitated":
        sequence = interdigitated_order(m, n)
    else:
        raise KitError(f"unknown finger order {order!r}; use 'centroid' or 'interdigitated'")
    kit.device_model(kind)
    kit.check_finger(width, length)
    cascoded = cascode_width is not None
    if cascoded:
        kit.check_finger(cascode_width, length, "cascode finger")
    tie = "ntap" if kind == "pmos" else "ptap"
    group = guard.group(cell, tie)
    main = device.finger_row(cell, kind, width, length, sequence, origin, dummies,
                             pads=("left",) if cascoded else ("left", "right"), series=series, group=group)
    rows = [main]
    if cascoded:
        rise = main.active.top + kit.um(CASCODE_RISE)
        upper = device.finger_row(cell, kind, cascode_width, length, sequence, (origin[0], rise * kit.DBU), dummies,
                                  mirror_all=True, pads=("right",), series=series, group=group)
        rows.append(upper)
        _stack(cell, main, upper)
    top = rows[-1]

    # DRAIN BUSES
    pitch = kit.um(BUS_WIDTH + BUS_SPACE)
    if cascoded:
        first = top.bar.top + kit.um(BUS_SPACE) + kit.um(Decimal("0.30"))
        tracks = {"A": first, "B": first + pitch}
    else:
        pads_bottom = min(pad.bottom for pad in main.dummy_pads)
        first = pads_bottom - kit.um(BUS_SPACE) - kit.um(BUS_WIDTH)
        tracks = {"A": first, "B": first - pitch}
    left = min(pad.left for row in rows for pad in row.gate_pads + [row.active])
    right = max(pad.right for row in rows for pad in row.gate_pads + [row.active])
    buses = {name: db.Box(left, y, right, y + kit.um(BUS_WIDTH)) for name, y in tracks.items()}
    for name, bus in buses.items():
        rect(cell, kit.METAL2, bus)

    # OUTLINE AND RING
    extent = db.Box()
    for row in rows:
        extent += row.active
        extent += row.bar
        for pad in row.gate_pads + row.dummy_pads:
            extent += pad
    for bus in buses.values():
        extent += bus
    inner = extent.enlarged(kit.um(RING_MARGIN), kit.um(RING_MARGIN))
    outer = guard.ring(cell, inner, tie)

    # STRAPS
    land = kit.um(LANDING)
    for finger in top.fingers:
        if finger.device == device.DUMMY:
            continue
        bus, drain = buses[finger.device], finger.drain
        middle = drain.center().x
        if cascoded:
            rect(cell, kit.METAL1, db.Box(drain.left, drain.top, drain.right, bus.top))
        else:
            rect(cell, kit.METAL1, db.Box(drain.left, bus.bottom, drain.right, drain.bottom))
        via_array(cell, 1, db.Box(middle - land // 2, bus.bottom, middle + land // 2, bus.top))
    for finger in main.fingers:
        strips = [finger.source, finger.drain] if finger.device == device.DUMMY else [finger.source]
        for strip in strips:
            rect(cell, kit.METAL1, db.Box(strip.left, inner.bottom, strip.right, strip.bottom))

    # DIODE
    joint = None
    if stacked:
        _tie(cell, top.gate_pads[0], buses["A"])
        joint = _join_drains(cell, main, top)
        _tie(cell, main.gate_pads[0], joint)
    elif diode:
        _tie(cell, main.gate_pads[0], buses["A"])
    return Mirror(sequence, rows, buses, [row.gate_pads for row in rows], outer, inner, joint)


def _tie(cell, pad, track):
    """A Metal1 strap from a gate pad up to a Metal2 track, with vias where it meets the track."""
    middle, half = pad.center().x, kit.um(Decimal("0.40")) // 2
    low, high = sorted((track.bottom, track.top, pad.bottom, pad.top))[::3]
    rect(cell, kit.METAL1, db.Box(middle - half, low, middle + half, high))
    via_array(cell, 1, db.Box(middle - half, track.bottom, middle + half, track.top))


def _join_drains(cell, main, upper):
    """A Metal2 track between the rows over the straps from the main drains of A to their cascodes."""
    straps = [finger.drain for finger in main.of("A")]
    middle = (main.bar.top + upper.active.bottom) // 2
    half = kit.um(BUS_WIDTH) // 2
    track = db.Box(main.gate_pads[0].left, middle - half, max(strap.right for strap in straps), middle + half)
    rect(cell, kit.METAL2, track)
    land = kit.um(LANDING)
    for strap in straps:
        centre = strap.center().x
        via_array(cell, 1, db.Box(centre - land // 2, track.bottom, centre + land // 2, track.top))
    return track


def _stack(cell, main, upper):
    """Join each main drain to the source of the cascode finger above it, and the dummies of both rows."""
    for below, above in zip(main.fingers, upper.fingers):
        if below.device == device.DUMMY:
            strip = below.drain
            pad = next(pad for pad in upper.dummy_pads if pad.left <= strip.left and strip.right <= pad.right)
            rect(cell, kit.METAL1, db.Box(strip.left, strip.top, strip.right, pad.bottom))
            continue
        if below.drain.left != above.source.left:
            raise AssertionError("cascode source does not line up with the main drain")
        rect(cell, kit.METAL1, db.Box(below.drain.left, below.drain.top, below.drain.right, above.source.bottom))
