from decimal import Decimal

import klayout.db as db

from . import kit
from .kit import KitError, rule

VIA_SIZE = {1: rule("V1_a"), 2: rule("Vn_a"), 3: rule("Vn_a")}
VIA_SPACE = {1: rule("V1_b"), 2: rule("Vn_b"), 3: rule("Vn_b")}
VIA_ENCLOSURE = Decimal("0.05")  # on every side, the larger of the kit's two enclosures
MIN_WIDTH = {1: rule("M1_a"), 2: rule("Mn_a"), 3: rule("Mn_a"), 4: rule("Mn_a")}


def box(x1, y1, x2, y2):
    """A box from corners in um."""
    return db.Box(kit.um(min(x1, x2)), kit.um(min(y1, y2)), kit.um(max(x1, x2)), kit.um(max(y1, y2)))


def rect(cell, pair, shape):
    cell.shapes(kit.layer(cell.layout(), pair)).insert(shape)
    return shape


def strap(cell, metal, shape):
    """A wire on Metal1 to Metal4, refused under the kit's minimum width."""
    narrow = min(shape.width(), shape.height()) * kit.DBU
    if Decimal(str(round(narrow, 3))) < MIN_WIDTH[metal]:
        raise KitError(f"strap on Metal{metal} is {narrow:.3f} um wide, under {MIN_WIDTH[metal]} um")
    return rect(cell, kit.METALS[metal], shape)


def via_array(cell, lower, shape):
    """As many vias from Metal(lower) to Metal(lower+1) as fit in shape, with both metals around them."""
    size, space = kit.um(VIA_SIZE[lower]), kit.um(VIA_SPACE[lower])
    inner = shape.enlarged(-kit.um(VIA_ENCLOSURE), -kit.um(VIA_ENCLOSURE))
    columns = (inner.width() + space) // (size + space)
    rows = (inner.height() + space) // (size + space)
    if columns < 1 or rows < 1:
        raise KitError(f"no via{lower} fits in a box of {shape.width() * kit.DBU:.3f} by {shape.height() * kit.DBU:.3f} um")
    x0 = inner.left + (inner.width() - (columns * (size + space) - space)) // 2
    y0 = inner.bottom + (inner.height() - (rows * (size + space) - space)) // 2
    # Snap the array to the 5 nm grid so that the vias stay on it.
    x0, y0 = x0 - x0 % 5, y0 - y0 % 5
    via = kit.layer(cell.layout(), kit.VIAS[lower])
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            cell.shapes(via).insert(db.Box(x, y, x + size, y + size))
    rect(cell, kit.METALS[lower], shape)
    rect(cell, kit.METALS[lower + 1], shape)
    return shape


def via_stack(cell, lower, upper, shape):
    for metal in range(lower, upper):
        via_array(cell, metal, shape)
    return shape


def pin(cell, metal, shape, name):
    """A port: the wire, its pin shape and its label, all in this cell."""
    rect(cell, kit.METALS[metal], shape)
    rect(cell, kit.PINS[metal], shape)
    label = db.Text(name, db.Trans(shape.center()))
    cell.shapes(kit.layer(cell.layout(), kit.LABELS[metal])).insert(label)
    return shape
