import dataclasses
from decimal import Decimal

import klayout.db as db

from . import kit
from .kit import KitError, rule
from .route import rect

FINGER_SPACE = Decimal("0.30")  # Activ to Activ between fingers
CONT = rule("Cnt_a")
CONT_SPACE = rule("Cnt_b")
POLY_OVER_CONT = rule("Cnt_d")
POLY_SPACE = rule("Gat_b")
M1_END = rule("M1_c1")
HEAD = CONT + 2 * POLY_OVER_CONT  # height of a poly bar or head that holds one row of contacts
BAR_GAP = Decimal("0.40")  # Activ edge to the poly bar, past the PCell's gate end and the poly space
DUMMY = "dummy"
PAD_MIN_WIDTH = Decimal("0.40")


@dataclasses.dataclass
class Finger:
    device: str  # 'A', 'B', ... or 'dummy'
    source: db.Box  # Metal1 strip on the source
    drain: db.Box  # Metal1 strip on the drain
    gate: db.Box  # bounding box of the gate poly over the active area
    gates: list = dataclasses.field(default_factory=list)  # each gate of a series stack
    middles: list = dataclasses.field(default_factory=list)  # Metal1 strips inside a series stack
    mirrored: bool = False
    head: db.Box = None  # Metal1 pad on the finger's own gate contact, where the row has no bar


@dataclasses.dataclass
class Row:
    kind: str
    width: Decimal
    length: Decimal
    fingers: list
    active: db.Box  # all Activ of the row
    bar: db.Box  # poly bar joining the gates of every finger but the dummies, empty without a bar
    gate_pads: list  # Metal1 pads on the bar's contacts, left before right
    dummy_pads: list  # Metal1 that ties each dummy's gate, source and drain

    def of(self, device):
        return [finger for finger in self.fingers if finger.device == device]


def pcell(layout, kind, width, length, series=1):
    """The PCell variant of one finger. KLayout keeps one variant for each layout and set of parameters.

    With series above 1 the PCell's gates share their inner diffusions, which are left unconnected,
    so that the finger is a stack of series gates between its outer source and drain."""
    model = kit.device_model(kind)
    width, length = kit.check_finger(width, length)
    if series not in (1, 2, 3, 4):
        raise KitError(f"series {series!r} must be a whole number of gates from 1 to 4")
    kit.load_pcells()
    params = {"model": model, "w": f"{width * series}u", "l": f"{length}u", "ng": str(series), "m": "1"}
    cell = layout.create_cell(kind, kit.PCELL_LIBRARY, params)
    if cell is None:
        raise KitError(f"the PCell {kind} of {kit.PCELL_LIBRARY} could not be drawn")
    return cell


def _finger_shapes(layout, cell):
    """Activ box, Metal1 strips from left to right and gate polys of an unmirrored finger."""
    metal = sorted((shape.bbox() for shape in db.Region(cell.begin_shapes_rec(kit.layer(layout, kit.METAL1))).merged().each()),
                   key=lambda shape: shape.left)
    polys = sorted((shape.bbox() for shape in db.Region(cell.begin_shapes_rec(kit.layer(layout, kit.GATPOLY))).merged().each()),
                   key=lambda shape: shape.left)
    active = db.Region(cell.begin_shapes_rec(kit.layer(layout, kit.ACTIV))).bbox()
    if len(metal) != len(polys) + 1 or not polys or active.empty():
        raise KitError(f"the PCell {cell.name} did not draw its gates between contact strips")
    return active, metal, polys


