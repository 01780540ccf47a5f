import math

import pytest

import multiplier_runs
from multiplier_runs import DYNAMIC, FAILED, FIGURES, STATIC, MissingFigure, corner_deck, deck, errors, figures, run, simulate, stand_in
from simulation import CASES, printed

CHARGE = 1.602176634e-19

IB = 200e-9
STEP = 100e-6  # the stand-in's defaults
SLOPE = 1.33
GRID = [-200e-9 + 20e-9 * k for k in range(21)]


def thermal_voltage(temp):
    return 8.617333e-5 * (temp + 273.15)


def gains(codes, errors, temp):
    return [(1 + error) * math.exp((code - 16) * STEP / (SLOPE * thermal_voltage(temp))) for code, error in zip(codes, errors)]


def output(x, y, gain, ib=IB, offset=0.0, ab=0.0):
    """The stand-in's law: squarer 3 on x + y less squarers 1 and 2, with the pedestal 2*IB added back.

    ab is the share of the exact class-AB law in each squarer, the rest being class A.
    """
    def square(u):
        return (1 - ab) * (u + 2 * math.sqrt(2) * ib) ** 2 / (4 * ib) + ab * math.sqrt(u * u + 4 * ib * ib)

    return gain[2] * square(x + y) - gain[0] * square(x) - gain[1] * square(y) + 2 * ib + offset


def nonlinearity(gain, ib=IB, offset=0.0, ab=0.0, lines=False):
    points = [(x, y) for x in GRID for y in GRID if not lines or min(x, y) < -199e-9]
    values = {point: output(*point, gain, ib, offset, ab) for point in points}
    worst = max(abs(value - x * y / (2 * ib)) for (x, y), value in values.items())
    return 100 * worst / (max(values.values()) - min(values.values()))


def hand_codes(errors, offset=0.0, ib=IB):
    """Codes that make every squarer's gain 1 + offset/(2*IB) at 27 C, which nulls both feedthroughs and the offset."""
    target = 1 + offset / (2 * ib)
    return [16 + math.log(target / (1 + error)) * SLOPE * thermal_voltage(27) / STEP for error in errors]


def codes_of(found):
    return [found[f"trim_code{k}"] for k in (1, 2, 3)]


def bench(name, tmp_path, vdd=1.2, temp=27, ib=None, edit=None, **values):
    text = deck(name, stand_in(**values), vdd=vdd, temp=temp, ib=ib, edit=edit)
    return run(name, text, tmp_path)


ERRORS = [
    pytest.param((0.01, -0.02, 0.005), 0.0, id="mixed"),
    pytest.param((-0.03, 0.012, -0.02), 3e-9, id="mixed-offset"),
    pytest.param((0.035, 0.03, 0.04), -2e-9, id="all-high"),
    pytest.param((-0.04, -0.025, -0.035), 0.0, id="all-low"),
]


# TRIM SEARCH

@pytest.mark.parametrize("errors, offset", ERRORS)
def test_search_finds_hand_codes(tmp_path, errors, offset):
    found = bench("dc", tmp_path, e1=errors[0], e2=errors[1], e3=errors[2], offset=offset)
    assert codes_of(found) == pytest.approx(hand_codes(errors, offset), abs=1.0)
    assert found["saturated"] == 0
    gain = gains(codes_of(found), errors, 27)
    assert found["nonlinearity_pct"] == pytest.approx(nonlinearity(gain, offset=offset), rel=1e-4, abs=1e-6)
    assert found["nonlinearity_untrimmed_pct"] == pytest.approx(nonlinearity(gains([16] * 3, errors, 27), offset=offset), rel=1e-4)
    assert found["nonlinearity_pct"] < 1.0 < found["nonlinearity_untrimmed_pct"]


@pytest.mark.parametrize("errors, offset", ERRORS)
def test_offset_after_search(tmp_path, errors, offset):
    found = bench("offset", tmp_path, e1=errors[0], e2=errors[1], e3=errors[2], offset=offset)
    assert codes_of(found) == pytest.approx(hand_codes(errors, offset), abs=1.0)
    gain = gains(codes_of(found), errors, 27)
    assert found["offset_na"] == pytest.approx(1e9 * output(0, 0, gain, offset=offset), abs=1e-4)
    assert found["offset_untrimmed_na"] == pytest.approx(1e9 * ((errors[2] - errors[0] - errors[1]) * 2 * IB + offset), abs=1e-4)
    # One code moves the output by about 0.3 % of the 400 nA pedestal, so rounding leaves under 1.5 nA.
    assert abs(found["offset_na"]) < 1.5


