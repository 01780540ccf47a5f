import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gauge_quad import guard, kit, mirror, route  # noqa: E402

FINGER_WIDTH = Decimal("6")
FINGER_LENGTH = Decimal("8.3")
SERIES = 3  # gates in series in each unit
RATIO = (1, 2)
SUBSTRATE_GAP = Decimal("1.0")  # n-well tie ring to the substrate tie ring


def build():
    layout = kit.new_layout()
    top = layout.create_cell("mirror12")
    drawn = mirror.mirror(top, "pmos", FINGER_WIDTH, FINGER_LENGTH, RATIO, series=SERIES)
    ring_width = kit.um(guard.RING_WIDTH)
    substrate = guard.ring(top, drawn.ring.enlarged(kit.um(SUBSTRATE_GAP), kit.um(SUBSTRATE_GAP)), "ptap")

    # PINS
    pin = kit.um(Decimal("1.0"))
    for name, net in (("A", "in"), ("B", "out")):
        bus = drawn.buses[name]
        route.pin(top, 2, db.Box(bus.right - pin, bus.bottom, bus.right, bus.top), net)
    well = drawn.ring
    route.pin(top, 1, db.Box(well.center().x - pin, well.bottom, well.center().x + pin, well.bottom + ring_width), "vdd")
    route.pin(top, 1, db.Box(substrate.center().x - pin, substrate.bottom, substrate.center().x + pin,
                             substrate.bottom + ring_width), "vss")
    return layout, top


if __name__ == "__main__":
    kit.write_main(build, "Write the layout of mirror12, the 1:2 PMOS mirror that makes the pedestal current.")
