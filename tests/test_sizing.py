import dataclasses
import io
import math
import subprocess
import sys
import tomllib

import pytest

from gauge_quad import sizing
from gauge_quad.sizing import SizingError

from conftest import ROOT

SMALL = ROOT / "tests/cases/sizing_small.toml"
CHARGE = 1.602176634e-19
SLOPE = {"pmos": 1.3, "nmos": 1.25}
CGG_PER_AREA = 5e-15  # F/um^2
SIGMA_VTH = 2e-3  # V of the fake kit at 1 um^2
SIGMA_BETA = 0.01  # of the fake kit at 1 um^2


# A FAKE DEVICE TABLE
# Weak-inversion laws with round numbers, so that every figure of the small candidate can be worked
# out in closed form in the tests.

@dataclasses.dataclass
class FakePoint:
    vgs: float
    vth: float
    gm: float
    gm_id: float
    n: float
    cgg: float
    gds: float
    vdsat: float
    noise_white: float
    noise_flicker: float


class FakeTable:
    def __init__(self, vdsat=0.1):
        self.vdsat = vdsat
        self.asked = []

    def point(self, device, corner, w, l, current):
        self.asked.append((device, corner, w, l, current))
        ut = sizing.corners()[corner].ut
        n = SLOPE[device]
        vgs = 0.4 + n * ut * math.log(current / (1e-7 * w / l))
        return FakePoint(vgs, 0.4, current / (n * ut), 1 / (n * ut), n, CGG_PER_AREA * w * l, current / 10,
                         self.vdsat, 2 * CHARGE * current, 0.0)


class FakeMismatch:
    def sigma_vth(self, w, l, fingers=1):
        return SIGMA_VTH / math.sqrt(w * l)

    def sigma_beta(self, w, l, fingers=1):
        return SIGMA_BETA / math.sqrt(w * l)


@pytest.fixture(autouse=True)
def fake_kit(monkeypatch):
    def corners():
        return tomllib.loads((ROOT / "signoff/multiplier.limits.toml").read_text())["corner"]

    monkeypatch.setattr(sizing.devices, "corners", corners, raising=False)
    monkeypatch.setattr(sizing.devices, "mismatch", lambda device: FakeMismatch(), raising=False)
    monkeypatch.setattr(sizing.devices, "well_capacitance", lambda area, perimeter, volts=0.0: 1e-16 * area, raising=False)


def variant(tmp_path, replace=(), append=""):
    """The small candidate with some of its text replaced and more appended."""
    text = SMALL.read_text()
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "candidate.toml"
    path.write_text(text + append)
    return path


def figure(found, row):
    return next(item for item in found if item.row == row)


def tt():
    return sizing.corners()["tt"]


# SUPPLY

def test_supply_sums_every_branch_at_the_worst_input():
    found = sizing.supply(sizing.load(SMALL), FakeTable(), tt())
    ic = 2 * math.sqrt(2) * 200e-9
    assert found.worst == pytest.approx(3 * ic + 4 * 200e-9)
    assert found.at == (200e-9, 200e-9)
    assert found.zero == pytest.approx(3 * ic)
    assert sorted(found.branches) == ["feed (squarer 1)", "feed (squarer 2)", "feed (squarer 3)"]


def test_supply_at_the_supply_bias():
    found = sizing.supply(sizing.load(SMALL), FakeTable(), tt(), budgeted=True)
    assert found.worst == pytest.approx(3 * 2 * math.sqrt(2) * 240e-9 + 4 * 200e-9)


@pytest.mark.parametrize("current, met", [("3.01e-6", False), ("3.0e-6", True), ("2.99e-6", True)])
def test_supply_row(tmp_path, current, met):
    path = variant(tmp_path, [('current = "i1"', f'current = "{current} / 3"')])
    found = figure(sizing.figures(sizing.load(path), FakeTable()), "supply_current")
    assert found.value == pytest.approx(float(current) * 1e6)
    assert found.met is met


def test_negative_branch_current_is_refused(tmp_path):
    path = variant(tmp_path, [('current = "i1"', 'current = "u"')])
    with pytest.raises(SizingError, match="negative current"):
        sizing.supply(sizing.load(path), FakeTable(), tt())


# STACK

@pytest.mark.parametrize("need, met", [("vdd + 0.001", False), ("vdd - 0.001", True)])
def test_stack_one_millivolt_either_side(tmp_path, need, met):
    path = variant(tmp_path, [('need = "vdsat(copy, i1)"', f'need = "{need}"'), ('have = "vdd - g - vsg(loop, i1)"', 'have = "vdd"')])
    found = figure(sizing.figures(sizing.load(path), FakeTable()), "stack")
    assert found.value == pytest.approx(-1.0 if not met else 1.0)
    assert found.met is met


