import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

import multiplier_runs
from conftest import ROOT
from gauge_quad import devices, sizing

# The sizing estimates of the attempt that the squarer study chose, each against one simulation of
# its schematic at tt. The bounds catch a factor of 2; twelve seeds hold a sigma to about 20 %.
CHOSEN = "fast_gate"
NETLIST = ROOT / f"build/netlist/study/{CHOSEN}/multiplier.spice"
FACTOR = (0.67, 1.5)
SPREAD = (0.5, 2.0)
SEEDS = range(1, 13)


@pytest.fixture(scope="module")
def estimate():
    return sizing.load(f"study_{CHOSEN}"), devices.load(), sizing.corners()["tt"]


def run(bench, seed=None):
    cell = multiplier_runs.real_cell(NETLIST)
    return multiplier_runs.run(bench, multiplier_runs.corner_deck(bench, "tt", cell=cell, seed=seed), kit=True)


def test_supply_against_dc_sweep(estimate):
    candidate, table, tt = estimate
    summed = sizing.supply(candidate, table, tt).worst * 1e6
    simulated = run("dc")["supply_current_ua"]
    assert FACTOR[0] <= summed / simulated <= FACTOR[1], (summed, simulated)


def test_offset_spread_against_monte_carlo(estimate):
    candidate, table, tt = estimate
    with ThreadPoolExecutor(max_workers=4) as pool:
        found = list(pool.map(lambda seed: run("offset", seed), SEEDS))
    simulated = statistics.stdev(item["offset_untrimmed_na"] for item in found) * 1e-9
    estimated = sizing.offset(candidate, table, tt).sigma
    assert SPREAD[0] <= estimated / simulated <= SPREAD[1], (estimated, simulated)


def test_bandwidth_against_ac(estimate):
    candidate, table, tt = estimate
    model = sizing.response(candidate, table, tt, "ix, iy = +200 nA")
    simulated = run("ac")["bandwidth_mhz"] * 1e6
    assert FACTOR[0] <= model.bandwidth / simulated <= FACTOR[1], (model.bandwidth, simulated)


def test_noise_against_noise_analysis(estimate):
    candidate, table, tt = estimate
    model = sizing.noise(candidate, table, tt, 0.0, 0.0).density * 1e12
    simulated = run("noise")["noise_zero_pa_rthz"]
    assert FACTOR[0] <= model / simulated <= FACTOR[1], (model, simulated)
