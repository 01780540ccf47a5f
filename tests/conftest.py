import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gauge_quad import kit  # noqa: E402

# A cell is usable only while its layout lives, and the fixtures hand out cells alone, so every
# layout is kept to the end of the session.
_LAYOUTS = []


@pytest.fixture
def new_cell():
    def make(name="top"):
        layout = kit.new_layout()
        _LAYOUTS.append(layout)
        return layout.create_cell(name)

    return make


def generator(name):
    """The layout generator of a cell and the cell it builds."""
    spec = importlib.util.spec_from_file_location(name, ROOT / f"layout/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    layout, top = module.build()
    _LAYOUTS.append(layout)
    return module, top


@pytest.fixture(scope="session")
def mirror12():
    return generator("mirror12")


@pytest.fixture(scope="session")
def tlquad():
    return generator("tlquad")