def finger_row(cell, kind, width, length, order, origin=(0, 0), dummies=1, mirror_all=False, pads=("left", "right"), series=1,
               gates="bar", group=0):
    """Place one finger for each letter of order, with dummies at both ends.

    With gates="bar", the gates of all fingers but the dummies are joined by a poly bar above the
    row, which ends in contact pads beyond the dummies. With gates="heads", each of those fingers
    gets a poly head with its own contact pad above the row instead, so that fingers of different
    devices keep their own gates. Each dummy has its gate, source and drain tied together by Metal1
    below the row, to be strapped to the well or substrate tie. Every finger carries the property id
    group, which marks it as one of a matched group (guard.group)."""
    layout = cell.layout()
    width, length = kit.check_finger(width, length)
    if not order or any(not letter.isalpha() for letter in order):
        raise KitError(f"finger order {order!r} must be letters, one for each finger")
    if dummies < 1:
        raise KitError("a row needs at least one dummy at each end")
    if not pads or set(pads) - {"left", "right"}:
        raise KitError(f"gate pads {pads!r} must be 'left', 'right' or both")
    if gates not in ("bar", "heads"):
        raise KitError(f"gates {gates!r} must be 'bar' or 'heads'")
    unit = pcell(layout, kind, width, length, series)
    active, strips, polys = _finger_shapes(layout, unit)
    pitch = active.width() + kit.um(FINGER_SPACE)
    x0, y0 = kit.um(origin[0]), kit.um(origin[1])
    names = [DUMMY] * dummies + list(order) + [DUMMY] * dummies
    fingers = []
    for index, name in enumerate(names):
        # The outer dummies face their sources outwards, so their gate ties stay clear of the next finger.
        mirrored = (index >= len(names) - dummies) if name == DUMMY else mirror_all
        left = x0 + index * pitch
        if mirrored:
            trans = db.Trans(db.Trans.M90, left + active.right + active.left, y0)
        else:
            trans = db.Trans(left, y0)
        cell.insert(db.CellInstArray(unit.cell_index(), trans), group)
        placed = [trans * shape for shape in strips]
        finger_gates = [trans * shape for shape in polys]
        outline = db.Box()
        for gate in finger_gates:
            outline += gate
        fingers.append(Finger(name, placed[0], placed[-1], outline, finger_gates, placed[1:-1], mirrored))
    row_active = db.Box(x0, y0, x0 + (len(names) - 1) * pitch + active.width(), y0 + active.height())

    # WELL AND IMPLANT
    if kind == "pmos":
        rect(cell, kit.NWELL, row_active.enlarged(kit.um(rule("NW_c")), kit.um(rule("NW_c"))))
        rect(cell, kit.PSD, row_active.enlarged(kit.um(rule("pSD_c")), kit.um("0.30")))

    # GATE BAR
    head = kit.um(HEAD)
    bar_bottom = row_active.top + kit.um(BAR_GAP)
    bar, gate_pads = db.Box(), []
    if gates == "heads":
        for finger in fingers:
            if finger.device != DUMMY:
                cap = db.Box(finger.gate.left, bar_bottom, finger.gate.right, bar_bottom + head)
                rect(cell, kit.GATPOLY, cap)
                for gate in finger.gates:
                    rect(cell, kit.GATPOLY, db.Box(gate.left, gate.top, gate.right, cap.bottom))
                finger.head = _poly_contact(cell, cap)
    else:
        pad_width = kit.um(CONT + 2 * POLY_OVER_CONT + Decimal("0.30"))
        reach = kit.um(Decimal("0.30")) + pad_width
        bar_left = row_active.left - (reach if "left" in pads else 0)
        bar_right = row_active.right + (reach if "right" in pads else 0)
        bar = db.Box(bar_left, bar_bottom, bar_right, bar_bottom + head)
        rect(cell, kit.GATPOLY, bar)
        for finger in fingers:
            if finger.device != DUMMY:
                for gate in finger.gates:
                    rect(cell, kit.GATPOLY, db.Box(gate.left, gate.top, gate.right, bar.bottom))
        if "left" in pads:
            gate_pads.append(_poly_contact(cell, db.Box(bar_left, bar.bottom, bar_left + pad_width, bar.top)))
        if "right" in pads:
            gate_pads.append(_poly_contact(cell, db.Box(bar_right - pad_width, bar.bottom, bar_right, bar.top)))

    # DUMMY TIES
    dummy_pads = []
    for finger in fingers:
        if finger.device == DUMMY:
            head_box = db.Box(finger.gate.left, row_active.bottom - kit.um(BAR_GAP) - head, finger.gate.right, finger.gate.bottom)
            rect(cell, kit.GATPOLY, head_box)
            contact_box = db.Box(finger.gate.left, head_box.bottom, finger.gate.right, head_box.bottom + head)
            pad = _poly_contact(cell, contact_box)
            strips = db.Box(min(finger.source.left, finger.drain.left), pad.bottom,
                            max(finger.source.right, finger.drain.right), pad.top)
            rect(cell, kit.METAL1, strips)
            for strip in [finger.source, finger.drain] + finger.middles:
                rect(cell, kit.METAL1, db.Box(strip.left, pad.bottom, strip.right, strip.bottom))
            dummy_pads.append(strips)
    return Row(kind, width, length, fingers, row_active, bar, gate_pads, dummy_pads)


def _poly_contact(cell, area):
    """Contacts in one row along a poly area, with their Metal1 pad."""
    size, space, inset = kit.um(CONT), kit.um(CONT_SPACE), kit.um(POLY_OVER_CONT)
    inner = area.enlarged(-inset, -inset)
    count = max(1, (inner.width() + space) // (size + space))
    span = count * (size + space) - space
    x = inner.left + (inner.width() - span) // 2
    x -= x % 5
    y = inner.bottom + (inner.height() - size) // 2
    contacts = kit.layer(cell.layout(), kit.CONT)
    for n in range(count):
        cell.shapes(contacts).insert(db.Box(x + n * (size + space), y, x + n * (size + space) + size, y + size))
    end = kit.um(M1_END)
    # Widened to keep a one-contact pad above the Metal1 minimum area.
    grow = max(0, (kit.um(PAD_MIN_WIDTH) - span - 2 * end) // 2)
    pad = db.Box(x - end - grow, y - end, x + span + end + grow, y + size + end)
    rect(cell, kit.METAL1, pad)
    return pad
