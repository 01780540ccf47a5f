import dataclasses
import io
import math
import subprocess
import sys
import tomllib

import pytest

from gauge_quad import devices, sizing
from gauge_quad.sizing import SizingError

from conftest import ROOT

SMALL = ROOT / "tests/cases/sizing_small.toml"
CHARGE = 1.602176634e-19
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / CHARGE
SLOPE = {"pmos": 1.3, "nmos": 1.25}
CGG_PER_AREA = 5e-15  # F/um^2
SIGMA_VTH = 2e-3  # V of the fake kit at 1 um^2
SIGMA_BETA = 0.01  # of the fake kit at 1 um^2
FLICKER = 3.2e-11  # A^2/Hz um^2 / A^2 at 10 kHz, so that flicker meets white noise at 100 nA on 10 um^2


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
    lengths = (0.5, 1, 2, 5, 10)

    def __init__(self, vdsat=0.1):
        self.vdsat = vdsat
        self.asked = []
        self.ut = {name: corner.ut for name, corner in sizing.corners().items()}

    def point(self, device, corner, w, l, current, below=1.0):
        self.asked.append((device, corner, w, l, current))
        ut = self.ut[corner]
        n = SLOPE[device]
        vgs = 0.4 + n * ut * math.log(current / (1e-7 * w / l))
        return FakePoint(vgs, 0.4, current / (n * ut), 1 / (n * ut), n, CGG_PER_AREA * w * l, current / 10,
                         self.vdsat, 2 * CHARGE * current, FLICKER * current ** 2 / (w * l))

    def flicker_length(self, device, corner, w, current):
        return next((length for length in self.lengths if FLICKER * current / (w * length) <= 2 * CHARGE), None)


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
    assert found.paths[3][0].frequency == pytest.approx(pole) and found.paths[1][0].frequency == pytest.approx(pole)
    assert found.bandwidth == pytest.approx(pole, rel=0.01)
    assert found.peaking == pytest.approx(0, abs=1e-9)


def test_faster_sum_path_by_hand():
    # The pole of each path follows its loop current, so squarer 3 at 766 nA is the faster path.
    found = sizing.response(sizing.load(SMALL), FakeTable(), tt(), "ix, iy = +200 nA")
    ic, ib = 2 * math.sqrt(2) * 200e-9, 200e-9
    unit = 1 / (1.3 * tt().ut) / (2 * math.pi * CGG_PER_AREA * 400)
    fast, slow = (ic + 200e-9) * unit, ic * unit
    assert found.paths[3][0].frequency == pytest.approx(fast, rel=1e-3)
    assert found.paths[1][0].frequency == pytest.approx(slow, rel=1e-3)

    def ratio(frequency):
        h = (ic + 200e-9) / (2 * ib) / (1 + 1j * frequency / fast) - ic / (2 * ib) / (1 + 1j * frequency / slow)
        return abs(h) / 0.5

    frequencies = [1e4 * 1.0005 ** n for n in range(30000)]
    ratios = [ratio(frequency) for frequency in frequencies]
    bandwidth = next(frequency for frequency, value in zip(frequencies, ratios) if value < 1 / math.sqrt(2))
    assert found.bandwidth == pytest.approx(bandwidth, rel=0.002)
    assert found.peaking == pytest.approx(20 * math.log10(max(ratios)), abs=0.02)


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


def test_unknown_case_is_refused():
    with pytest.raises(SizingError, match="unknown case"):
        sizing.response(sizing.load(SMALL), FakeTable(), tt(), "iz, ix = +200 nA")


def test_negative_other_input_swaps_the_gains():
    found = sizing.response(sizing.load(SMALL), FakeTable(), tt(), "iy, ix = -200 nA")
    assert found.gain == pytest.approx(0.5, rel=1e-3)
    assert sorted(found.paths) == [2, 3]


NODE_A = '[[pole]]\nname = "node a"\nsquarers = [1, 2, 3]\ng = "gm(loop, i1)"\nc = "cgg(loop, i1)"'

LOOP = '''
[[pole]]
name = "loop"
squarers = [3]
g = "2 * pi * 200e3"
c = "1"

[[pole]]
name = "inside"
squarers = [3]
inside = "loop"
g = "2 * pi * 500e3"
c = "1"
'''


