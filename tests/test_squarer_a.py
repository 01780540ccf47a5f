import math
import re
import statistics

import pytest

import squarer_runs
from squarer_runs import IB, IC, INPUTS, MissingFigure, law

COPIES = ("mc1", "mc2", "mb1", "mb2", "ms1", "mf", "mo")  # the upper device of the MS1 stack
LOOP = ("m1", "m2", "m3", "m4", "mn")


@pytest.fixture(scope="module")
def supply():
    return squarer_runs.supply("tt")


# SUPPLY AND LAW

def test_output_at_zero_input(supply):
    assert supply["output"][0.0] == pytest.approx(400e-9, rel=0.05)


@pytest.mark.parametrize("u", [-400e-9, 400e-9])
def test_law_at_the_ends_of_the_input(supply, u):
    assert abs(supply["law_error"][u]) < 0.05


def test_supply_draw_against_the_branches(supply):
    # Three copies each of u + IC, 4*IB and I4 draw from vdd, the two reference diodes included.
    def branches(u):
        return 3 * (u + IC) + 3 * 4 * IB + 3 * law(u)

    assert supply["supply_zero"] == pytest.approx(branches(0.0), rel=0.05)
    assert supply["supply_worst"] == pytest.approx(branches(400e-9), rel=0.05)
    assert supply["supply_worst"] > supply["supply_zero"]


# HEADROOM AND LOOP

@pytest.mark.parametrize("u", INPUTS)
def test_copies_and_loop_devices_saturated(u):
    headroom = squarer_runs.operating_point(u, "tt")["headroom"]
    assert {name: headroom[name] for name in COPIES + LOOP if headroom[name] <= 0} == {}


@pytest.mark.parametrize("u", INPUTS)
def test_loop_is_stable(u):
    loop = squarer_runs.loop_gain(u, "tt")
    assert loop["gain_db"] > 30 and loop["margin"] > 40
    assert 1e4 < loop["unity"] < 1e7


# OFFSET

def test_offset_samples():
    samples = squarer_runs.offset(range(1, 41), "tt")
    assert len(samples) == 40 and len(set(samples)) == 40
    assert statistics.mean(samples) == pytest.approx(400e-9, rel=0.05)
    assert 0 < statistics.stdev(samples) < 20e-9


# TWO PATHS

def test_two_path_response():
    response = squarer_runs.two_path_ac("tt")
    assert response["low"] == pytest.approx(0.5, rel=0.1)
    assert response["squarer3"]["low"] == pytest.approx((IC + 200e-9) / (2 * IB), rel=0.1)
    assert response["squarer1"]["low"] == pytest.approx(IC / (2 * IB), rel=0.1)
    assert 0 <= response["peaking_db"] < 20
    for f3db in (response["f3db"], response["squarer3"]["f3db"], response["squarer1"]["f3db"]):
        assert 1e4 < f3db < 1e8


# NOISE

def test_noise():
    result = squarer_runs.noise("tt")
    # Shot noise of the output copy alone, sqrt(2*q*I4), is 0.36 pA/sqrt(Hz).
    floor = math.sqrt(2 * 1.602e-19 * law(0.0))
    for key in ("10k", "1meg"):
        assert floor < result[f"noise_{key}"] < 100 * floor
        assert 0 < result[f"quad_{key}"] < result[f"noise_{key}"]
        assert set(result[f"parts_{key}"]) >= {"m1", "m2", "m3", "m4", "mo"}


# BROKEN DECKS

RUNS = {
    "supply": lambda edit: squarer_runs.supply("tt", edit=edit),
    "offset": lambda edit: squarer_runs.offset([1], "tt", edit=edit),
    "two_path_ac": lambda edit: squarer_runs.two_path_ac("tt", edit=edit),
    "noise": lambda edit: squarer_runs.noise("tt", edit=edit),
    "operating_point": lambda edit: squarer_runs.operating_point(0.0, "tt", edit=edit),
    "loop_gain": lambda edit: squarer_runs.loop_gain(0.0, "tt", edit=edit),
}


def without_prints(text):
    return re.sub(r"^print .*\n", "", text, flags=re.M)


def misspelt(text):
    return re.sub(r"^print (\S+)", r"print \1x", text, flags=re.M)


def printed_twice(text):
    return text.replace(".endc", "".join(re.findall(r"^print .*\n", text, re.M)) + ".endc")


def test_a_short_sweep_raises():
    with pytest.raises(MissingFigure):
        squarer_runs.supply("tt", edit=lambda text: re.sub(r"^(dc Irefc .*) 20n$", r"\1 40n", text, flags=re.M))


@pytest.mark.parametrize("edit", [without_prints, misspelt, printed_twice])
@pytest.mark.parametrize("run", RUNS)
def test_a_broken_deck_raises(run, edit):
    with pytest.raises(MissingFigure):
        RUNS[run](edit)
