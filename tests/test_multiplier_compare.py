import math
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

import multiplier_runs
from gauge_quad import devices, sizing
from squarer_runs import MODELS

# The estimates of gauge_quad.sizing for xschem/multiplier.sch, against mismatch runs of the
# schematic at tt. Twelve seeds hold a sigma to about 20 %, so the bounds catch a factor of 2.
SEEDS = range(1, 13)
FACTOR = (0.5, 2.0)
COLD = -40.0


@pytest.fixture(scope="module")
def estimate():
    return sizing.load("multiplier"), devices.load()


def runs(bench, make):
    def one(seed):
        return multiplier_runs.run(bench, make(seed), kit=True)

    with ThreadPoolExecutor(max_workers=4) as pool:
        return list(pool.map(one, SEEDS))


def tt_at(temp, seed):
    """The offset deck at the tt process and the given temperature, on one mismatch seed."""
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch", f".lib {MODELS}/cornerCAP.lib cap_typ",
             f".lib {MODELS}/cornerRES.lib res_typ_mismatch", f".option seed={seed}"]
    return multiplier_runs.deck("offset", multiplier_runs.real_cell(), vdd=1.2, temp=temp, models="\n".join(lines))


def test_nonlinearity_spread_against_dc_mc(estimate):
    # dc_mc adds each sample's spread to the nominal nonlinearity of the corner, which the estimate
    # leaves out, so the spreads are compared and not the figures.
    candidate, table = estimate
    simulated = statistics.stdev(found["nonlinearity_pct"]
                                 for found in runs("dc_mc", lambda seed: multiplier_runs.corner_deck("dc_mc", "tt", seed=seed)))
    drawn = statistics.stdev(sizing.nonlinearity_samples(candidate, table, sizing.corners()["tt"]))
    assert FACTOR[0] <= drawn / simulated <= FACTOR[1], (drawn, simulated)


def test_trim_residual_from_27_c_to_cold(estimate):
    # A gate-offset trim follows the threshold part of every error with temperature, so what moves
    # from 27 C to -40 C with the codes held is the current-factor part times (1 - 300 K/233 K).
    candidate, table = estimate
    warm = runs("offset", lambda seed: tt_at(27, seed))
    cold = runs("offset", lambda seed: tt_at(COLD, seed))
    assert [found["trim_code1"] for found in warm] == [found["trim_code1"] for found in cold]
    shifts = [(c["offset_na"] - w["offset_na"]) * 1e-9 for w, c in zip(warm, cold)]

    terms = sizing.offset(candidate, table, sizing.corners()["tt"]).terms
    beta = math.sqrt(sum(term.count * (term.sigma ** 2 - term.threshold ** 2) for term in terms if term.sigma))
    ratio = (27 + 273.15) / (COLD + 273.15)
    estimated = beta * abs(1 - ratio)
    assert FACTOR[0] <= estimated / statistics.stdev(shifts) <= FACTOR[1], (estimated, statistics.stdev(shifts))


# TWO-PATH RESPONSE AND NOISE
# The model and the noise sum of gauge_quad.sizing against the ac_inputs and noise benches at tt.
# The bounds catch a factor of 2 in bandwidth or noise, and a peaking put on the wrong sign.

@pytest.fixture(scope="module")
def response_at_tt():
    return multiplier_runs.run("ac_inputs", multiplier_runs.corner_deck("ac_inputs", "tt"), kit=True)


@pytest.mark.parametrize("number, case", [(1, "ix, iy = +200 nA"), (2, "ix, iy = -200 nA")], ids=["plus", "minus"])
def test_two_path_model_against_ac(estimate, response_at_tt, number, case):
    candidate, table = estimate
    model = sizing.response(candidate, table, sizing.corners()["tt"], case)
    bandwidth = response_at_tt[f"case{number}_bandwidth_mhz"] * 1e6
    peaking = response_at_tt[f"case{number}_peaking_db"]
    assert 0.7 <= model.bandwidth / bandwidth <= 1.4, (model.bandwidth, bandwidth)
    assert model.peaking == pytest.approx(peaking, abs=1.0)
    assert (model.peaking > 1.0) == (peaking > 1.0)


def test_noise_estimate_against_noise_bench(estimate):
    candidate, table = estimate
    found = multiplier_runs.run("noise", multiplier_runs.corner_deck("noise", "tt"), kit=True)
    tt = sizing.corners()["tt"]
    for figure, point in (("noise_zero_pa_rthz", (0.0, 0.0)), ("noise_full_pa_rthz", (200e-9, 200e-9))):
        model = sizing.noise(candidate, table, tt, *point).density * 1e12
        assert 0.6 <= model / found[figure] <= 1.6, (figure, model, found[figure])
