import re

import pytest

from simulation import bench_deck, ideal_cell, ngspice, printed

RISING = "0.01 * (v(out) - 0.5)"
FALLING = "-0.01 * (v(out) - 0.5)"


def bump(place, height):
    """A narrow error of height percent at the output voltage place, gone 10 mV away."""
    return f"{height / 100} * exp(-((v(out) - {place}) / 0.002)^2)"


def errors(tmp_path, bench, law, vdd, drop=()):
    return printed(ngspice(bench_deck(bench, ideal_cell(law), vdd, drop=drop), tmp_path), "ratio_error_pct")


# SWEEP BENCH

@pytest.mark.parametrize("law, greatest, least", [(RISING, 0.4, -0.2), (FALLING, 0.2, -0.4)], ids=["rising", "falling"])
def test_sweep_bench_prints_greatest_then_least(tmp_path, law, greatest, least):
    # Outside 0.3 V to 0.9 V the laws reach +-0.52 %, which the bench must leave out.
    assert errors(tmp_path, "mirror", law, 1.2) == pytest.approx([greatest, least], abs=1e-6)


@pytest.mark.parametrize("vdd, place, height, expected", [
    (1.08, 0.79, 10, [0.28, -0.2]),
    (1.08, 0.78, 10, [10.28, -0.2]),
    (1.08, 0.79, -10, [0.28, -0.2]),
    (1.08, 0.78, -10, [0.27, -9.72]),
    (1.32, 1.02, 10, [10.52, -0.2]),
])
def test_sweep_bench_range_ends_at_vdd_less_300mv(tmp_path, vdd, place, height, expected):
    law = f"{RISING} + {bump(place, height)}"
    assert errors(tmp_path, "mirror", law, vdd) == pytest.approx(expected, abs=1e-6)


# MISMATCH BENCH

@pytest.mark.parametrize("vdd, expected", [(1.2, 0.5), (1.08, 0.44)])
def test_mismatch_bench_matches_hand_value(tmp_path, vdd, expected):
    # 0.4 % of ratio error plus the rising law at the output held at vdd/2
    assert errors(tmp_path, "mirror_mc", f"0.004 + {RISING}", vdd) == pytest.approx([expected], abs=1e-6)


# GARBLED DECKS

@pytest.mark.parametrize("bench", ["mirror", "mirror_mc"])
@pytest.mark.parametrize("garble", ["no input sense", "no cell", "no supply parameter"])
def test_garbled_deck_gives_no_number(tmp_path, bench, garble):
    cell = "" if garble == "no cell" else ideal_cell(RISING)
    deck = bench_deck(bench, cell, 1.2, drop=["Vin_sense"] if garble == "no input sense" else ())
    if garble == "no supply parameter":
        deck = deck.replace(".param vdd=1.2\n", "")
    output = ngspice(deck, tmp_path)
    assert re.search(r"\berror\b", output, re.I)
    assert printed(output, "ratio_error_pct") == []
    assert not re.search(r"^ratio_error_pct = ", output, re.M)
