import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from gauge_quad import characterise, devices
from gauge_quad.devices import TableError

from simulation import kit_folder, ngspice, printed

MODELS = kit_folder() / "libs.tech/ngspice/models"
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19


@pytest.fixture(scope="module")
def table():
    return devices.load()


def row(table, device, corner, length, density, quantity):
    lengths, densities, values = table.grids[device, corner]
    return values[quantity][lengths.index(length)][densities.index(density)]


def thermal_voltage(corner):
    temp = {entry["name"]: entry for entry in devices.corners()}[corner]["temp"]
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


# TABLE

def test_corners_come_from_the_limits_file():
    names = [corner["name"] for corner in devices.corners()]
    assert len(names) == 5 and names[0] == "tt"
    assert {corner["process"] for corner in devices.corners()} == {"tt", "ss", "ff", "sf", "fs"}


def test_table_holds_every_point(table):
    assert devices.TABLE.read_text().splitlines()[0] == characterise.HEADER
    assert table.devices == sorted(characterise.DEVICES)
    assert table.corners == sorted(corner["name"] for corner in devices.corners())
    for device in characterise.DEVICES:
        for corner in devices.corners():
            lengths, densities, values = table.grids[device, corner["name"]]
            assert lengths == list(characterise.LENGTHS[device])
            assert densities == pytest.approx(characterise.DENSITIES, rel=1e-6)
            for quantity in devices.QUANTITIES:
                assert all(math.isfinite(value) for line in values[quantity] for value in line)


def test_deck_runs_one_thread():
    text = characterise.deck("pmos", "ss_cold", 2)
    assert text.startswith("* ")
    assert "set num_threads=1" in text
    assert "mos_ss\n" in text and ".temp -40" in text


def copy_with(tmp_path, change):
    lines = devices.TABLE.read_text().splitlines()
    path = tmp_path / "devices.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(TableError, match="cannot read the device table"):
        devices.load(tmp_path / "absent.csv")


def test_garbled_number_is_refused(tmp_path):
    def garble(lines):
        cells = lines[5].split(",")
        cells[6] = "0.2x"
        return lines[:5] + [",".join(cells)] + lines[6:]

    with pytest.raises(TableError, match=r"line 6: vgs '0.2x' is not a number"):
        devices.load(copy_with(tmp_path, garble))


def test_missing_column_is_refused(tmp_path):
    def drop(lines):
        index = lines[1].split(",").index("vdsat")
        return [lines[0]] + [",".join(cell for number, cell in enumerate(line.split(",")) if number != index)
                             for line in lines[1:]]

    with pytest.raises(TableError, match="lacks the column.* vdsat"):
        devices.load(copy_with(tmp_path, drop))


def test_grid_hole_is_refused(tmp_path):
    def hole(lines):
        return [line for line in lines if not line.startswith("nmos,ff_hot,85,2,10,3e-08,")]

    with pytest.raises(TableError, match=r"hole in its grid: nmos at ff_hot has no row for L = 2 um and 3e-08 A"):
        devices.load(copy_with(tmp_path, hole))


def test_missing_length_is_refused(tmp_path):
    def hole(lines):
        return [line for line in lines if not line.startswith("pmos,sf_hot,85,5,")]

    with pytest.raises(TableError, match=r"pmos at sf_hot has no rows for L = 5 um"):
        devices.load(copy_with(tmp_path, hole))


def test_empty_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="a header and no rows"):
        devices.load(copy_with(tmp_path, lambda lines: lines[:2]))
    with pytest.raises(TableError, match="no header and no rows"):
        devices.load(copy_with(tmp_path, lambda lines: lines[:1]))


# POINT

@pytest.mark.parametrize("device, corner, w, l, current, message", [
    ("nokit_fet", "tt", 10, 2, 1e-9, r"device 'nokit_fet' is not in"),
    ("pmos", "warm", 10, 2, 1e-9, r"corner 'warm' is not in"),
    ("pmos", "tt", 10, 0.3, 1e-9, r"L = 0.3 um is outside the table's 0.5 um to 10 um for pmos at tt"),
    ("nmos", "tt", 10, 12, 1e-9, r"L = 12 um is outside"),
    ("pmos", "tt", 10, 2, 1e-3, r"0.001 A at W/L = 10/2 is 0.0002 A per square, outside the table's 1e-10 A to 1e-05 A"),
    ("nmos", "ss_cold", 100, 2, 1e-9, r"is 2e-11 A per square, outside"),
    ("pmos", "tt", 10, 2, -1e-9, r"current -1e-09 must be a positive number"),
])
def test_point_refuses(table, device, corner, w, l, current, message):
    with pytest.raises(TableError, match=message):
        table.point(device, corner, w, l, current)


