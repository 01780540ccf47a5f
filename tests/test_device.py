import subprocess
import sys

import pytest

from gauge_quad import device, kit
from gauge_quad.kit import KitError

from conftest import ROOT
from shapes import gates, region, tied_gates


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
@pytest.mark.parametrize("series", [1, 3])
def test_row_places_every_finger(new_cell, kind, series):
    cell = new_cell()
    row = device.finger_row(cell, kind, 1, 0.5, "ABBA", dummies=2, series=series)
    assert [finger.device for finger in row.fingers] == ["dummy"] * 2 + list("ABBA") + ["dummy"] * 2
    assert all(len(finger.gates) == series and len(finger.middles) == series - 1 for finger in row.fingers)
    assert len(gates(cell)) == 8 * series
    assert tied_gates(cell, series) == [False] * 2 * series + [True] * 4 * series + [False] * 2 * series
    assert len(row.gate_pads) == 2 and len(row.dummy_pads) == 4


def test_row_well_follows_kind(new_cell):
    pmos, nmos = new_cell("pmos"), new_cell("nmos")
    device.finger_row(pmos, "pmos", 1, 0.5, "AB")
    device.finger_row(nmos, "nmos", 1, 0.5, "AB")
    assert (region(pmos, kit.ACTIV) - region(pmos, kit.NWELL)).is_empty()
    assert region(nmos, kit.NWELL).is_empty()


@pytest.mark.parametrize("arguments, message", [
    pytest.param(dict(kind="bjt"), r"unknown device 'bjt'", id="kind=bjt"),
    pytest.param(dict(order="A1B"), r"finger order 'A1B' must be letters", id="order=A1B"),
    pytest.param(dict(order=""), r"finger order '' must be letters", id="order=empty"),
    pytest.param(dict(width=0.29), r"finger width 0\.29 um", id="width=0.29"),
    pytest.param(dict(length=10.01), r"finger length 10\.01 um", id="length=10.01"),
    pytest.param(dict(dummies=0), r"at least one dummy", id="dummies=0"),
    pytest.param(dict(series=5), r"series 5", id="series=5"),
    pytest.param(dict(pads=("top",)), r"gate pads \('top',\)", id="pads=top"),
])
def test_refused_row_writes_nothing(new_cell, arguments, message):
    cell = new_cell()
    call = dict(kind="pmos", width=1, length=0.5, order="AB") | arguments
    with pytest.raises(KitError, match=message):
        device.finger_row(cell, **call)
    assert cell.is_empty()


def test_rows_in_layouts_drawn_one_after_another():
    # Run apart from this session, whose cache must not hold destroyed cells.
    code = (
        "import gc\n"
        "from gauge_quad import device, kit\n"
        "for count in range(20):\n"
        "    layout = kit.new_layout()\n"
        "    device.finger_row(layout.create_cell('row'), 'pmos', 1, 0.5, 'AB')\n"
        "    del layout\n"
        "    gc.collect()\n"
    )
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-400:]
