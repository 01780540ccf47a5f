import statistics
import subprocess
import sys

import pytest

import squarer_runs
from gauge_quad import devices, sizing

from conftest import ROOT

# Each estimate of gauge_quad.sizing for the squarer of xschem/squarer_a.sch, against a simulation of
# that schematic at tt. The bounds catch a factor of 2 either way and no less; 40 samples hold a sigma
# only to about 11 %.
FACTOR = (0.67, 1.5)


@pytest.fixture(scope="module")
def estimate():
    return sizing.load("squarer_a"), devices.load(), sizing.corners()["tt"]


def within(estimated, simulated, bounds=FACTOR):
    return bounds[0] <= estimated / simulated <= bounds[1]


def test_supply_against_the_dc_sweep(estimate, tmp_path):
    candidate, table, tt = estimate
    simulated = squarer_runs.supply("tt", tmp_path)
    found = sizing.supply(candidate, table, tt)
    # The sum of branches holds to a few percent, which the dc run confirms tighter than a factor of 2.
    assert within(found.worst, simulated["supply_worst"], (0.97, 1.03)), (found.worst, simulated["supply_worst"])
    assert within(found.zero, simulated["supply_zero"], (0.97, 1.03)), (found.zero, simulated["supply_zero"])


def test_offset_against_forty_seeds(estimate, tmp_path):
    candidate, table, tt = estimate
    samples = squarer_runs.offset(range(1, 41), "tt", tmp_path)
    found = sizing.offset(candidate, table, tt)
    assert within(found.sigma, statistics.stdev(samples)), (found.sigma, statistics.stdev(samples))


@pytest.mark.parametrize("corner", [
    "tt", "ss_cold",
    pytest.param("ff_hot", marks=pytest.mark.xfail(strict=True, reason=(
        "the sink MS1 keeps 24 mV above its knee at ff_hot, where its copy error (-14.9 nA) is far "
        "beyond the cascode term that the estimate holds (-0.5 nA), so the figure reads 0.55 of the run's"))),
])
def test_offset_figure_against_forty_seeds(estimate, tmp_path, corner):
    # The row judges |mean| + 3 sigma, so the mean terms must hold as well as the sigma.
    candidate, table, tt = estimate
    samples = squarer_runs.offset(range(1, 41), corner, tmp_path)
    simulated = abs(statistics.mean(samples) - squarer_runs.law(0.0)) + 3 * statistics.stdev(samples)
    found = sizing.offset(candidate, table, sizing.corners()[corner])
    assert within(found.figure, simulated), (found.figure, simulated)


def test_two_path_response_against_ac(estimate, tmp_path):
    candidate, table, tt = estimate
    simulated = squarer_runs.two_path_ac("tt", tmp_path)
    found = sizing.response(candidate, table, tt, "ix, iy = +200 nA")
    assert within(found.gain, simulated["low"], (0.9, 1.1))
    assert within(found.bandwidth, simulated["f3db"]), (found.bandwidth, simulated["f3db"])
    assert abs(found.peaking - simulated["peaking_db"]) < 1.0


def test_noise_against_noise_analysis(estimate, tmp_path):
    candidate, table, tt = estimate
    simulated = squarer_runs.noise("tt", tmp_path)
    found = sizing.noise(candidate, table, tt)
    assert within(found.density, simulated["noise_10k"]), (found.density, simulated["noise_10k"])


def test_stack_against_the_operating_point(estimate, tmp_path):
    # The feeds of b at ss_cold and full input hold the least margin of the squarer. The node voltages
    # come from the table's source-gate voltages, and vdsat is the table's, where the simulation
    # takes the model's own saturation voltage.
    candidate, table, tt = estimate
    ss_cold = sizing.corners()["ss_cold"]
    simulated = squarer_runs.operating_point(400e-9, "ss_cold", tmp_path)
    point = sizing.Point(candidate, table, ss_cold, 200e-9, 200e-9)
    scope = point.squarer(3)
    for node in ("a", "b", "c"):
        assert abs(scope[node] - simulated["nodes"][node]) < 0.01, node
    # MN's narrow finger carries less current a width than the table's 10 um fingers, so d3 reads
    # low, by 63 mV here.
    assert -0.07 < scope["d3"] - simulated["nodes"]["d3"] < 0, (scope["d3"], simulated["nodes"]["d3"])
    margin = next(item for item in sizing.stacks(candidate, table, [ss_cold], [(200e-9, 200e-9)])
                  if item.name.startswith("MC2 and MB1 into b"))
    assert abs(margin.margin - simulated["headroom"]["mb1"]) < 0.02, (margin.margin, simulated["headroom"]["mb1"])


def test_report_of_the_class_a_baseline():
    result = subprocess.run([sys.executable, "-m", "gauge_quad.sizing", "class_a"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = [line.split()[0] for line in result.stdout.splitlines()[1:] if not line.startswith(" ")]
    assert rows == ["supply_current", "output_offset", "stack", "bandwidth", "peaking", "output_noise", "ic_at_160na", "bound"]

    # The straightforward form misses supply, offset and bandwidth, as the review of the plan found.
    found = {figure.row: figure for figure in sizing.figures(sizing.load("class_a"))}
    assert not found["supply_current"].met and not found["output_offset"].met and not found["bandwidth"].met
