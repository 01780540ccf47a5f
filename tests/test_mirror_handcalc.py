import math
import re
import statistics

import pytest

from simulation import CASES, ROOT, bench_deck, elements, kit_folder, mismatch_parameter, ngspice, printed, seed_samples

MODELS = kit_folder() / "libs.tech/ngspice/models"
KIT_CELL = (CASES / "mirror12_kit.spice").read_text()
VDD = 1.2
IIN = 200e-9
UNITS = 1  # input units; the output has twice as many
SEEDS = range(1, 31)

OPERATING_CONTROL = """
.control
op
let leak = i(v.xdut.vgate)
print leak
dc Iin 198n 202n 2n
let vsg = v(vdd) - v(in)
let vsg_low = vsg[0]
let vsg_middle = vsg[1]
let vsg_high = vsg[2]
print vsg_low vsg_middle vsg_high
set wr_singlescale
dc Vhold 0.3 0.9 0.01
wrdata sweep.txt i(Vout_sense) i(Vin_sense)
.endc
"""


def unit_area():
    """Gate area of one unit in um2, from the kit cell: three gates in series of W by L."""
    sizes = re.findall(r"^XA\d .* w=([\d.]+)u l=([\d.]+)u", KIT_CELL, re.M)
    return sum(float(width) * float(length) for width, length in sizes)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    models = f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.temp 27"
    output = ngspice(bench_deck("mirror_mc", KIT_CELL, VDD, models, control=OPERATING_CONTROL), folder, kit=True)
    low, middle, high = (printed(output, name)[0] for name in ("vsg_low", "vsg_middle", "vsg_high"))
    rows = [[float(value) for value in line.split()] for line in (folder / "sweep.txt").read_text().splitlines()]
    return dict(
        vsg=middle,
        gm_over_id=math.log(202 / 198) / (high - low),
        leak=printed(output, "leak")[0],
        sweep=[(vout, output_current, input_current) for vout, output_current, input_current in rows],
    )


def seed_error(folder, seed):
    models = f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch\n.option seed={seed}\n.temp 27"
    output = ngspice(bench_deck("mirror_mc", KIT_CELL, VDD, models), folder / f"seed{seed}", kit=True)
    return printed(output, "ratio_error_pct")


def test_kit_cell_is_the_drawn_size(mirror12):
    module = mirror12[0]
    sizes = re.findall(r"^X[ABC]\d .* w=([\d.]+)u l=([\d.]+)u ng=1 m=1$", KIT_CELL, re.M)
    assert len(sizes) == module.SERIES * sum(module.RATIO) == 9
    assert set(sizes) == {(str(module.FINGER_WIDTH), str(module.FINGER_LENGTH))}
    schematic = [part for name, part in elements(ROOT / "xschem/mirror12.sch").items() if name.startswith(("MA", "MB"))]
    assert len(schematic) == len(sizes)
    assert {(part["w"], part["l"], part["m"]) for part in schematic} == {(f"{width}u", f"{length}u", "1") for width, length in sizes}


# MISMATCH

def test_mismatch_sigma_against_pelgrom(nominal, tmp_path):
    area = unit_area()
    assert area == pytest.approx(3 * 6 * 8.3)
    threshold = mismatch_parameter("sg13g2_lv_pmos_delvto_mm")
    mobility = mismatch_parameter("sg13g2_lv_pmos_factuo_mm")
    spread = math.hypot(nominal["gm_over_id"] * threshold / math.sqrt(area), mobility / math.sqrt(area))
    hand = 100 * spread * math.sqrt(1 / UNITS + 1 / (2 * UNITS))

    samples = seed_samples(lambda seed: seed_error(tmp_path, seed), SEEDS)
    # 30 samples give the sigma to about +-13 %, so the band only has to catch a factor of 2.
    assert 0.5 < statistics.stdev(samples) / hand < 2


# OUTPUT CONDUCTANCE

def test_ratio_error_at_the_range_ends(nominal):
    sweep = nominal["sweep"]
    vsg = nominal["vsg"]

    def conductance(vout):
        """gds/Id of the output at vout, from the slope of ln Iout between sweep points."""
        slopes = [((left[0] + right[0]) / 2, -math.log(right[1] / left[1]) / (right[0] - left[0]))
                  for left, right in zip(sweep, sweep[1:])]
        vout = min(max(vout, slopes[0][0]), slopes[-1][0])
        for (v0, g0), (v1, g1) in zip(slopes, slopes[1:]):
            if v0 <= vout <= v1:
                return g0 + (g1 - g0) * (vout - v0) / (v1 - v0)

    # The gates push their leakage into node in, so the input diode carries less than Iin.
    leakage = nominal["leak"] / IIN
    assert leakage < 0
    for vout in (0.3, 0.9):
        point = min(sweep, key=lambda row: abs(row[0] - vout))
        simulated = 100 * (point[1] / (2 * point[2]) - 1)
        slope = (conductance(vout) + conductance(VDD - vsg)) / 2
        hand = 100 * (slope * ((VDD - vout) - vsg) + leakage)
        assert simulated * hand > 0, vout
        assert 0.5 < simulated / hand < 2, vout
