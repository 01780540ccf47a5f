"""Closed ptap and ntap guard rings."""

from decimal import Decimal

import klayout.db as db

from . import kit, rules
from .kit import KitError, rule
from .route import rect

RING_WIDTH = Decimal("0.60")
CONT = rule("Cnt_a")
CONT_SPACE = rule("Cnt_b")
WELL_OVER_TAP = rule("NW_e")
PSD_OVER_TAP = rule("pSD_c")


def ring(cell, inner, kind, width=RING_WIDTH):
    """A closed tap ring around the box inner (database units), at least width um wide.

    kind is 'ntap' (n+ in an n-well, the well tie of PMOS groups) or 'ptap' (p+ on the substrate).
    Returns the ring's outer box. The Metal1 ring lies over the whole active ring."""
    if kind not in ("ntap", "ptap"):
        raise KitError(f"unknown ring {kind!r}; a ring is 'ntap' or 'ptap'")
    w = kit.um(width)
    if width < CONT + 2 * rule("Cnt_c"):
        raise KitError(f"a ring of {width} um holds no contact")
    outer = inner.enlarged(w, w)
    shape = db.Region(outer) - db.Region(inner)
    rect(cell, kit.ACTIV, shape)
    rect(cell, kit.METAL1, shape)
    if kind == "ntap":
        rect(cell, kit.NWELL, outer.enlarged(kit.um(WELL_OVER_TAP), kit.um(WELL_OVER_TAP)))
    else:
        psd = outer.enlarged(kit.um(PSD_OVER_TAP), kit.um(PSD_OVER_TAP))
        rect(cell, kit.PSD, db.Region(psd) - db.Region(inner.enlarged(-kit.um(PSD_OVER_TAP), -kit.um(PSD_OVER_TAP))))
    _contacts(cell, outer, inner, w)
    return outer


def _contacts(cell, outer, inner, w):
    size, space = kit.um(CONT), kit.um(CONT_SPACE)
    layer = kit.layer(cell.layout(), kit.CONT)
    offset = (w - size) // 2
    offset -= offset % 5

    def run(start, stop):
        count = max(0, (stop - start + space) // (size + space))
        first = start + (stop - start - (count * (size + space) - space)) // 2
        return [first - first % 5 + n * (size + space) for n in range(count)]

    for y in (outer.bottom + offset, inner.top + offset):
        for x in run(outer.left + offset, outer.right - offset):
            cell.shapes(layer).insert(db.Box(x, y, x + size, y + size))
    for x in (outer.left + offset, inner.right + offset):
        for y in run(inner.bottom + space, inner.top - space):
            cell.shapes(layer).insert(db.Box(x, y, x + size, y + size))


def is_closed(region):
    """True when the merged region is one polygon with exactly one hole. Shapes that touch only at
    a corner are kept apart, so a ring joined at one point is open."""
    merged = (region.dup() if isinstance(region, db.Region) else db.Region(region)).merged(True, 0)
    polygons = list(merged.each())
    return len(polygons) == 1 and polygons[0].holes() == 1


def group(cell, kind):
    """Property id that marks the instances of a new matched group in cell, which a closed kind
    ring must enclose. The own guard-ring check reads the mark, so it stays when a ring is lost."""
    layout = cell.layout()
    taken = [0]
    for instance in cell.each_inst():
        for key, value in layout.properties_array(instance.prop_id) if instance.prop_id else []:
            mark = rules.parse_group(value) if key == rules.GROUP_ATTRIBUTE else None
            if mark:
                taken.append(mark[1])
    return layout.properties_id({rules.GROUP_ATTRIBUTE: rules.group_value(kind, max(taken) + 1)})
