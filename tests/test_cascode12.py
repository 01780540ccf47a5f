import math
import re
import statistics
from string import Template

import klayout.db as db
import pytest

from conftest import ROOT, generator
from gauge_quad import kit, mirror
from gauge_quad.kit import KitError
from shapes import conductors, gates, labelled, net, pin_labels, region
from simulation import BENCHES, CASES, elements, kit_folder, mismatch_parameter, ngspice, printed, seed_samples

MODELS = kit_folder() / "libs.tech/ngspice/models"
KIT_CELL = (CASES / "cascode12_kit.spice").read_text()
SCHEMATIC = elements(ROOT / "xschem/cascode12.sch")
SEEDS = range(1, 31)
CORNERS = {"tt": ("mos_tt", 1.2, 27), "ff_hot": ("mos_ff", 1.08, 85)}


@pytest.fixture(scope="module")
def cascode12():
    return generator("cascode12")


# LAYOUT

def rows(top):
    """Gate areas of the main row and then the cascode row, each from left to right."""
    found = {}
    for gate in gates(top):
        found.setdefault(gate.bbox().bottom, []).append(gate)
    assert len(found) == 2
    return [found[bottom] for bottom in sorted(found)]


def on_bar(top, row):
    """For each gate of a row, whether its poly joins more gates than one finger holds."""
    poly = region(top, kit.GATPOLY).merged()
    over = db.Region(row)
    fingers = region(top, kit.ACTIV).merged().interacting(over).count()
    return [over.interacting(poly.interacting(db.Region(gate))).count() > len(row) // fingers for gate in row]


def row_box(row):
    box = db.Box()
    for gate in row:
        box += gate.bbox()
    return db.Region(box.enlarged(kit.um(1), 0))


def in_row(pieces, row):
    """Count of the diffusion pieces of a net that lie in the row of the given gates."""
    return pieces["diffusion"].interacting(row_box(row)).count()


def test_pins_are_labelled_on_their_metal(cascode12):
    module, top = cascode12
    assert pin_labels(top, (1, 2)) == [("in", 2), ("out", 2), ("vss", 1)]


def test_rows_have_dummies_at_both_ends(cascode12):
    module, top = cascode12
    for row in rows(top):
        assert on_bar(top, row) == [False] * 4 + [True] * 36 + [False] * 4


def test_drawn_sizes_are_the_schematic_sizes(cascode12):
    module, top = cascode12
    main, cascode = rows(top)
    drawn = []
    for row in (main, cascode):
        sizes = {(box.width(), box.height()) for box in (gate.bbox() for gate in row)}
        assert len(sizes) == 1
        length, width = (value * kit.DBU for value in sizes.pop())
        drawn.append((f"{width:g}u", f"{length:g}u", sum(on_bar(top, row)), len(row) - sum(on_bar(top, row))))
    for (width, length, active, dummies), prefixes in zip(drawn, [("MA", "MB"), ("MCA", "MCB")]):
        parts = [part for name, part in SCHEMATIC.items() if re.fullmatch(rf"(?:{'|'.join(prefixes)})\d+", name)]
        assert len(parts) == active
        assert {(part["w"], part["l"], part["m"]) for part in parts} == {(width, length, "1")}
        spare = [part for name, part in SCHEMATIC.items() if name.startswith("MD") and part["w"] == width]
        assert [(part["l"], int(part["m"])) for part in spare] == [(length, dummies)]


def test_connections(cascode12):
    module, top = cascode12
    found = conductors(top)
    main, cascode = rows(top)
    gates_per_finger = len(main) // region(top, kit.ACTIV).merged().interacting(db.Region(main)).count()
    schematic = {prefix: sum(1 for name in SCHEMATIC if re.fullmatch(rf"{prefix}\d+", name)) for prefix in ("MA", "MB")}

    source = net(found, kit.METAL2, labelled(top, 2, "in"))
    sink = net(found, kit.METAL2, labelled(top, 2, "out"))
    ground = net(found, kit.METAL1, labelled(top, 1, "vss"))
    bar = found[kit.GATPOLY].interacting(db.Region(main[len(main) // 2]))
    joint = net(found, kit.GATPOLY, bar)

    # Drains of the cascodes on in and out, in the ratio of the schematic
    assert (in_row(source, cascode), in_row(sink, cascode)) == (3, 6)
    assert in_row(source, cascode) * gates_per_finger == schematic["MA"]
    assert in_row(sink, cascode) * gates_per_finger == schematic["MB"]
    assert in_row(source, main) == in_row(sink, main) == 0

    # Cascode gates on in, main gates on the joined drains of A, none on out
    assert source[kit.GATPOLY].interacting(db.Region(cascode)).count() == 1
    assert db.Region(cascode).interacting(source[kit.GATPOLY]).count() == 36
    assert source[kit.GATPOLY].interacting(db.Region(main)).is_empty()
    assert sink[kit.GATPOLY].is_empty()
    assert db.Region(main).interacting(joint[kit.GATPOLY]).count() == 36
    assert (in_row(joint, main), in_row(joint, cascode)) == (3, 3)

    # Sources of the main row and every dummy on the substrate ring
    assert ground[kit.GATPOLY].interacting(bar).is_empty()
    assert in_row(ground, main) == 9 + 2 * 5
    assert in_row(ground, cascode) == 2 * 5
    for first, second in ((source, sink), (source, joint), (sink, joint), (ground, source), (ground, sink), (ground, joint)):
        assert (first[kit.METAL1] & second[kit.METAL1]).is_empty()


@pytest.mark.parametrize("arguments", [{}, {"cascode_width": 1, "diode": False}], ids=["no cascode", "no diode"])
def test_stacked_diodes_need_a_cascode_row_and_a_diode(new_cell, arguments):
    cell = new_cell()
    with pytest.raises(KitError, match="stacked diodes need"):
        mirror.mirror(cell, "nmos", 1, 0.5, (1, 2), stacked=True, **arguments)
    assert cell.is_empty()


# SIMULATION

def bench_deck(bench, cell, vdd, models="", control=None):
    """Text of a deck with the sources and control block of an xschem bench, around the given cell."""
    parts = elements(BENCHES / f"{bench}.sch")
    control = (control or parts["CONTROL"]["value"]).replace(".control", ".control\nset num_threads=1", 1)
    return Template((CASES / "cascode12_bench.spice").read_text()).substitute(
        vdd=vdd, models=models, cell=cell, iin=parts["Iin"]["value"], hold=parts["Vhold"]["value"], control=control)


def ideal_cell(law):
    return Template((CASES / "cascode12_ideal.spice").read_text()).substitute(law=law)


RISING = "0.01 * (v(out) - 0.5)"
FALLING = "-0.01 * (v(out) - 0.5)"


@pytest.mark.parametrize("law, vdd, expected", [
    (RISING, 1.2, [0.4, -0.2]),
    (FALLING, 1.2, [0.2, -0.4]),
    (RISING, 1.08, [0.28, -0.2]),
    (f"{RISING} + 0.1 * exp(-((v(out) - 1.02) / 0.002)^2)", 1.32, [10.52, -0.2]),
], ids=["rising", "falling", "low-supply", "top-end"])
def test_sweep_bench_prints_greatest_then_least(tmp_path, law, vdd, expected):
    output = ngspice(bench_deck("cascode", ideal_cell(law), vdd), tmp_path)
    assert printed(output, "ratio_error_pct") == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("vdd, expected", [(1.2, 0.5), (1.08, 0.44)])
def test_mismatch_bench_holds_the_output_at_half_supply(tmp_path, vdd, expected):
    output = ngspice(bench_deck("cascode_mc", ideal_cell(f"0.004 + {RISING}"), vdd), tmp_path)
    assert printed(output, "ratio_error_pct") == pytest.approx([expected], abs=1e-6)


def test_kit_cell_is_the_schematic():
    for prefix in ("A", "B", "CA", "CB"):
        drawn = re.findall(rf"^X{prefix}\d+ .* w=([\d.]+u) l=([\d.]+u) ng=1 m=1$", KIT_CELL, re.M)
        parts = [part for name, part in SCHEMATIC.items() if re.fullmatch(rf"M{prefix}\d+", name)]
        assert len(drawn) == len(parts) > 0, prefix
        assert set(drawn) == {(part["w"], part["l"]) for part in parts}, prefix


def models(corner, seed=None):
    library, vdd, temp = CORNERS[corner]
    if seed is not None:
        return f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch\n.option seed={seed}\n.temp {temp}"
    return f".lib {MODELS}/cornerMOSlv.lib {library}\n.temp {temp}"


OPERATING_CONTROL = """
.control
op
let leak = (i(v.xdut.vcascode) + i(v.xdut.vmain)) / i(Vin_sense)
let vin = v(in)
let vx = v(xdut.xa)
print leak vin vx
dc Iin 198n 202n 2n
let vx_low = v(xdut.xa)[0]
let vx_high = v(xdut.xa)[2]
print vx_low vx_high
set wr_singlescale
dc Vhold 0.3 $top 0.01
wrdata sweep.txt i(Vout_sense) i(Vin_sense)
.endc
"""


def operating(folder, corner):
    vdd = CORNERS[corner][1]
    control = OPERATING_CONTROL.replace("$top", f"{vdd - 0.3:.2f}")
    output = ngspice(bench_deck("cascode", KIT_CELL, vdd, models(corner), control), folder, kit=True)
    values = {name: printed(output, name)[0] for name in ("leak", "vin", "vx", "vx_low", "vx_high")}
    rows = [[float(value) for value in line.split()] for line in (folder / "sweep.txt").read_text().splitlines()]
    values["sweep"] = [(vout, 100 * (output_current / (2 * input_current) - 1)) for vout, output_current, input_current in rows]
    return values


def finger(prefix):
    """Width and length of one gate of a finger in the kit cell."""
    width, length = re.search(rf"^X{prefix}11 .* w=([\d.]+)u l=([\d.]+)u", KIT_CELL, re.M).groups()
    return width, length


def conductances(folder, corner, vx, vin, vdd):
    """gds/Id of a main finger at VDS = VGS = vx, and gds/gms of a cascode finger from vx to vdd/2."""
    main, cascode = finger("A"), finger("CA")
    lines = [models(corner)]
    for name, (width, length), drain, gate, source in (("m", main, "d", "g", "0"), ("c", cascode, "dc", "gc", "sc")):
        nodes = [drain, f"{name}1", f"{name}2", f"{name}3", source]
        lines += [f"X{name}{index} {nodes[index]} {gate} {nodes[index + 1]} 0 sg13_lv_nmos w={width}u l={length}u ng=1 m=1"
                  for index in range(4)]
    step = 0.005
    lines += [f"Vg g 0 {vx}", f"Vd d 0 {vx}", f"Vgc gc 0 {vin}", f"Vsc sc 0 {vx}", f"Vdc dc 0 {vdd / 2}", ".control",
              "set num_threads=1",
              f"dc Vd {vx - step} {vx + step} {step}",
              "let drain = -i(Vd)",
              f"let main_gds = (drain[2] - drain[0]) / ({2 * step} * drain[1])",
              "print main_gds",
              f"dc Vdc {vdd / 2 - step} {vdd / 2 + step} {step}",
              "let drain = -i(Vdc)",
              f"let cascode_gds = (drain[2] - drain[0]) / {2 * step}",
              "print cascode_gds",
              f"dc Vsc {vx - step} {vx + step} {step}",
              "let drain = -i(Vdc)",
              f"let cascode_gms = (drain[0] - drain[2]) / {2 * step}",
              "print cascode_gms", ".endc", ".end"]
    output = ngspice("* finger conductances\n" + "\n".join(lines) + "\n", folder, kit=True)
    return {name: printed(output, name)[0] for name in ("main_gds", "cascode_gds", "cascode_gms")}


@pytest.fixture(scope="module", params=list(CORNERS))
def nominal(request, tmp_path_factory):
    corner = request.param
    folder = tmp_path_factory.mktemp(corner)
    values = operating(folder / "cell", corner)
    values.update(conductances(folder / "fingers", corner, values["vx"], values["vin"], CORNERS[corner][1]))
    values["corner"] = corner
    return values


# MISMATCH

def seed_error(folder, seed):
    output = ngspice(bench_deck("cascode_mc", KIT_CELL, 1.2, models("tt", seed)), folder / f"seed{seed}", kit=True)
    return printed(output, "ratio_error_pct")


def test_mismatch_sigma_against_pelgrom(tmp_path):
    folder = tmp_path / "nominal"
    values = operating(folder, "tt")
    gm_over_id = math.log(202 / 198) / (values["vx_high"] - values["vx_low"])
    sizes = re.findall(r"^XA\d+ .* w=([\d.]+)u l=([\d.]+)u", KIT_CELL, re.M)
    area = sum(float(width) * float(length) for width, length in sizes)
    assert area == pytest.approx(3 * 4 * 10 * 10)
    threshold = mismatch_parameter("sg13g2_lv_nmos_delvto_mm")
    mobility = mismatch_parameter("sg13g2_lv_nmos_factuo_mm")
    spread = math.hypot(gm_over_id * threshold, mobility) / math.sqrt(area)
    hand = 100 * spread * math.sqrt(1 + 1 / 2)

    samples = seed_samples(lambda seed: seed_error(tmp_path, seed), SEEDS, workers=3)
    # The 30 fixed seeds give the sigma to about 13 %, so the band is narrower than a factor of 1.5.
    assert 0.67 < statistics.stdev(samples) / hand < 1.5


# OUTPUT CONDUCTANCE

def test_cascode_slope_against_hand(nominal):
    """The output moves the cascode's source by gds/gms of the cascode, and that moves the output device."""
    vdd = CORNERS[nominal["corner"]][1]
    hand = 100 * nominal["main_gds"] * nominal["cascode_gds"] / nominal["cascode_gms"]
    low = min(nominal["sweep"], key=lambda row: abs(row[0] - 0.45))
    high = min(nominal["sweep"], key=lambda row: abs(row[0] - (vdd - 0.3)))
    simulated = (high[1] - low[1]) / (high[0] - low[0])
    assert hand > 0
    assert 0.67 < simulated / hand < 1.5


def test_ratio_error_at_the_range_ends(nominal):
    vdd = CORNERS[nominal["corner"]][1]
    slope = 100 * nominal["main_gds"] * nominal["cascode_gds"] / nominal["cascode_gms"]
    # The gates draw their leakage from in and from the joined drains of A, so MA carries less than Iin.
    leakage = -100 * nominal["leak"]
    assert leakage < 0
    for vout in (0.3, vdd - 0.3):
        point = min(nominal["sweep"], key=lambda row: abs(row[0] - vout))
        hand = leakage + slope * (vout - nominal["vin"])
        assert point[1] * hand > 0, vout
        assert 0.5 < point[1] / hand < 2, vout