def test_stack_is_worst_at_the_lowest_supply_and_the_greatest_current():
    margins = sizing.stacks(sizing.load(SMALL), FakeTable(), list(sizing.corners().values()))
    least = min(margins, key=lambda item: item.margin)
    assert sizing.corners()[least.corner].vdd == 1.08
    assert least.name == "feed headroom (squarer 3)" and least.at == (200e-9, 200e-9)


# OFFSET

def test_offset_terms_by_hand():
    found = sizing.offset(sizing.load(SMALL), FakeTable(), tt())
    ut = tt().ut
    ic = 2 * math.sqrt(2) * 200e-9
    i4 = ic ** 2 / (4 * 200e-9)
    loop = math.hypot(SIGMA_VTH / math.sqrt(200 * 2) / (1.3 * ut), SIGMA_BETA / math.sqrt(200 * 2))
    copy = math.sqrt(2) * math.hypot(SIGMA_VTH / math.sqrt(4 * 10) / (1.3 * ut), SIGMA_BETA / math.sqrt(4 * 10))
    terms = {term.name: term for term in found.terms}
    assert terms["loop device (squarer 3)"].sigma == pytest.approx(i4 * loop)
    assert terms["feed copy (squarer 3)"].sigma == pytest.approx(i4 * copy)
    assert found.mean == pytest.approx(-1.4e-9)
    assert found.sigma == pytest.approx(i4 * math.hypot(loop, copy))
    assert found.figure == pytest.approx(1.4e-9 + 3 * found.sigma)


def test_offset_row_keeps_a_fifth_back(tmp_path):
    for value, met in (("-6.39e-9", True), ("-6.41e-9", False)):
        path = variant(tmp_path, [('value = "-1.4e-9"', f'value = "{value}"'), ('weight = "i4"', 'weight = "1e-12"')])
        found = figure(sizing.figures(sizing.load(path), FakeTable()), "output_offset")
        assert found.met is met, value


def test_drain_term_is_a_mean(tmp_path):
    path = variant(tmp_path, append='''
[[offset]]
name = "copy drain"
kind = "drain"
size = "copy"
current = "ic"
weight = "400e-9"
dv = "0.3"
''')
    terms = {term.name: term for term in sizing.offset(sizing.load(path), FakeTable(), tt()).terms}
    assert terms["copy drain"].mean == pytest.approx(400e-9 * 0.1 * 0.3)
    assert terms["copy drain"].sigma == 0


# TWO-PATH RESPONSE

def test_equal_poles_give_the_pole_and_no_peaking(tmp_path):
    path = variant(tmp_path, [('c = "cgg(loop, i1)"', 'c = "cgg(loop, i1) * i1 / ic"')])
    found = sizing.response(sizing.load(path), FakeTable(), tt(), "ix, iy = +200 nA")
    pole = 2 * math.sqrt(2) * 200e-9 / (1.3 * tt().ut) / (2 * math.pi * CGG_PER_AREA * 400)
    assert found.gain == pytest.approx(0.5, rel=1e-3)
    assert found.poles[3][0] == pytest.approx(pole) and found.poles[1][0] == pytest.approx(pole)
    assert found.bandwidth == pytest.approx(pole, rel=0.01)
    assert found.peaking == pytest.approx(0, abs=1e-9)


def test_faster_sum_path_by_hand():
    # The pole of each path follows its loop current, so squarer 3 at 766 nA is the faster path.
    found = sizing.response(sizing.load(SMALL), FakeTable(), tt(), "ix, iy = +200 nA")
    ic, ib = 2 * math.sqrt(2) * 200e-9, 200e-9
    unit = 1 / (1.3 * tt().ut) / (2 * math.pi * CGG_PER_AREA * 400)
    fast, slow = (ic + 200e-9) * unit, ic * unit
    assert found.poles[3][0] == pytest.approx(fast, rel=1e-3) and found.poles[1][0] == pytest.approx(slow, rel=1e-3)

    def ratio(frequency):
        h = (ic + 200e-9) / (2 * ib) / (1 + 1j * frequency / fast) - ic / (2 * ib) / (1 + 1j * frequency / slow)
        return abs(h) / 0.5

    frequencies = [1e4 * 1.0005 ** n for n in range(30000)]
    ratios = [ratio(frequency) for frequency in frequencies]
    bandwidth = next(frequency for frequency, value in zip(frequencies, ratios) if value < 1 / math.sqrt(2))
    assert found.bandwidth == pytest.approx(bandwidth, rel=0.002)
    assert found.peaking == pytest.approx(20 * math.log10(max(ratios)), abs=0.02)
    assert found.ratio == pytest.approx(fast / slow, rel=1e-3)


