import argparse
import json
import os
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU = 0.001  # um

# Drawn widths and lengths must sit on this grid, because the PCells lose their
# contacts on a finger that is off it.
DEVICE_GRID = Decimal("0.01")
MIN_FINGER_WIDTH = Decimal("0.30")
MAX_FINGER_WIDTH = Decimal("10")
MIN_LENGTH = Decimal("0.13")
MAX_LENGTH = Decimal("10")

DEVICES = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}


class KitError(ValueError):
    """A size, device or kit that the SG13G2 kit cannot draw."""


# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_LABEL = (30, 25)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_LABEL = (50, 25)
TEXT = (63, 0)

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
PINS = {1: METAL1_PIN, 2: METAL2_PIN, 3: METAL3_PIN, 4: METAL4_PIN}
LABELS = {1: METAL1_LABEL, 2: METAL2_LABEL, 3: METAL3_LABEL, 4: METAL4_LABEL}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3}


def root():
    """The kit's folder under PDK_ROOT."""
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set, so the SG13G2 kit cannot be found")
    folder = Path(base) / KIT
    if not folder.is_dir():
        raise KitError(f"the kit {KIT} is not installed under {base}")
    return folder


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; gauge-quad draws for {KIT} only")


def _tech_file():
    return root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


_RULES = {}


def rule(name):
    """A rule value in um from the kit's technology file, as a Decimal."""
    if not _RULES:
        path = _tech_file()
        if not path.is_file():
            raise KitError(f"the kit's technology file {path} is missing")
        _RULES.update(json.loads(path.read_text())["techParams"])
    if name not in _RULES:
        raise KitError(f"the kit's technology file has no rule {name}")
    return Decimal(str(_RULES[name]))


def load_pcells(folder=None):
    """Import the kit's PCell library, which registers SG13_dev with KLayout."""
    found = db.Library.library_by_name(PCELL_LIBRARY)
    if found is not None:
        return found
    python = Path(folder) if folder else root() / "libs.tech/klayout/python"
    paths = [python, python / "pycell4klayout-api/source/python"]
    if not (python / "sg13g2_pycell_lib/__init__.py").is_file():
        raise KitError(f"the PCell library {PCELL_LIBRARY} is missing: no sg13g2_pycell_lib in {python}")
    sys.path[:0] = [str(path) for path in paths if str(path) not in sys.path]
    import sg13g2_pycell_lib  # noqa: F401  registers the library on import

    found = db.Library.library_by_name(PCELL_LIBRARY)
    if found is None:
        raise KitError(f"importing sg13g2_pycell_lib did not register {PCELL_LIBRARY}")
    return found


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, pair):
    return layout.layer(*pair)


def um(value):
    """Database units of a length in um."""
    return int(round(Decimal(str(value)) / Decimal(str(DBU))))


def microns(text):
    """A size such as 4, 4.0, '4u' or '4e-6' as Decimal um."""
    word = str(text).strip().lower()
    try:
        if word.endswith("u"):
            return Decimal(word[:-1])
        number = Decimal(word)
    except ArithmeticError:
        raise KitError(f"{text!r} is not a size") from None
    return number * Decimal(10) ** 6 if abs(number) < Decimal("0.001") else number


def on_grid(value, grid=DEVICE_GRID):
    return value % grid == 0


def device_model(kind):
    if kind not in DEVICES:
        raise KitError(f"unknown device {kind!r}; known: {', '.join(DEVICES)}")
    return DEVICES[kind]


def check_finger(width, length, what="finger"):
    """Refuse a finger that the PCell would draw broken or that the models do not cover."""
    width, length = microns(width), microns(length)
    if width < MIN_FINGER_WIDTH:
        raise KitError(f"{what} width {width} um is under {MIN_FINGER_WIDTH} um")
    if width > MAX_FINGER_WIDTH:
        raise KitError(f"{what} width {width} um is over {MAX_FINGER_WIDTH} um; use more fingers")
    if not on_grid(width):
        raise KitError(f"{what} width {width} um is off the {DEVICE_GRID} um grid")
    if length < MIN_LENGTH or length > MAX_LENGTH:
        raise KitError(f"{what} length {length} um is outside {MIN_LENGTH} um to {MAX_LENGTH} um")
    if not on_grid(length):
        raise KitError(f"{what} length {length} um is off the {DEVICE_GRID} um grid")
    return width, length


def write_main(build, description):
    """Command line of a layout generator: write the layout that build() returns to the GDS path given."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    layout, top = build()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))
