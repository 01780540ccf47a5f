import math
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

import multiplier_runs
from gauge_quad import devices, sizing
from squarer_runs import MODELS

# The estimates of gauge_quad.sizing for xschem/multiplier.sch (candidate "multiplier"), each
# against one simulation of the schematic at tt. The bounds catch a factor of 2, a peaking put on
# the wrong sign and a trim that does not hold; twelve seeds hold a sigma to about 20 %.
SEEDS = range(1, 13)
FACTOR = (0.67, 1.5)
SPREAD = (0.5, 2.0)
COLD = -40.0


@pytest.fixture(scope="module")
def estimate():
    return sizing.load("multiplier"), devices.load(), sizing.corners()["tt"]


def runs(bench, make):
    def one(seed):
        return multiplier_runs.run(bench, make(seed), kit=True)

    with ThreadPoolExecutor(max_workers=4) as pool:
        return list(pool.map(one, SEEDS))


def tt_at(temp, seed):
    """The offset deck at the tt process and the given temperature, on one mismatch seed.

    At 27 C it holds the same models, seed and conditions as corner_deck("offset", "tt", seed=seed),
    so the warm runs serve both the spread and the trim residual.
    """
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch", f".lib {MODELS}/cornerCAP.lib cap_typ",
             f".lib {MODELS}/cornerRES.lib res_typ_mismatch", f".option seed={seed}"]
    return multiplier_runs.deck("offset", multiplier_runs.real_cell(), vdd=1.2, temp=temp, models="\n".join(lines))


@pytest.fixture(scope="module")
def offset_warm():
    return runs("offset", lambda seed: tt_at(27, seed))


# SUPPLY, OFFSET AND NONLINEARITY

def test_supply_against_dc_sweep(estimate):
    candidate, table, tt = estimate
    summed = sizing.supply(candidate, table, tt).worst * 1e6
    simulated = multiplier_runs.run("dc", multiplier_runs.corner_deck("dc", "tt"), kit=True)["supply_current_ua"]
    assert FACTOR[0] <= summed / simulated <= FACTOR[1], (summed, simulated)


def test_offset_spread_against_monte_carlo(estimate, offset_warm):
    candidate, table, tt = estimate
    simulated = statistics.stdev(item["offset_untrimmed_na"] for item in offset_warm) * 1e-9
    estimated = sizing.offset(candidate, table, tt).sigma
    assert SPREAD[0] <= estimated / simulated <= SPREAD[1], (estimated, simulated)


def test_trim_residual_from_27_c_to_cold(estimate, offset_warm):
    # A gate-offset trim follows the threshold part of every error with temperature, so what moves
    # from 27 C to -40 C with the codes held is the current-factor part times (1 - 300 K/233 K).
    candidate, table, tt = estimate
    cold = runs("offset", lambda seed: tt_at(COLD, seed))
    assert [found["trim_code1"] for found in offset_warm] == [found["trim_code1"] for found in cold]
    shifts = [(c["offset_na"] - w["offset_na"]) * 1e-9 for w, c in zip(offset_warm, cold)]

    terms = sizing.offset(candidate, table, tt).terms
    beta = math.sqrt(sum(term.count * (term.sigma ** 2 - term.threshold ** 2) for term in terms if term.sigma))
    ratio = (27 + 273.15) / (COLD + 273.15)
    estimated = beta * abs(1 - ratio)
    assert SPREAD[0] <= estimated / statistics.stdev(shifts) <= SPREAD[1], (estimated, statistics.stdev(shifts))


def test_nonlinearity_spread_against_dc_mc(estimate):
    # dc_mc adds each sample's spread to the nominal nonlinearity of the corner, which the estimate
    # leaves out, so the spreads are compared and not the figures.
    candidate, table, tt = estimate
    simulated = statistics.stdev(found["nonlinearity_pct"]
                                 for found in runs("dc_mc", lambda seed: multiplier_runs.corner_deck("dc_mc", "tt", seed=seed)))
    drawn = statistics.stdev(sizing.nonlinearity_samples(candidate, table, tt))
    assert SPREAD[0] <= drawn / simulated <= SPREAD[1], (drawn, simulated)


# TWO-PATH RESPONSE AND NOISE
# Case 1 of ac_inputs (x driven, y held at +200 nA) is the one case of the ac bench, so the plus
# point is also the bandwidth that the ac row judges.

@pytest.fixture(scope="module")
def response_at_tt():
    return multiplier_runs.run("ac_inputs", multiplier_runs.corner_deck("ac_inputs", "tt"), kit=True)


PLUS_MISS = pytest.mark.xfail(strict=True, reason="listed miss: at +200 nA the two-path model gives 3.3 dB of peaking "
                              "where ac_inputs reads 0.08 dB at tt; its bandwidth is within the bound")


@pytest.mark.parametrize("number, case", [pytest.param(1, "ix, iy = +200 nA", marks=PLUS_MISS, id="plus"),
                                          pytest.param(2, "ix, iy = -200 nA", id="minus")])
def test_two_path_model_against_ac(estimate, response_at_tt, number, case):
    candidate, table, tt = estimate
    model = sizing.response(candidate, table, tt, case)
    bandwidth = response_at_tt[f"case{number}_bandwidth_mhz"] * 1e6
    peaking = response_at_tt[f"case{number}_peaking_db"]
    assert 0.7 <= model.bandwidth / bandwidth <= 1.4, (model.bandwidth, bandwidth)
    assert model.peaking == pytest.approx(peaking, abs=1.0)
    assert (model.peaking > 1.0) == (peaking > 1.0)


def test_noise_estimate_against_noise_bench(estimate):
    candidate, table, tt = estimate
    found = multiplier_runs.run("noise", multiplier_runs.corner_deck("noise", "tt"), kit=True)
    for figure, point in (("noise_zero_pa_rthz", (0.0, 0.0)), ("noise_full_pa_rthz", (200e-9, 200e-9))):
        model = sizing.noise(candidate, table, tt, *point).density * 1e12
        assert FACTOR[0] <= model / found[figure] <= FACTOR[1], (figure, model, found[figure])
