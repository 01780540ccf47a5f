import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gauge_quad import guard, kit, quad, route  # noqa: E402

FINGER_WIDTH = Decimal("10")
FINGER_LENGTH = Decimal("1.8")
FINGERS = 24  # of each loop device


def build():
    layout = kit.new_layout()
    top = layout.create_cell("tlquad")
    drawn = quad.quad(top, FINGER_WIDTH, FINGER_LENGTH, FINGERS)

    # PINS
    pin = kit.um(Decimal("1.0"))
    for net, track in drawn.tracks.items():
        route.pin(top, 4, db.Box(track.left, track.bottom, track.left + pin, track.top), net)
    ring = drawn.substrate
    width = kit.um(guard.RING_WIDTH)
    route.pin(top, 1, db.Box(ring.center().x - pin, ring.bottom, ring.center().x + pin, ring.bottom + width), "vss")
    return layout, top


if __name__ == "__main__":
    kit.write_main(build, "Write the layout of tlquad, the up-down PMOS translinear quad.")