def test_lag_and_loop_by_hand():
    assert sizing.Lag("pole", 1e5)(2e5) == pytest.approx(1 / (1 + 2j))
    assert sizing.Lag("loop", 1e5, (3e5,))(2e5) == pytest.approx(1 / (1 + 2j * (1 + 2j / 3)))


def test_loop_over_one_pole_by_hand(tmp_path):
    # Squarer 3 closes a loop at 200 kHz over a pole of 500 kHz, which peaks where plain lags cannot.
    path = variant(tmp_path, [(NODE_A, NODE_A.replace("[1, 2, 3]", "[1, 2]"))], append=LOOP)
    found = sizing.response(sizing.load(path), FakeTable(), tt(), "ix, iy = +200 nA")
    loop, = found.paths[3]
    assert (loop.name, loop.frequency, loop.inside) == ("loop", pytest.approx(200e3), pytest.approx((500e3,)))
    ic, ib = 2 * math.sqrt(2) * 200e-9, 200e-9
    slow = ic / (1.3 * tt().ut) / (2 * math.pi * CGG_PER_AREA * 400)

    def ratio(frequency):
        s = 1j * frequency
        h = (ic + 200e-9) / (2 * ib) / (1 + s / 200e3 * (1 + s / 500e3)) - ic / (2 * ib) / (1 + s / slow)
        return abs(h) / 0.5

    frequencies = [1e4 * 1.0005 ** n for n in range(30000)]
    ratios = [ratio(frequency) for frequency in frequencies]
    bandwidth = next(frequency for frequency, value in zip(frequencies, ratios) if value < 1 / math.sqrt(2))
    assert found.bandwidth == pytest.approx(bandwidth, rel=0.002)
    assert found.peaking == pytest.approx(20 * math.log10(max(ratios)), abs=0.02)
    assert found.peaking > 1


@pytest.mark.parametrize("old, new, message", [
    ('inside = "loop"', 'inside = "elsewhere"', "inside must name another pole entry"),
    ('inside = "loop"', 'inside = "inside"', "inside must name another pole entry"),
    ('inside = "loop"', "inside = 3", "inside must name another pole entry"),
    ('inside = "loop"\ng', 'inside = "node a"\ng', "squarers must be among those of the loop"),
    ('name = "loop"\nsquarers = [3]', 'name = "outer"\nsquarers = [3]\ng = "1"\nc = "1"\n\n[[pole]]\n'
     'name = "loop"\nsquarers = [3]\ninside = "outer"', "lies inside another loop"),
    ('inside = "loop"', 'inside = "loop"\ncarries = "input"', "carry the same current as the loop"),
    ('inside = "loop"', 'inside = "loop"\ncarries = "sideways"', "carries must be one of input, output"),
    ('inside = "loop"', 'inside = "loop"\ncarries = 1', "carries must be one of input, output"),
])
def test_garbled_loop(tmp_path, old, new, message):
    path = variant(tmp_path, [(NODE_A, NODE_A.replace("[1, 2, 3]", "[1, 2]"))], append=LOOP.replace(old, new))
    with pytest.raises(SizingError, match=message):
        sizing.load(path)


def test_well_is_taken_at_the_node_voltage_of_each_case(tmp_path, monkeypatch):
    # Node a of squarer 3 sits at G + vsg(loop, u + IC), which the other input's sign moves.
    asked = []
    monkeypatch.setattr(sizing.devices, "well_capacitance", lambda area, perimeter, volts=0.0: asked.append(volts) or 1e-16 * area)
    path = variant(tmp_path, [('i4 = "(u + ic)**2 / (4 * ib)"\n', 'i4 = "(u + ic)**2 / (4 * ib)"\na = "g + vsg(loop, i1)"\n'
                               'well_a = "well(100, 40, a)"\n'), ('c = "cgg(loop, i1)"', 'c = "cgg(loop, i1) + well_a"')])
    ic = 2 * math.sqrt(2) * 200e-9
    for other in (200e-9, -200e-9):
        asked.clear()
        found = sizing.response(sizing.load(path), FakeTable(), tt(), f"ix, iy = {other * 1e9:+.0f} nA")
        node = 0.25 + 0.4 + 1.3 * tt().ut * math.log((other + ic) / (1e-7 * 200 / 2))
        assert any(volts == pytest.approx(node, abs=1e-6) for volts in asked), (node, asked)
        pole = (other + ic) / (1.3 * tt().ut) / (2 * math.pi * (CGG_PER_AREA * 400 + 1e-16 * 100))
        assert found.paths[3][0].frequency == pytest.approx(pole)