def test_fast_sum_path_peaks(tmp_path):
    path = variant(tmp_path, append='''
[[pole]]
name = "slow squarer 1"
squarers = [1]
g = "gm(loop, i1)"
c = "20 * cgg(loop, i1)"
''')
    found = sizing.response(sizing.load(path), FakeTable(), tt(), "ix, iy = +200 nA")
    assert found.peaking > 3


def test_negative_other_input_swaps_the_gains():
    found = sizing.response(sizing.load(SMALL), FakeTable(), tt(), "iy, ix = -200 nA")
    assert found.gain == pytest.approx(0.5, rel=1e-3)
    assert sorted(found.poles) == [2, 3]


# NOISE

def test_noise_is_shot_noise_of_the_source():
    found = sizing.noise(sizing.load(SMALL), FakeTable(), tt())
    assert found.density == pytest.approx(math.sqrt(2 * CHARGE * 2 * math.sqrt(2) * 200e-9))


# BOUND

def test_bound_by_hand():
    found = sizing.bound(sizing.load(SMALL), FakeTable(), tt())
    ut = tt().ut
    share = 8e-9 * 0.8 / 3 / math.sqrt(2)
    weight = (2 * math.sqrt(2) * 200e-9) ** 2 / (4 * 200e-9)
    area = (SIGMA_VTH * weight / (share * 1.3 * ut)) ** 2
    assert found.area == pytest.approx(area, rel=1e-6)
    assert found.pole_per_ua == pytest.approx(1e-6 / (1.3 * ut) / (2 * math.pi * CGG_PER_AREA * area), rel=1e-6)


# WORST PICKS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_same_in_both_orders(order):
    items = [sizing.Margin("a", "tt", (0, 0), 1.0, 0.2), sizing.Margin("b", "ss_cold", (0, 0), 1.0, 0.3)][::order]
    assert sizing.worst(items, lambda item: -item.margin).name == "b"
    tied = [sizing.Margin("a", "tt", (0, 0), 1.0, 0.3), sizing.Margin("b", "ss_cold", (0, 0), 1.0, 0.3)][::order]
    assert sizing.worst(tied, lambda item: -item.margin).corner == "tt"


@pytest.mark.parametrize("names", [["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"], ["fs_cold", "sf_hot", "ff_hot", "ss_cold", "tt"]])
def test_figures_do_not_follow_the_corner_order(names):
    found = {item.row: (item.value, item.where) for item in sizing.figures(sizing.load(SMALL), FakeTable(), names)}
    again = {item.row: (item.value, item.where) for item in sizing.figures(sizing.load(SMALL), FakeTable(), names[::-1])}
    assert found == again


# REFUSALS

def test_unknown_corner():
    with pytest.raises(SizingError, match="unknown corner nokit_corner"):
        sizing.figures(sizing.load(SMALL), FakeTable(), ["tt", "nokit_corner"])


@pytest.mark.parametrize("replace, message", [
    (('source = "copy"\n', ""), "no source"),
    (('source = "copy"', 'source = "mirror"'), "not a size"),
    (('current = "i1"', 'current = "__import__(1)"'), "not defined"),
    (('current = "i1"', 'current = "ib +"'), "cannot read"),
    (('current = "i1"', 'current = "ic.real"'), "attribute"),
    (('current = "i1"', 'current = "\'1\'"'), "not a number"),
    (('kind = "mean"', 'kind = "guess"'), "unknown kind"),
    (('fingers = 20', 'fingers = "many"'), "needs device"),
    (('[bias]', '[bias]\nextra = '), "Invalid"),
])
def test_garbled_candidate(tmp_path, replace, message):
    path = variant(tmp_path, [replace])
    with pytest.raises(SizingError, match=message):
        sizing.figures(sizing.load(path), FakeTable())


def test_missing_candidate(tmp_path):
    with pytest.raises(SizingError, match="no candidate file"):
        sizing.load(tmp_path / "none.toml")


def test_report_names_every_row():
    out = io.StringIO()
    sizing.report(sizing.load(SMALL), FakeTable(), out)
    rows = [line.split()[0] for line in out.getvalue().splitlines()[1:] if not line.startswith(" ")]
    assert rows == ["supply_current", "output_offset", "stack", "bandwidth", "peaking", "output_noise", "nonlinearity_mc",
                    "ic_at_160na", "bound"]