def test_point_accepts_a_corner_table(table):
    corner = devices.corners()[1]
    assert table.point("pmos", corner, 10, 2, 1e-8) == table.point("pmos", corner["name"], 10, 2, 1e-8)


def test_point_equals_the_table_at_its_points(table):
    for device, corner, length, density in (("pmos", "tt", 2, 1e-9), ("nmos", "ff_hot", 0.5, 3e-6), ("pmos", "fs_cold", 10, 1e-10)):
        current = density * 10 / length
        point = table.point(device, corner, 10, length, current)
        value = lambda quantity: row(table, device, corner, length, density, quantity)  # noqa: E731
        assert point.vgs == pytest.approx(value("vgs"), rel=1e-12)
        assert point.vth == pytest.approx(value("vth"), rel=1e-12)
        assert point.gm == pytest.approx(value("gm_id") * current, rel=1e-12)
        assert point.n == pytest.approx(value("n"), rel=1e-12)
        assert point.cgg == pytest.approx(value("cgg_per_area") * 10 * length, rel=1e-12)
        assert point.gds == pytest.approx(value("gds_id") * current, rel=1e-12)
        assert point.vdsat == pytest.approx(value("vdsat"), rel=1e-12)
        assert point.noise_white == pytest.approx(value("white_per_ampere") * current, rel=1e-12)
        assert point.noise_flicker == pytest.approx(value("noise_flicker_wl") * current ** 2 / (10 * length), rel=1e-12)

    # A device twice as wide at the same density carries twice the current and twice the white noise.
    single = table.point("pmos", "tt", 10, 2, 5e-9)
    double = table.point("pmos", "tt", 20, 2, 10e-9)
    assert double.vgs == pytest.approx(single.vgs)
    assert double.noise_white == pytest.approx(2 * single.noise_white)
    assert double.noise_flicker == pytest.approx(2 * single.noise_flicker)
    assert double.cgg == pytest.approx(2 * single.cgg)


@pytest.mark.parametrize("quantity, axis, low, high", [
    ("vgs", "density", 1e-9, 3e-9),
    ("gm_id", "density", 30e-9, 100e-9),
    ("cgg_per_area", "length", 1, 2),
    ("gm_id", "length", 0.5, 1),
])
def test_interpolation_lies_between_neighbours(table, quantity, axis, low, high):
    if axis == "density":
        length = 2
        ends = [row(table, "pmos", "tt", length, density, quantity) for density in (low, high)]
        middle = table.point("pmos", "tt", 10, length, math.sqrt(low * high) * 10 / length)
    else:
        density = 1e-9
        ends = [row(table, "pmos", "tt", length, density, quantity) for length in (low, high)]
        length = math.sqrt(low * high)
        middle = table.point("pmos", "tt", 10, length, density * 10 / length)
    value = {"vgs": middle.vgs, "gm_id": middle.gm_id, "cgg_per_area": middle.cgg / (10 * length)}[quantity]
    assert ends[0] != pytest.approx(ends[1], rel=1e-3, abs=0)
    assert min(ends) < value < max(ends)
    assert value == pytest.approx((ends[0] + ends[1]) / 2, rel=1e-12)


def test_neighbours_come_in_both_orders(table):
    rising = row(table, "pmos", "tt", 2, 3e-9, "vgs") > row(table, "pmos", "tt", 2, 1e-9, "vgs")
    falling = row(table, "pmos", "tt", 2, 100e-9, "gm_id") < row(table, "pmos", "tt", 2, 30e-9, "gm_id")
    assert rising and falling
    assert row(table, "pmos", "tt", 2, 1e-9, "cgg_per_area") < row(table, "pmos", "tt", 1, 1e-9, "cgg_per_area")
    assert row(table, "pmos", "tt", 1, 1e-9, "gm_id") > row(table, "pmos", "tt", 0.5, 1e-9, "gm_id")


# WEAK INVERSION

def test_slope_factor_in_weak_inversion(table):
    for (device, corner), (lengths, densities, values) in table.grids.items():
        for line in values["n"]:
            for density, n in zip(densities, line):
                if 1e-9 <= density <= 10e-9:
                    assert 1.0 < n < 2.0, (device, corner, density, n)


@pytest.mark.xfail(strict=True, reason="at 85 C the drain junction leakage and the gate-drain tunnel current reach "
                   "half of 0.1 nA on a 10 um by 10 um device, so n read from gm/Id passes 2")
def test_slope_factor_at_the_lowest_density(table):
    for (device, corner), (lengths, densities, values) in table.grids.items():
        for line in values["n"]:
            assert 1.0 < line[0] < 2.0, (device, corner)