# DISTORTION

def one_pole(tmp_path, pole, step="0.2e-3", carries="output"):
    """The small candidate with one fixed pole in squarer 3's path and squarers 1 and 2 at once."""
    fixed = (f'[[pole]]\nname = "node a"\nsquarers = [3]\ncarries = "{carries}"\ng = "2 * pi * {pole}"\nc = "1"\n\n'
             '[[pole]]\nname = "at once"\nsquarers = [1, 2]\ng = "2 * pi * 1e15"\nc = "1"')
    return variant(tmp_path, [(NODE_A, fixed), ('step = "0.2e-3"', f'step = "{step}"')])


def thd_by_hand(pole, held=200e-9, ib=200e-9, scale=1.0, amplitude=200e-9, frequency=50e3):
    """The ideal class-A law with squarer 3's output through one pole and squarer 1 at once, for
    Ix = A sin(wt) and Iy held: (THD in %, fundamental, second harmonic)."""
    ic = 2 * math.sqrt(2) * ib

    def h(f):
        return 1 / (1 + 1j * f / pole)

    fundamental = amplitude / (2 * ib) * abs(scale * (held + ic) * h(frequency) - ic)
    second = abs(scale * h(2 * frequency) - 1) * amplitude ** 2 / (8 * ib)
    return 100 * second / fundamental, fundamental, second


def test_distortion_of_one_pole_by_hand(tmp_path):
    found = sizing.distortion(sizing.load(one_pole(tmp_path, 100e3)), FakeTable(), tt(), "ix", 200e-9)
    thd, fundamental, second = thd_by_hand(100e3)
    assert found.thd == pytest.approx(thd, rel=0.005)
    assert found.harmonics[0] == pytest.approx(fundamental, rel=0.005)
    assert found.harmonics[1] == pytest.approx(second, rel=0.005)
    assert max(found.harmonics[2:]) < 1e-3 * fundamental
    assert found.ideal == pytest.approx(100e-9)


def test_distortion_at_another_bias_and_sign(tmp_path):
    found = sizing.distortion(sizing.load(one_pole(tmp_path, 100e3)), FakeTable(), tt(), "ix", -200e-9, ib=160e-9)
    assert found.thd == pytest.approx(thd_by_hand(100e3, held=-200e-9, ib=160e-9)[0], rel=0.005)
    assert found.ib == 160e-9 and found.ideal == pytest.approx(125e-9)


@pytest.mark.parametrize("code", [0, 31])
def test_distortion_with_the_trim_at_an_end(tmp_path, code):
    # The small candidate trims squarer 3 alone, so a code at an end leaves its square term uncancelled.
    found = sizing.distortion(sizing.load(one_pole(tmp_path, 100e3)), FakeTable(), tt(), "ix", 200e-9, code=code)
    scale = math.exp((code - 16) * 0.2e-3 / (1.3 * tt().ut))
    assert found.thd == pytest.approx(thd_by_hand(100e3, scale=scale)[0], rel=0.005)
    assert found.code == code


def test_pole_on_the_input_acts_before_the_law(tmp_path):
    # Squarer 3 squares its lagged input, so its square term passes H(w)^2 where a lag on i4 passes H(2w).
    found = sizing.distortion(sizing.load(one_pole(tmp_path, 100e3, carries="input")), FakeTable(), tt(), "ix", 200e-9)
    ic, ib, amplitude = 2 * math.sqrt(2) * 200e-9, 200e-9, 200e-9
    h = 1 / (1 + 1j * 50e3 / 100e3)
    assert found.harmonics[0] == pytest.approx(amplitude / (2 * ib) * abs((200e-9 + ic) * h - ic), rel=0.005)
    assert found.harmonics[1] == pytest.approx(abs(h * h - 1) * amplitude ** 2 / (8 * ib), rel=0.005)
    assert found.harmonics[1] != pytest.approx(thd_by_hand(100e3)[2], rel=0.05)


COMPANDING = '''
[[pole]]
name = "splitter"
carries = "input"
g = "2 * pi * 100e3 * (ic + drive) / ic"
c = "1"
'''