def test_search_runs_at_27c_and_restores_the_corner(tmp_path):
    # At -40 C the same codes would move the gains 1.29 times as far, and the output offset has a
    # supply term of -6 nA at 1.08 V, so a search at the corner would find other codes.
    errors = (0.03, -0.03, 0.01)
    found = bench("dc", tmp_path, vdd=1.08, temp=-40, e1=errors[0], e2=errors[1], e3=errors[2], psr=50e-9, tempco=0.002)
    assert codes_of(found) == pytest.approx(hand_codes(errors), abs=1.0)
    assert found["supply_current_ua"] == pytest.approx(2 * 1.08 / 1.2 * (1 - 0.002 * 67), rel=1e-6)
    gain = gains(codes_of(found), errors, -40)
    assert found["nonlinearity_pct"] == pytest.approx(nonlinearity(gain, offset=-6e-9), rel=1e-4)

    offset = bench("offset", tmp_path, vdd=1.08, temp=-40, e1=errors[0], e2=errors[1], e3=errors[2], psr=50e-9)
    assert codes_of(offset) == codes_of(found)
    assert offset["offset_na"] == pytest.approx(1e9 * output(0, 0, gain, offset=-6e-9), abs=1e-4)


@pytest.mark.parametrize("errors, end", [((0.2, 0.0, 0.0), 0), ((0.0, -0.2, 0.0), 31)], ids=["high", "low"])
def test_error_beyond_the_range_saturates_and_fails(tmp_path, errors, end):
    found = bench("dc", tmp_path, e1=errors[0], e2=errors[1], e3=errors[2])
    squarer = 0 if errors[0] else 1
    assert codes_of(found)[squarer] == end
    assert found["saturated"] == 1
    assert found["nonlinearity_pct"] > 4.0


def judged(name):
    return [figure for figure in FIGURES[name] if figure not in multiplier_runs.CODES and "untrimmed" not in figure]


def poles(name):
    """Poles that let an AC bench print its figures; the transient benches keep the stand-in's own."""
    return dict(pole1=1e6, pole2=1e6, pole3=1e6) if name.startswith("ac") else {}


@pytest.mark.parametrize("name", STATIC)
def test_codes_without_effect_fail_every_figure(tmp_path, name):
    found = bench(name, tmp_path, step=0, e1=0.01)
    assert {figure: found[figure] for figure in judged(name)} == {figure: FAILED for figure in judged(name)}


@pytest.mark.parametrize("name", DYNAMIC)
def test_codes_without_effect_leave_no_figure(tmp_path, name):
    output = simulate(deck(name, stand_in(step=0, e1=0.01, **poles(name))), tmp_path)
    assert not errors(output)
    assert figures(output, multiplier_runs.CODES)
    assert all(printed(output, figure) == [] for figure in judged(name))


def test_dead_trim_code_fails(tmp_path):
    # Squarer 2's bits stay at code 16, so its column of the system is zero.
    found = bench("dc", tmp_path, edit=lambda text: text.replace("bit(v(code2)", "bit(16"), e2=0.01)
    assert found["nonlinearity_pct"] == FAILED and found["supply_current_ua"] == FAILED


def test_output_not_finite_at_27c_fails(tmp_path):
    cell = stand_in().replace("+ psr * (v(vdd) - 1.2)", "+ psr * (v(vdd) - 1.2) + 1e-9 / (temper - 27)")
    found = run("dc", deck("dc", cell, vdd=1.08, temp=-40), tmp_path)
    assert found["nonlinearity_pct"] == FAILED and found["supply_current_ua"] == FAILED


@pytest.mark.parametrize("name", STATIC + DYNAMIC)
def test_search_sweep_that_does_not_run_fails(tmp_path, name):
    text = deck(name, stand_in(**poles(name)),
                edit=lambda text: text.replace("dc Ix -200n 200n 200n Iy", "dc Ix -200n 200n 200n Iz"))
    output = simulate(text, tmp_path)
    assert errors(output)
    if name in STATIC:
        assert figures(output, judged(name)) == {figure: FAILED for figure in judged(name)}
    else:
        assert all(printed(output, figure) == [] for figure in judged(name))