@pytest.mark.parametrize("device", [
    "pmos",
    pytest.param("nmos", marks=pytest.mark.xfail(strict=True, reason="the NMOS current still rises by about 20 % from "
                 "0.1 V to 0.6 V drain, so the 95 % point of the current at 0.6 V lies near 0.5 V even in weak inversion")),
])
def test_vdsat_in_weak_inversion_is_a_few_thermal_voltages(table, device):
    for corner in table.corners:
        lengths, densities, values = table.grids[device, corner]
        for line in values["vdsat"]:
            assert line[densities.index(1e-9)] < 6 * thermal_voltage(corner), corner


def test_gm_over_id_against_the_vgs_column(table):
    thermal = thermal_voltage("tt")
    low, high = row(table, "pmos", "tt", 2, 1e-9, "vgs"), row(table, "pmos", "tt", 2, 3e-9, "vgs")
    n = (high - low) / (thermal * math.log(3))
    point = table.point("pmos", "tt", 10, 2, math.sqrt(3) * 1e-9 * 5)
    assert point.gm_id == pytest.approx(1 / (n * thermal), rel=0.05)


GATE_DECK = """* one device swept about the table's gate voltage
.lib {models}/cornerMOSlv.lib mos_tt
.temp 27
Vs s 0 1.2
Vg s g {vgs}
Vd s d 0.6
XM d g s s sg13_lv_pmos w={finger}u l={length}u ng=1 m={fingers}
.control
set num_threads=1
set numdgt=12
op
let current = abs(i(vd))
let gm = abs(@n.xm.nsg13_lv_pmos[gm])
let white = @n.xm.nsg13_lv_pmos[sid]
let flicker = @n.xm.nsg13_lv_pmos[sfl] / 1e4
print current gm white flicker
.endc
.end
"""


def pmos_op(tmp_path, vgs, length, fingers=1, finger=10):
    output = ngspice(GATE_DECK.format(models=MODELS, vgs=vgs, length=length, fingers=fingers, finger=finger),
                     tmp_path, kit=True)
    found = {name: printed(output, name) for name in ("current", "gm", "white", "flicker")}
    assert all(len(value) == 1 for value in found.values()), output[-2000:]
    return {name: value[0] for name, value in found.items()}


def test_vgs_against_a_direct_run(table, tmp_path):
    # Two 10 um fingers at L = 3 um and 6 nA per square, so both interpolations are used.
    current = 40e-9
    point = table.point("pmos", "tt", 20, 3, current)
    run = pmos_op(tmp_path, point.vgs, 3, fingers=2)
    # The gate voltage that gives the current exactly, one Newton step from the run.
    vgs = point.vgs + math.log(current / run["current"]) * run["current"] / run["gm"]
    assert abs(vgs - point.vgs) < 2e-3


def test_noise_against_the_model_densities(table, tmp_path):
    point = table.point("pmos", "tt", 10, 2, 5e-9)
    run = pmos_op(tmp_path, point.vgs, 2)
    assert run["current"] == pytest.approx(5e-9, rel=1e-3)
    assert point.noise_white == pytest.approx(run["white"], rel=0.01)
    assert point.noise_flicker == pytest.approx(run["flicker"], rel=0.01)


@pytest.mark.xfail(strict=True, reason="the table is taken on 10 um fingers, and the kit's NMOS narrow-width effect "
                   "moves vgs by about 18 mV on the 4 um fingers of cascode12")
def test_vgs_on_narrow_nmos_fingers(table, tmp_path):
    current = 10e-9
    point = table.point("nmos", "tt", 4, 10, current)
    deck = f"""* one narrow NMOS finger at the table's gate voltage
.lib {MODELS}/cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 {point.vgs}
Vd d 0 0.6
XM d g 0 0 sg13_lv_nmos w=4u l=10u ng=1 m=1
.control
set num_threads=1
set numdgt=12
op
let current = abs(i(vd))
let gm = abs(@n.xm.nsg13_lv_nmos[gm])
print current gm
.endc
.end
"""
    output = ngspice(deck, tmp_path, kit=True)
    measured, gm = printed(output, "current"), printed(output, "gm")
    assert len(measured) == len(gm) == 1, output[-2000:]
    vgs = point.vgs + math.log(current / measured[0]) * measured[0] / gm[0]
    assert abs(vgs - point.vgs) < 2e-3


# MISMATCH

def kit_parameter(name):
    text = (MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    return float(re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M).group(1))