def test_command_refuses_a_missing_candidate(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gauge_quad.sizing", str(tmp_path / "none.toml")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "no candidate file" in result.stderr


@pytest.mark.parametrize("replace, message", [
    (("[supply_bias]\nib = 240e-9\nic = \"2 * sqrt(2) * ib\"\n", ""), r"no \[supply_bias\]"),
    (("[supply_bias]\n", "[supply_bias]\nib_test = 1e-9\n"), "which \\[bias\\] does not hold"),
    (("g = 0.25", "vdd = 1.2"), "vdd, which the sizing"),
    (("g = 0.25", "loop = 1"), "loop, which the sizing or a size"),
    (('ic = "2 * sqrt(2) * ib"\ng', 'ic = "2 * sqrt(2) * ib * 9**9**9"\ng'), "power"),
])
def test_refused_names_and_powers(tmp_path, replace, message):
    with pytest.raises(SizingError, match=message):
        sizing.load(variant(tmp_path, [replace]))


def test_supply_bias_works_the_later_bias_out_again(tmp_path):
    path = variant(tmp_path, [('[supply_bias]\nib = 240e-9\nic = "2 * sqrt(2) * ib"\n', '[supply_bias]\nib = 240e-9\n')])
    found = sizing.supply(sizing.load(path), FakeTable(), tt(), budgeted=True)
    assert found.worst == pytest.approx(3 * 2 * math.sqrt(2) * 240e-9 + 4 * 200e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_tied_responses_pick_one_case_in_both_orders(order):
    found = sizing.response(sizing.load(SMALL), FakeTable(), tt(), "ix, iy = -200 nA")
    twin = dataclasses.replace(found, case="iy, ix = -200 nA")
    assert sizing.worst([found, twin][::order], lambda item: -item.bandwidth).case == "iy, ix = -200 nA"


# TRIMS

def corner_at(temp):
    return dataclasses.replace(tt(), name=f"at {temp}", temp=temp)


def test_gate_trim_by_hand():
    candidate = sizing.load(SMALL)
    at_27 = corner_at(27)
    item, = sizing.trims(candidate, FakeTable(), at_27)
    ut = at_27.ut
    loop = SIGMA_VTH / math.sqrt(400) / (1.3 * ut), SIGMA_BETA / math.sqrt(400)
    copy = math.sqrt(2) * SIGMA_VTH / math.sqrt(40) / (1.3 * ut), math.sqrt(2) * SIGMA_BETA / math.sqrt(40)
    assert item.threshold == pytest.approx(math.hypot(loop[0], copy[0]))
    assert item.beta == pytest.approx(math.hypot(loop[1], copy[1]))
    step = 0.2e-3 / (1.3 * ut)
    assert item.step == pytest.approx(step)
    assert item.span == pytest.approx(15.5 * step / math.hypot(item.threshold, item.beta))
    assert item.residual == pytest.approx(step / math.sqrt(12))
    cold, = sizing.trims(candidate, FakeTable(), corner_at(-40))
    ratio = 300.15 / 233.15
    assert cold.residual == pytest.approx(math.hypot(item.beta * (1 - ratio), step / math.sqrt(12)))


def test_current_trim_holds_the_current_factor_instead(tmp_path):
    path = variant(tmp_path, [('kind = "gate"', 'kind = "current"'), ('step = "0.2e-3"', 'step = "0.005"')])
    item, = sizing.trims(sizing.load(path), FakeTable(), corner_at(-40))
    ratio = 300.15 / 233.15
    assert item.residual == pytest.approx(math.hypot(item.threshold * (ratio - 1), 0.005 / math.sqrt(12)))


def test_trim_cuts_the_nonlinearity_over_mismatch():
    candidate = sizing.load(SMALL)
    trimmed = sizing.nonlinearity(candidate, FakeTable(), tt(), samples=100)
    untrimmed = sizing.nonlinearity(candidate, FakeTable(), tt(), samples=100, trimmed=False)
    assert 0 < trimmed < untrimmed / 3


def test_nonlinearity_of_one_gain_error_by_hand(tmp_path, monkeypatch):
    # With squarer 3 alone in error by e, the output error is e * I4(3), greatest at Ix = Iy = +200 nA.
    monkeypatch.setattr(sizing, "_squarer_errors", lambda candidate, table, corner: {3: (0.01, 0.0)})
    path = variant(tmp_path, [('[trim]\nkind = "gate"\nbits = 5\nstep = "0.2e-3"\nsquarers = [3]\n', '')])
    found = sizing.nonlinearity(sizing.load(path), FakeTable(), corner_at(27), samples=2000, trimmed=False)
    ic, ib = 2 * math.sqrt(2) * 200e-9, 200e-9
    worst = (400e-9 + ic) ** 2 / (4 * ib) / 200e-9 * 100  # % for a unit error
    # |e| of a normal draw has mean 0.80 and sigma 0.60 times its sigma, so mean + 3 sigma is 2.6 sigma.
    assert found == pytest.approx(2.6 * 0.01 * worst, rel=0.1)


def test_ic_margin_at_160_na():
    ic, needed = sizing.ic_margin(sizing.load(SMALL), FakeTable())
    assert ic == pytest.approx(2 * math.sqrt(2) * 160e-9) and needed == pytest.approx(440e-9)