def test_companding_lag_by_hand(tmp_path):
    # A shared lag whose pole follows its own output, p0 (1 + y/IC). To second order its harmonic is
    # A^2/(2 IC) H(w) (1 - H(w)) H(2w), and the product passes y times Iy/(2 IB). A pole that followed
    # the lag's input instead would lose the factor H(w).
    path = variant(tmp_path, [(NODE_A, COMPANDING)])
    ic, ib, amplitude = 2 * math.sqrt(2) * 200e-9, 200e-9, 20e-9
    found = sizing.distortion(sizing.load(path), FakeTable(), tt(), "ix", 200e-9, amplitude=amplitude)

    def h(frequency):
        return 1 / (1 + 1j * frequency / 100e3)

    gain = 200e-9 / (2 * ib)
    second = gain * amplitude ** 2 / (2 * ic) * abs(h(50e3) * (1 - h(50e3)) * h(100e3))
    assert found.harmonics[0] == pytest.approx(gain * amplitude * abs(h(50e3)), rel=0.002)
    assert found.harmonics[1] == pytest.approx(second, rel=0.01)
    assert found.harmonics[1] != pytest.approx(second / abs(h(50e3)), rel=0.05)
    response = sizing.response(sizing.load(path), FakeTable(), tt(), "ix, iy = +200 nA")
    assert response.paths[3][0].frequency == pytest.approx(100e3)


def test_law_that_turns_back_under_a_lag_on_its_output(tmp_path):
    path = variant(tmp_path, [('i4 = "(u + ic)**2 / (4 * ib)"', 'i4 = "(u + 100e-9)**2 / (4 * ib)"')])
    with pytest.raises(SizingError, match="squarer 1 is not monotonic"):
        sizing.distortion(sizing.load(path), FakeTable(), tt())


def test_trim_codes_scale_i4(tmp_path):
    candidate = sizing.load(SMALL)
    point = sizing.Point(candidate, FakeTable(), tt())
    low, high = sizing.trim_scale(candidate, point, tt(), 0), sizing.trim_scale(candidate, point, tt(), 31)
    assert sorted(low) == [3]
    assert low[3] == pytest.approx(math.exp(-16 * 0.2e-3 / (1.3 * tt().ut)))
    assert high[3] == pytest.approx(math.exp(15 * 0.2e-3 / (1.3 * tt().ut)))
    scaled = sizing.Point(candidate, FakeTable(), tt(), scale=high)
    pedestal = (2 * math.sqrt(2) * 200e-9) ** 2 / (4 * 200e-9)
    assert scaled.squarer(3)["i4"] == pytest.approx(high[3] * pedestal) and scaled.output(1) == pytest.approx(pedestal)
    current = variant(tmp_path, [('kind = "gate"', 'kind = "current"'), ('step = "0.2e-3"', 'step = "0.005"')])
    assert sizing.trim_scale(sizing.load(current), point, tt(), 0)[3] == pytest.approx(1 - 16 * 0.005)
    with pytest.raises(SizingError, match="outside 0 to 31"):
        sizing.trim_scale(candidate, point, tt(), 32)


def pole_for(target):
    """The pole at which the hand THD at +200 nA is target %, by bisection."""
    low, high = 1e4, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if thd_by_hand(middle)[0] > target else (low, middle)
    return middle


@pytest.mark.parametrize("target, met", [(3.03, False), (2.97, True)])
def test_thd_row_just_either_side(tmp_path, target, met):
    # A trim step of a nanovolt leaves every code alike, so the row sees the hand figure.
    path = one_pole(tmp_path, pole_for(target), step="1e-9")
    found = figure(sizing.figures(sizing.load(path), FakeTable()), "thd")
    assert found.value == pytest.approx(target, rel=0.002)
    assert found.met is met and found.limit == "max 3.0"


def test_thd_ib_row_takes_the_worse_bias(tmp_path):
    path = one_pole(tmp_path, 100e3, step="1e-9")
    found = figure(sizing.figures(sizing.load(path), FakeTable()), "thd_ib")
    hand = {ib: thd_by_hand(100e3, held=-200e-9, ib=ib)[0] for ib in (160e-9, 240e-9)}
    assert hand[160e-9] != pytest.approx(hand[240e-9], rel=0.01)
    worse = max(hand, key=hand.get)
    assert found.value == pytest.approx(hand[worse], rel=0.005)
    assert f"ib = {worse * 1e9:.0f} nA" in found.where


