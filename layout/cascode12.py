import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gauge_quad import guard, kit, mirror, route  # noqa: E402

FINGER_WIDTH = Decimal("10")
CASCODE_WIDTH = Decimal("4")
FINGER_LENGTH = Decimal("10")
SERIES = 4  # gates in series in each finger, main and cascode alike
RATIO = (3, 6)  # fingers of the input and the output


def build():
    layout = kit.new_layout()
    top = layout.create_cell("cascode12")
    drawn = mirror.mirror(top, "nmos", FINGER_WIDTH, FINGER_LENGTH, RATIO, cascode_width=CASCODE_WIDTH,
                          series=SERIES, stacked=True)

    # PINS
    pin = kit.um(Decimal("1.0"))
    for name, net in (("A", "in"), ("B", "out")):
        bus = drawn.buses[name]
        route.pin(top, 2, db.Box(bus.right - pin, bus.bottom, bus.right, bus.top), net)
    ring, width = drawn.ring, kit.um(guard.RING_WIDTH)
    route.pin(top, 1, db.Box(ring.center().x - pin, ring.bottom, ring.center().x + pin, ring.bottom + width), "vss")
    return layout, top


if __name__ == "__main__":
    kit.write_main(build, "Write the layout of cascode12, the 1:2 cascoded NMOS mirror.")