@pytest.mark.parametrize("name", FIGURES)
def test_deck_without_cell_prints_no_figure(tmp_path, name):
    output = simulate(deck(name, ""), tmp_path)
    assert errors(output)
    with pytest.raises(MissingFigure):
        run(name, deck(name, ""), tmp_path)
    assert all(printed(output, figure) == [] for figure in FIGURES[name] if figure not in multiplier_runs.CODES)


# SUPPLY

@pytest.mark.parametrize("slope", [1.0, -1.0], ids=["rising", "falling"])
def test_supply_is_the_greatest_draw(tmp_path, slope):
    # The draw is 2 uA + slope * Ix, so 2.2 uA at one end of the Ix range and 1.8 uA at the other.
    found = bench("dc", tmp_path, drawx=slope)
    assert found["supply_current_ua"] == pytest.approx(2.2, rel=1e-6)


# NONLINEARITY

def test_ideal_class_a_law_is_exact(tmp_path):
    found = bench("dc", tmp_path)
    assert codes_of(found) == [16, 16, 16]
    assert found["nonlinearity_pct"] < 1e-6 and found["nonlinearity_untrimmed_pct"] < 1e-6


def test_exact_class_ab_law(tmp_path):
    # The class-AB law has no linear term, so the gains give the search no feedthrough to null.
    found = bench("dc", tmp_path, ab=1)
    expected = nonlinearity([1, 1, 1], ab=1.0)
    assert expected == pytest.approx(17.3, abs=0.05)
    assert found["nonlinearity_untrimmed_pct"] == pytest.approx(expected, rel=1e-3)
    assert found["nonlinearity_pct"] == FAILED


