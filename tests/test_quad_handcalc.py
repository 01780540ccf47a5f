import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from simulation import ROOT, elements, kit_folder, ngspice, printed

MODELS = kit_folder() / "libs.tech/ngspice/models"
NETLISTS = ROOT / "build/netlist"
SEEDS = range(1, 31)


def cell():
    """The schematic netlist of tlquad as a subcircuit, because xschem leaves its .subckt line commented."""
    text = (NETLISTS / "tlquad.spice").read_text()
    text, count = re.subn(r"^\*\*(\.subckt|\.ends)", r"\1", text, flags=re.M)
    assert count == 2
    return text


def bench(name, models):
    text = (NETLISTS / f"tb/{name}.spice").read_text()
    text, count = re.subn(r"^\.lib cornerMOSlv\.lib \S+$", lambda match: models + "\n" + cell(), text, flags=re.M)
    assert count == 1
    return text.replace(".control", ".control\nset num_threads=1", 1)


def mismatch_parameter(name):
    text = (MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    return float(re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M).group(1))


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

    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda seed: seed_error(tmp_path, seed), SEEDS))
    assert all(len(result) == 1 for result in results)
    samples = [result[0] for result in results]
    assert len(set(samples)) == len(SEEDS)
    # 30 samples give the sigma to about +-13 %, so the band only has to catch a factor of 2.
    assert 0.5 < statistics.stdev(samples) / hand < 2