@pytest.mark.parametrize("device", ["pmos", "nmos"])
@pytest.mark.parametrize("w, l, fingers", [(10, 2, 1), (240, 1.8, 24), (6, 8.3, 1), (20, 0.5, 4)])
def test_mismatch_follows_the_kit(device, w, l, fingers):
    mismatch = devices.mismatch(device)
    delvto, factuo = kit_parameter(f"sg13g2_lv_{device}_delvto_mm"), kit_parameter(f"sg13g2_lv_{device}_factuo_mm")
    dw, dl = kit_parameter(f"sg13g2_lv_{device}_dw_mm") * 1e6, kit_parameter(f"sg13g2_lv_{device}_dl_mm") * 1e6
    area = w * l
    assert mismatch.sigma_vth(w, l, fingers) == pytest.approx(delvto / math.sqrt(area), rel=1e-9)
    beta = math.sqrt(factuo ** 2 / area + (dw / (w / fingers)) ** 2 + (dl / l) ** 2)
    assert mismatch.sigma_beta(w, l, fingers) == pytest.approx(beta, rel=1e-9)


def test_mismatch_refuses_an_unknown_device():
    with pytest.raises(TableError, match="unknown device 'nokit_fet'"):
        devices.mismatch("nokit_fet")


MONTE_CARLO_DECK = """* one PMOS with the kit's mismatch
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.option seed={seed}
.temp 27
Vs s 0 1.2
Vg s g 0.2
Vd s d 0.6
XM d g s s sg13_lv_pmos w=10u l=2u ng=1 m=1
.control
set num_threads=1
set numdgt=12
op
let current = abs(i(vd))
let delvto = @n.xm.nsg13_lv_pmos[delvto]
let factuo = @n.xm.nsg13_lv_pmos[factuo]
let width = @n.xm.nsg13_lv_pmos[w]
let length = @n.xm.nsg13_lv_pmos[l]
print current delvto factuo width length
.endc
.end
"""
SEEDS = range(1, 41)


def test_mismatch_against_monte_carlo(table, tmp_path):
    def sample(seed):
        output = ngspice(MONTE_CARLO_DECK.format(models=MODELS, seed=seed), tmp_path / f"seed{seed}", kit=True)
        found = {name: printed(output, name) for name in ("current", "delvto", "factuo", "width", "length")}
        assert all(len(value) == 1 for value in found.values()), output[-2000:]
        return {name: value[0] for name, value in found.items()}

    with ThreadPoolExecutor(max_workers=4) as pool:
        samples = list(pool.map(sample, SEEDS))
    mismatch = devices.mismatch("pmos")
    threshold = statistics.stdev(entry["delvto"] for entry in samples)
    beta = [entry["factuo"] * entry["width"] / entry["length"] for entry in samples]
    beta = statistics.stdev(beta) / statistics.mean(beta)
    current = statistics.stdev(math.log(entry["current"]) for entry in samples)
    gm_id = table.point("pmos", "tt", 10, 2, statistics.mean(entry["current"] for entry in samples)).gm_id

    # 40 samples give a sigma to about +-11 %, so the band is three of those.
    assert threshold / mismatch.sigma_vth(10, 2) == pytest.approx(1, abs=0.35)
    assert beta / mismatch.sigma_beta(10, 2) == pytest.approx(1, abs=0.35)
    expected = math.hypot(gm_id * mismatch.sigma_vth(10, 2), mismatch.sigma_beta(10, 2))
    assert current / expected == pytest.approx(1, abs=0.35)


# WELL CAPACITANCE

def test_well_capacitance():
    zero = devices.well_capacitance(730, 132)
    reverse = devices.well_capacitance(730, 132, reverse_v=0.5)
    assert 0.08e-12 < zero < 0.15e-12
    assert reverse < zero
    assert devices.well_capacitance(1460, 132) > zero
    with pytest.raises(ValueError, match="reverse bias"):
        devices.well_capacitance(730, 132, reverse_v=-0.1)


def test_well_capacitance_against_the_kit_diode(tmp_path):
    # A rectangle of 730 um^2 and 132 um of edge.
    short = (66 - math.sqrt(66 ** 2 - 4 * 730)) / 2
    deck = f"""* the kit's n-well to substrate diode at two reverse biases
.include {MODELS}/diodes.lib
.temp 27
Vw well 0 dc 0 ac 1
Xwell well 0 ddnwpsub w={short:.9f}u l={66 - short:.9f}u
.control
set num_threads=1
set numdgt=12
ac lin 1 1k 1k
let zero = abs(imag(i(vw))) / (2 * pi * 1k)
print zero
alter vw dc = 0.5
ac lin 1 1k 1k
let reverse = abs(imag(i(vw))) / (2 * pi * 1k)
print reverse
.endc
.end
"""
    output = ngspice(deck, tmp_path, kit=True)
    zero, reverse = printed(output, "zero"), printed(output, "reverse")
    assert len(zero) == len(reverse) == 1, output[-2000:]
    assert devices.well_capacitance(730, 132) == pytest.approx(zero[0], rel=1e-3)
    assert devices.well_capacitance(730, 132, 0.5) == pytest.approx(reverse[0], rel=1e-3)
