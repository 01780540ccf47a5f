import math
import re
import statistics

import pytest

from netlists import subcircuit
from simulation import ROOT, elements, kit_folder, mismatch_parameter, ngspice, printed, seed_samples

MODELS = kit_folder() / "libs.tech/ngspice/models"
NETLISTS = ROOT / "build/netlist"
SEEDS = range(1, 31)
PINS = ["g", "a", "b", "c", "d1", "d2", "d3", "d4", "vss"]


def cell():
    """The schematic netlist of tlquad as a subcircuit."""
    return subcircuit(NETLISTS / "tlquad.spice", "tlquad", PINS)


def bench(name, models):
    text, count = re.subn(r"^\.subckt tlquad .*?^\.ends\n", "", (NETLISTS / f"tb/{name}.spice").read_text(), flags=re.M | re.S)
    assert count == 1
    text, count = re.subn(r"^\.lib cornerMOSlv\.lib \S+$", lambda match: models + "\n" + cell(), text, flags=re.M)
    assert count == 1
    return text.replace(".control", ".control\nset num_threads=1", 1)


def loop_device():
    """Width, length and finger count of the loop devices, which the schematic draws alike."""
    parts = elements(ROOT / "xschem/tlquad.sch")
    sizes = {(parts[name]["w"], parts[name]["l"], parts[name]["m"]) for name in ("M1", "M2", "M3", "M4")}
    assert len(sizes) == 1
    width, length, fingers = sizes.pop()
    return float(width.rstrip("u")), float(length.rstrip("u")), int(fingers)


OPERATING_CONTROL = """
.control
set num_threads=1
dc Ia 198n 202n 2n
let vsg = v(a) - v(g)
let vsg_low = vsg[0]
let vsg_high = vsg[2]
print vsg_low vsg_high
.endc
"""


@pytest.fixture(scope="module")
def gm_over_id(tmp_path_factory):
    """gm/Id of M1 at 200 nA, from its source-gate voltage at 198 nA and 202 nA."""
    folder = tmp_path_factory.mktemp("operating")
    text = bench("quad_mc", f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.temp 27")
    text = re.sub(r"^\.control.*?^\.endc", lambda match: OPERATING_CONTROL.strip(), text, flags=re.M | re.S)
    output = ngspice(text, folder, kit=True)
    low, high = printed(output, "vsg_low"), printed(output, "vsg_high")
    assert len(low) == len(high) == 1, output[-2000:]
    return math.log(202 / 198) / (high[0] - low[0])


def seed_error(folder, seed):
    models = f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch\n.option seed={seed}\n.temp 27"
    return printed(ngspice(bench("quad_mc", models), folder / f"seed{seed}", kit=True), "loop_error_pct")


def test_loop_sigma_against_pelgrom(gm_over_id, tmp_path):
    width, length, fingers = loop_device()
    area = width * length * fingers
    threshold = mismatch_parameter("sg13g2_lv_pmos_delvto_mm")
    mobility = mismatch_parameter("sg13g2_lv_pmos_factuo_mm")
    # Four devices of equal current: the loop error adds each one's current error in quadrature.
    device = math.hypot(gm_over_id * threshold, mobility) / math.sqrt(area)
    hand = 100 * 2 * device
    assert 20 < gm_over_id < 40  # weak inversion, 1/(n*UT) with n between 1 and 2

    samples = seed_samples(lambda seed: seed_error(tmp_path, seed), SEEDS)
    # 30 samples give the sigma to about +-13 %, so the band only has to catch a factor of 2.
    assert 0.5 < statistics.stdev(samples) / hand < 2


# LAW ERROR

# A point of the grid where the cold curvature of VSG(I) shows at tt: I1 = 260.5 nA, I2 = 156.6 nA,
# I3 = 1.2 uA and I4 = 34 nA, with G at 0.20 V and the drains on vss (sweep index 449).
POINT = 449
CURRENTS = (260.54e-9, 156.60e-9, 1.2e-6, 260.54e-9 * 156.60e-9 / 1.2e-6)

POINT_CONTROL = """
.control
set num_threads=1
op
let law_error = i(vd1) * i(vd2) / (i(vd3) * i(vd4)) - 1
let current1 = v(i1)
let current2 = v(i2)
let current3 = v(i3)
let gate = v(g)
let drain = v(d1)
print law_error current1 current2 current3 gate drain
.endc
"""

DEVICE_DECK = """* one loop device with its source forced, gate at 0 V and drain at -0.2 V
.lib {models}/cornerMOSlv.lib mos_tt
.temp 27
XM d 0 s s sg13_lv_pmos w={width}u l={length}u ng=1 m={fingers}
Is 0 s 1n
Vd d 0 -0.2
.control
set num_threads=1
{sweeps}
.endc
.end
"""


def test_law_error_against_the_device_curve(tmp_path):
    width, length, fingers = loop_device()
    sweeps = []
    for n, current in enumerate(CURRENTS):
        sweeps.append(f"dc Is {current * 0.99} {current * 1.01} {current * 0.01}")
        sweeps.append(f"let vsg{n} = v(s)[1]\nlet slope{n} = log(1.01 / 0.99) / (v(s)[2] - v(s)[0])\nprint vsg{n} slope{n}")
    output = ngspice(DEVICE_DECK.format(models=MODELS, width=width, length=length, fingers=fingers, sweeps="\n".join(sweeps)),
                     tmp_path / "device", kit=True)
    vsg = [printed(output, f"vsg{n}") for n in range(4)]
    slope = [printed(output, f"slope{n}") for n in range(4)]
    assert all(len(value) == 1 for value in vsg + slope), output[-2000:]
    vsg, slope = [value[0] for value in vsg], [value[0] for value in slope]

    # The loop forces I1, I4 and I2 + I3 and splits B as I2(1 + x), I3 - I2*x, so that the source-gate
    # voltages of the two sides sum alike; x follows from each device's gm/Id.
    ratio = CURRENTS[1] / CURRENTS[2]
    gap = vsg[0] + vsg[1] - vsg[2] - vsg[3]
    x = -gap / (1 / slope[1] + ratio / slope[2])
    hand = 100 * ((1 + x) / (1 - x * ratio) - 1)

    text = bench("quad", f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.temp 27").replace("Vk k 0 0", f"Vk k 0 {POINT}")
    text = re.sub(r"^\.control.*?^\.endc", lambda match: POINT_CONTROL.strip(), text, flags=re.M | re.S)
    output = ngspice(text, tmp_path / "quad", kit=True)
    assert [printed(output, name) for name in ("current1", "current2", "current3", "gate", "drain")] == \
        [[pytest.approx(value * 1e6, rel=1e-3)] for value in CURRENTS[:3]] + [[pytest.approx(0.2)], [0.0]]
    simulated = printed(output, "law_error")
    assert len(simulated) == 1
    simulated = 100 * simulated[0]
    assert simulated * hand > 0
    assert 0.5 < simulated / hand < 2, (simulated, hand)
