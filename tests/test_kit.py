import os
import subprocess
import sys
from decimal import Decimal

import pytest

from gauge_quad import kit
from gauge_quad.kit import KitError

from conftest import ROOT


@pytest.mark.parametrize("width, length, sizes", [
    (0.30, 0.13, ("0.30", "0.13")),
    (10, 10, ("10", "10")),
    ("4u", "8.3u", ("4", "8.3")),
    ("6e-6", 8.3, ("6", "8.3")),
])
def test_finger_limits_accept(width, length, sizes):
    assert kit.check_finger(width, length) == tuple(Decimal(size) for size in sizes)


@pytest.mark.parametrize("width, length, message", [
    (0.29, 1, r"width 0\.29 um is under 0\.30 um"),
    (0.305, 1, r"width 0\.305 um is off the 0\.01 um grid"),
    (10.01, 1, r"width 10\.01 um is over 10 um"),
    (1, 10.01, r"length 10\.01 um is outside 0\.13 um to 10 um"),
    (1, 0.12, r"length 0\.12 um is outside"),
    (1, 0.135, r"length 0\.135 um is off the 0\.01 um grid"),
    ("wide", 1, r"'wide' is not a size"),
])
def test_finger_limits_refuse(width, length, message):
    with pytest.raises(KitError, match=message):
        kit.check_finger(width, length)


def test_only_sg13g2_is_supported():
    kit.check_kit("ihp-sg13g2")
    with pytest.raises(KitError, match=r"kit 'nokit' is not supported"):
        kit.check_kit("nokit")


@pytest.mark.parametrize("kind", ["bjt", "PMOS", ""])
def test_unknown_device_kind(kind):
    with pytest.raises(KitError, match=rf"unknown device '{kind}'"):
        kit.device_model(kind)


def test_um_is_nanometres():
    assert (kit.um(1), kit.um("8.3"), kit.um(0.005)) == (1000, 8300, 5)


def load_in_fresh_python(pdk_root):
    # SG13_dev stays registered once loaded, so only a new interpreter sees a missing library.
    code = "from gauge_quad import kit; kit.load_pcells()"
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-c", code], env=environment, capture_output=True, text=True)


def test_missing_pcell_library(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    result = load_in_fresh_python(tmp_path)
    assert result.returncode != 0
    assert "gauge_quad.kit.KitError: the PCell library SG13_dev is missing" in result.stderr


def test_missing_kit_folder(tmp_path):
    result = load_in_fresh_python(tmp_path)
    assert result.returncode != 0
    assert f"gauge_quad.kit.KitError: the kit ihp-sg13g2 is not installed under {tmp_path}" in result.stderr


def test_pcell_library_loads():
    assert kit.load_pcells().name() == "SG13_dev"
    assert load_in_fresh_python(os.environ["PDK_ROOT"]).returncode == 0