def test_half_class_ab_law_after_search(tmp_path):
    errors = (-0.02, 0.01, 0.015)
    found = bench("dc", tmp_path, e1=errors[0], e2=errors[1], e3=errors[2], ab=0.5)
    assert codes_of(found) == pytest.approx(hand_codes(errors), abs=1.0)
    gain = gains(codes_of(found), errors, 27)
    expected = nonlinearity(gain, ab=0.5)
    assert 7 < expected < 10
    assert found["nonlinearity_pct"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("name", ["dc", "dc_mc"])
def test_mismatch_bench_is_the_dc_bench(tmp_path, name):
    errors = (0.01, -0.02, 0.005)
    found = bench(name, tmp_path, e1=errors[0], e2=errors[1], e3=errors[2])
    gain = gains(codes_of(found), errors, 27)
    assert found["nonlinearity_pct"] == pytest.approx(nonlinearity(gain), rel=1e-4)


# BIAS RANGE

@pytest.mark.parametrize("ib", [160e-9, 240e-9])
def test_bias_bench_uses_its_own_ib(tmp_path, ib):
    found = bench("dc_ib", tmp_path, ib=ib)
    assert codes_of(found) == [16, 16, 16]
    assert found["nonlinearity_pct"] < 1e-6


@pytest.mark.parametrize("ib", [160e-9, 240e-9])
def test_bias_bench_against_hand_value(tmp_path, ib):
    errors = (0.02, -0.01, 0.01)
    found = bench("dc_ib", tmp_path, ib=ib, e1=errors[0], e2=errors[1], e3=errors[2], ab=0.5)
    assert codes_of(found) == pytest.approx(hand_codes(errors, ib=ib), abs=1.0)
    gain = gains(codes_of(found), errors, 27)
    assert found["nonlinearity_pct"] == pytest.approx(nonlinearity(gain, ib=ib, ab=0.5, lines=True), rel=1e-4)


def test_bias_bench_supply_with_the_codes_at_their_ends(tmp_path):
    # The draw grows by 1 nA a code step of each squarer, so every code at 31 draws the most.
    found = bench("dc_ib", tmp_path, ib=240e-9, drawx=-1.0, trimdraw=1e-9)
    assert found["supply_current_ua"] == pytest.approx(2 + 0.2 + 93e-3, rel=1e-6)


# AC RESPONSE

IC = 2 * math.sqrt(2) * IB
FREQUENCIES = [1e3 * 10 ** (k / 2000) for k in range(12001)]  # 1 kHz to 1 GHz, 2000 points a decade


def path_response(driven_pole, sum_pole, other, frequency, ib=IB):
    """Iout over the driven input: squarer 3 through its pole less the driven input's squarer through its own."""
    ic = 2 * math.sqrt(2) * ib
    return (other + ic) / (2 * ib) / (1 + 1j * frequency / sum_pole) - ic / (2 * ib) / (1 + 1j * frequency / driven_pole)


def hand_response(driven_pole, sum_pole, other):
    """The -3 dB frequency in MHz and the peaking in dB of path_response on a fine grid."""
    low = abs(path_response(driven_pole, sum_pole, other, 1e3))
    ratios = [abs(path_response(driven_pole, sum_pole, other, frequency)) / low for frequency in FREQUENCIES]
    falls = next(frequency for frequency, ratio in zip(FREQUENCIES, ratios) if ratio < 1 / math.sqrt(2))
    return falls / 1e6, 20 * math.log10(max(ratios))


@pytest.mark.parametrize("pole1, pole3", [(0.5e6, 1e6), (1e6, 0.5e6)], ids=["sum-faster", "sum-slower"])
def test_ac_against_hand_value(tmp_path, pole1, pole3):
    found = bench("ac", tmp_path, pole1=pole1, pole2=1e12, pole3=pole3)
    bandwidth, peaking = hand_response(pole1, pole3, 200e-9)
    assert found["bandwidth_mhz"] == pytest.approx(bandwidth, rel=0.01)
    assert found["peaking_db"] == pytest.approx(peaking, abs=0.02)
    assert found["case1_bandwidth_mhz"] == found["bandwidth_mhz"]


def test_ac_peaking_follows_the_faster_path(tmp_path):
    # With squarer 3 faster the response rises before it falls; with squarer 1 faster it does not.
    rising = bench("ac", tmp_path, pole1=0.5e6, pole2=1e12, pole3=1e6)
    falling = bench("ac", tmp_path, pole1=1e6, pole2=1e12, pole3=0.5e6)
    assert rising["peaking_db"] > 3.0 and falling["peaking_db"] == 0.0


# The four cases of ac_inputs: into ix with Iy at +200 nA and -200 nA, then into iy likewise.
INPUT_CASES = [(1, 200e-9), (1, -200e-9), (2, 200e-9), (2, -200e-9)]


@pytest.mark.parametrize("pole1, pole2", [(1e6, 3e6), (3e6, 1e6)], ids=["ix-slower", "iy-slower"])
def test_ac_inputs_judges_the_worst_case(tmp_path, pole1, pole2):
    poles = {1: pole1, 2: pole2}
    found = bench("ac_inputs", tmp_path, pole1=pole1, pole2=pole2, pole3=2e6)
    hand = [hand_response(poles[squarer], 2e6, other) for squarer, other in INPUT_CASES]
    for number, (bandwidth, peaking) in enumerate(hand, 1):
        assert found[f"case{number}_bandwidth_mhz"] == pytest.approx(bandwidth, rel=0.01)
        assert found[f"case{number}_peaking_db"] == pytest.approx(peaking, abs=0.02)
    assert found["bandwidth_mhz"] == pytest.approx(min(bandwidth for bandwidth, _ in hand), rel=0.01)
    assert found["peaking_db"] == pytest.approx(max(peaking for _, peaking in hand), abs=0.02)
    slowest = min(range(4), key=lambda index: hand[index][0])
    assert INPUT_CASES[slowest][0] == (1 if pole1 < pole2 else 2)


def test_response_that_never_falls_leaves_no_figure(tmp_path):
    # Squarer 1 alone has no pole, so |H| rises from 0.5 to 1.41 and never falls 3 dB.
    output = simulate(deck("ac", stand_in(pole1=1e12, pole2=1e12, pole3=1e6)), tmp_path)
    assert not errors(output)
    assert printed(output, "bandwidth_mhz") == [] and printed(output, "peaking_db") == []


# HARMONIC DISTORTION

def hand_thd(pole3, other, gain_driven=1.0, gain_sum=1.0, ib=IB, amplitude=200e-9, frequency=50e3):
    """THD in percent of the class-A multiplier with one pole in squarer 3's path.

    With the driven input at A sin(wt) and the other at Y, the square law leaves a fundamental of
    A/(2 IB) |k3 H3(w) (Y + IC) - k1 IC| and a second harmonic of A^2/(8 IB) |k3 H3(2w) - k1|.
    """
    ic = 2 * math.sqrt(2) * ib

    def lag(f):
        return 1 / (1 + 1j * f / pole3)

    fundamental = amplitude / (2 * ib) * abs(gain_sum * lag(frequency) * (other + ic) - gain_driven * ic)
    second = amplitude ** 2 / (8 * ib) * abs(gain_sum * lag(2 * frequency) - gain_driven)
    return 100 * second / fundamental


@pytest.mark.parametrize("pole3", [100e3, 300e3])
def test_thd_against_hand_value(tmp_path, pole3):
    found = bench("thd", tmp_path, pole3=pole3)
    expected = hand_thd(pole3, 200e-9)
    assert 1 < expected < 20
    assert found["case1_thd_pct"] == pytest.approx(expected, rel=0.01)
    assert found["case2_thd_pct"] == pytest.approx(expected, rel=0.01)
    assert found["thd_pct"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("pole1, pole2", [(100e3, 300e3), (300e3, 100e3)], ids=["ix-slower", "iy-slower"])
def test_thd_judges_the_worst_input(tmp_path, pole1, pole2):
    # The input whose squarer shares squarer 3's pole has two matched paths and no distortion.
    found = bench("thd", tmp_path, pole1=pole1, pole2=pole2, pole3=300e3)
    worse, better = ("case1_thd_pct", "case2_thd_pct") if pole1 < pole2 else ("case2_thd_pct", "case1_thd_pct")
    assert found[worse] > 1.0 and found[better] < 0.01
    assert found["thd_pct"] == found[worse]


@pytest.mark.parametrize("ib", [160e-9, 240e-9])
def test_thd_ib_with_codes_found_and_at_their_ends(tmp_path, ib):
    # At the ends of the range squarers 1 and 2 keep their 4 % errors, which moves the THD by 2 % to 3 %.
    errors = (0.04, -0.04, 0.0)
    found = bench("thd_ib", tmp_path, ib=ib, pole3=100e3, e1=errors[0], e2=errors[1], e3=errors[2])
    codes = codes_of(found)
    assert codes == pytest.approx(hand_codes(errors, ib=ib), abs=1.0)
    expected = []
    for setting in (codes, [0] * 3, [31] * 3):
        gain = gains(setting, errors, 27)
        expected += [hand_thd(100e3, -200e-9, gain[0], gain[2], ib), hand_thd(100e3, -200e-9, gain[1], gain[2], ib)]
    for number, value in enumerate(expected, 1):
        assert found[f"case{number}_thd_pct"] == pytest.approx(value, rel=0.002)
    assert found["thd_pct"] == pytest.approx(max(expected), rel=0.002)
    assert abs(expected[3] - expected[1]) > 0.02 * expected[1]


# NOISE

MIRROR = CASES / "noise_mirror.spice"


def test_noise_of_a_mirror_against_shot_noise(tmp_path):
    # Each device of a 200 nA mirror adds 2 q I of shot noise, the diode's through a gain of one.
    found = run("noise", corner_deck("noise", "tt", cell=MIRROR.read_text()), tmp_path, kit=True)
    shot = math.sqrt(2 * 2 * CHARGE * 200e-9) * 1e12
    assert shot == pytest.approx(0.358, abs=0.001)
    assert 0.5 < found["noise_zero_pa_rthz"] / shot < 2
    assert found["noise_pa_rthz"] == max(found["noise_zero_pa_rthz"], found["noise_full_pa_rthz"])


def test_noiseless_cell_leaves_no_figure(tmp_path):
    output = simulate(deck("noise", stand_in()), tmp_path)
    assert not errors(output)
    assert all(printed(output, figure) == [] for figure in FIGURES["noise"])


def test_noise_without_an_ac_input_leaves_no_figure(tmp_path):
    # ngspice aborts .noise with a warning alone when the input source has no AC value.
    text = corner_deck("noise", "tt", cell=MIRROR.read_text(), edit=lambda text: text.replace("dc 0 ac 1", "dc 0"))
    output = simulate(text, tmp_path, kit=True)
    assert all(printed(output, figure) == [] for figure in FIGURES["noise"])


@pytest.mark.parametrize("reference, share", [(100e-9, 1.0), (300e-9, -1.0)], ids=["rising", "falling"])
def test_noise_is_the_greater_of_the_two_points(tmp_path, reference, share):
    # The mirror carries its reference plus share times Ix, so 100 nA at one point and 300 nA at the other.
    cell = MIRROR.read_text().replace("Iref gate vss 200n", f"Iref gate vss {reference}\nFshare gate vss Vix {share}")
    found = run("noise", corner_deck("noise", "tt", cell=cell), tmp_path, kit=True)
    louder, quieter = ("noise_full_pa_rthz", "noise_zero_pa_rthz") if share > 0 else ("noise_zero_pa_rthz", "noise_full_pa_rthz")
    assert found[louder] > 1.3 * found[quieter]
    assert found["noise_pa_rthz"] == found[louder]