@pytest.mark.parametrize("order", [1, -1])
def test_worst_distortion_in_both_orders(order):
    runs = [sizing.Distortion("tt", "ix, iy = +200 nA", 200e-9, 16, 1.2, [1e-7], 1e-7),
            sizing.Distortion("ss_cold", "iy, ix = +200 nA", 200e-9, 0, 2.5, [1e-7], 1e-7),
            sizing.Distortion("ff_hot", "ix, iy = +200 nA", 200e-9, 31, 0.7, [1e-7], 1e-7)][::order]
    found = sizing._distortion_figure("thd", runs, None, 3.0, "max 3.0")
    assert found.value == 2.5 and found.where.startswith("ss_cold, iy") and found.met
    tied = [dataclasses.replace(run, thd=2.5) for run in runs]
    assert sizing.worst(tied, lambda item: item.thd).corner == "tt"


@pytest.mark.parametrize("call, message", [
    (dict(driven="iz"), "must be ix or iy"),
    (dict(code=32), "outside 0 to 31"),
    (dict(code=-1), "outside 0 to 31"),
    (dict(amplitude=0.0), "both must be positive"),
    (dict(frequency=-5e4), "both must be positive"),
])
def test_distortion_refuses(call, message):
    with pytest.raises(SizingError, match=message):
        sizing.distortion(sizing.load(SMALL), FakeTable(), tt(), **call)


def test_distortion_of_a_law_that_breaks(tmp_path):
    path = variant(tmp_path, [('i4 = "(u + ic)**2 / (4 * ib)"', 'i4 = "(u + ic)**2 / (4 * ib) / u"')])
    with pytest.raises(SizingError, match="cannot be evaluated"):
        sizing.distortion(sizing.load(path), FakeTable(), tt())


@pytest.mark.parametrize("samples, message", [([1.0] * 100, "not whole periods"), ([], "not whole periods"),
                                              ([1.0] * 127 + [math.nan], "not finite")])
def test_harmonics_refuse(samples, message):
    with pytest.raises(SizingError, match=message):
        sizing.harmonics(samples, 128)


# NOISE

def test_noise_is_shot_noise_of_the_source():
    found = sizing.noise(sizing.load(SMALL), FakeTable(), tt())
    assert found.density == pytest.approx(math.sqrt(2 * CHARGE * 2 * math.sqrt(2) * 200e-9))


# MIRROR LENGTHS

def flat_table(flicker):
    """A device table of three lengths whose white noise is 2qI and whose flicker density is flat."""
    lengths, densities = [1.0, 2.0, 5.0], [1e-10, 1e-6]
    quantities = dict(vgs=0.3, vth=0.4, gm_id=25.0, n=1.3, cgg_per_area=5e-15, gds_id=0.05, vdsat=0.1,
                      white_per_ampere=2 * CHARGE, noise_flicker_wl=flicker)
    values = {name: [[value, value] for _ in lengths] for name, value in quantities.items()}
    return devices.Table({("pmos", "tt"): (lengths, densities, values)}, "flat", {("pmos", "tt"): 27.0})


@pytest.mark.parametrize("length, share, found", [(1, 0.999, 1), (1, 1.001, 2), (2, 1.001, 5), (5, 0.999, 5), (5, 1.001, None)])
def test_flicker_length_just_either_side(length, share, found):
    # Flicker K I^2/(W L) meets 2qI at I = 2q W L / K.
    table = flat_table(FLICKER)
    current = 2 * CHARGE * 10 * length / FLICKER * share
    assert table.flicker_length("pmos", "tt", 10, current) == found


def test_flicker_length_on_the_kit_table():
    table = devices.load()
    length = table.flicker_length("pmos", "tt", 4, 1.2e-6)
    lengths = table.grids["pmos", "tt"][0]
    here = table.point("pmos", "tt", 4, length, 1.2e-6)
    shorter = table.point("pmos", "tt", 4, lengths[lengths.index(length) - 1], 1.2e-6)
    assert here.noise_flicker <= here.noise_white and shorter.noise_flicker > shorter.noise_white


@pytest.mark.parametrize("share, short", [(0.999, False), (1.001, True)])
def test_mirror_length_check_just_either_side(tmp_path, share, short):
    # The feed copy is 2/10 um twice, so flicker meets white noise at 10 um for 2q * 4 um * 10 um / K.
    current = 2 * CHARGE * 4 * 10 / FLICKER * share
    path = variant(tmp_path, [('[[noise]]\nname = "feed"\nsquarers = [3]\nsize = "copy"\ncurrent = "i1"',
                               f'[[noise]]\nname = "feed"\nsquarers = [3]\nsize = "copy"\ncurrent = "{current!r}"')])
    item, = sizing.flicker_lengths(sizing.load(path), FakeTable(), [tt()])
    assert item.needed == (None if short else 10) and item.short is short
    lines = figure(sizing.figures(sizing.load(path), FakeTable(), ["tt"]), "output_noise").lines
    assert f"{int(short)} of 1 too short" in lines[-2] and lines[-1].endswith("SHORT") is short


class ColdFlicker(FakeTable):
    def flicker_length(self, device, corner, w, current):
        return 5 if corner == "ss_cold" else 2


@pytest.mark.parametrize("names", [["tt", "ss_cold"], ["ss_cold", "tt"]])
def test_mirror_length_is_the_longest_over_the_corners(names):
    every = sizing.corners()
    item, = sizing.flicker_lengths(sizing.load(SMALL), ColdFlicker(), [every[name] for name in names])
    assert (item.needed, item.corner) == (5, "ss_cold")


@pytest.mark.parametrize("current, message", [("0 * i1", "positive current"), ("i1 / ghost", "ghost")])
def test_mirror_length_of_a_garbled_current(tmp_path, current, message):
    path = variant(tmp_path, [('[[noise]]\nname = "feed"\nsquarers = [3]\nsize = "copy"\ncurrent = "i1"',
                               f'[[noise]]\nname = "feed"\nsquarers = [3]\nsize = "copy"\ncurrent = "{current}"')])
    with pytest.raises(SizingError, match=message):
        sizing.flicker_lengths(sizing.load(path), FakeTable(), [tt()])


def test_mirror_lengths_leave_out_the_loop_devices(tmp_path):
    path = variant(tmp_path, append='\n[[noise]]\nname = "M4"\nsquarers = [3]\nsize = "loop"\ncurrent = "i4"\ngain = "1"\n')
    assert [item.name for item in sizing.flicker_lengths(sizing.load(path), FakeTable(), [tt()])] == ["feed"]


def test_weak_inversion_under_the_table():
    table = devices.load()
    lengths, densities, _ = table.grids["pmos", "tt"]
    lowest = densities[0] * 10 / lengths[1]
    at = table.point("pmos", "tt", 10, lengths[1], lowest)
    under = table.point("pmos", "tt", 10, lengths[1], lowest / 3, below=10)
    ut = BOLTZMANN_OVER_CHARGE * (27 + 273.15)
    assert under.gm == pytest.approx(at.gm / 3) and under.cgg == pytest.approx(at.cgg)
    assert under.vgs == pytest.approx(at.vgs - at.n * ut * math.log(3))
    with pytest.raises(devices.TableError, match="outside"):
        table.point("pmos", "tt", 10, lengths[1], lowest / 3)
    with pytest.raises(devices.TableError, match="outside"):
        table.point("pmos", "tt", 10, lengths[1], lowest / 11, below=10)
    with pytest.raises(devices.TableError, match="at least 1"):
        table.point("pmos", "tt", 10, lengths[1], lowest, below=0.5)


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
    assert rows == ["supply_current", "output_offset", "stack", "bandwidth", "peaking", "thd", "thd_ib", "output_noise",
                    "nonlinearity_mc", "ic_at_160na", "bound"]
    assert "mirror lengths for flicker" in out.getvalue() and "pole ratio" not in out.getvalue()


def test_command_refuses_a_missing_candidate(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gauge_quad.sizing", str(tmp_path / "none.toml")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "no candidate file" in result.stderr


@pytest.mark.parametrize("replace, message", [
    (("[supply_bias]\nib = 240e-9\nic = \"2 * sqrt(2) * ib\"\n", ""), r"no \[supply_bias\]"),
    (("[supply_bias]\n", "[supply_bias]\nib_test = 1e-9\n"), "which \\[bias\\] does not hold"),
    (("g = 0.25", "vdd = 1.2"), "vdd, which the sizing"),
    (("g = 0.25", "drive = 0"), "drive, which the sizing"),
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
