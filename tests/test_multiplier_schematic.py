import re
import subprocess
import sys

import pytest

from conftest import ROOT
from netlists import MOS, cells, netlist, symbol_pins

NETLISTS = ROOT / "build/netlist"
SCHEMATICS = ROOT / "xschem"
GENERATOR = SCHEMATICS / "generator/multiplier.py"
OWN_CELLS = {"multiplier", "squarer", "mirror12"}
PINS = ["vdd", "vss", "ib", "ix", "iy"] + [f"t{k}_{bit}" for k in (1, 2, 3) for bit in range(5)] + ["iout"]
LOOP = ("m1", "m2", "m3", "m4")
FEEDS = {"mxa", "mxb", "mya", "myb", "mb1", "mf"}
DUMMIES = {"mda", "mdb", "mdc"}


def read(name="multiplier"):
    return netlist(NETLISTS / f"{name}.spice")


def parse(text):
    return cells(text, OWN_CELLS)


def squarer(design):
    pins, elements = design["squarer"]
    return {name[1:]: (nodes, model) for name, nodes, model, parameters in elements}


# CHECKS
# Each returns the problems it finds, so that the cases below can show it failing.

def loop_type_problems(design):
    devices = squarer(design)
    missing = [name for name in LOOP if name not in devices]
    if missing:
        return [f"no loop device {name}" for name in missing]
    models = {devices[name][1] for name in LOOP}
    problems = [f"{name} is {devices[name][1]}, not a MOS of the kit" for name in LOOP if devices[name][1] not in MOS]
    if len(models) != 1:
        problems.append(f"the quad mixes {', '.join(sorted(str(model) for model in models))}")
    return problems


def body_problems(design):
    devices = squarer(design)
    problems = []
    for name in LOOP:
        drain, gate, source, bulk = devices[name][0]
        if bulk != source:
            problems.append(f"{name} has its bulk on {bulk} and its source on {source}")
    sources = [devices[name][0][2] for name in LOOP]
    if sources[1] != sources[2] or len({sources[0], sources[1], sources[3]}) != 3:
        problems.append(f"the loop's sources are {sources}, not a, b, b, c")
    return problems


def source_problems(design):
    """Every element on a loop device's source must be a loop device, a PMOS feed from vdd or a dummy."""
    devices = squarer(design)
    sources = {devices[name][0][2] for name in LOOP}
    problems = []
    for name, (nodes, model) in devices.items():
        touching = sources & set(nodes)
        if not touching:
            continue
        if name in LOOP:
            continue
        if model != "sg13_lv_pmos":
            problems.append(f"{name} ({model}) sits on the loop source {', '.join(sorted(touching))}")
        elif name in FEEDS:
            drain, gate, source, bulk = nodes
            if not (source == bulk == "vdd" and drain in sources and gate not in sources):
                problems.append(f"feed {name} is not a PMOS from vdd into a loop source")
        elif name in DUMMIES:
            if len(set(nodes)) != 1:
                problems.append(f"dummy {name} has more than one net")
        else:
            problems.append(f"{name} sits on the loop source {', '.join(sorted(touching))}")
    return problems


def trim_pin_problems(design):
    """Each of the fifteen trim pins must reach the gate of a MOS inside the squarer it is wired to,
    and squarer k must take t{k}_0 to t{k}_4 on its bits 0 to 4, in that order."""
    top_pins, top = design["multiplier"]
    square_pins, inside = design["squarer"]
    gates = {nodes[1] for name, nodes, model, parameters in inside if model in MOS}
    bits = [pin for pin in square_pins if re.fullmatch(r"t\d", pin)]
    problems = []
    if bits != [f"t{bit}" for bit in range(5)]:
        problems.append(f"the squarer's bit pins are {bits}")
    wired = sorted(tuple(nodes[square_pins.index(bit)] for bit in bits)
                   for name, nodes, model, parameters in top if model == "squarer")
    expected = [tuple(f"t{k}_{bit}" for bit in range(5)) for k in (1, 2, 3)]
    if wired != expected:
        problems.append(f"the squarers' bits are wired to {wired}")
    for pin in PINS:
        if not pin.startswith("t"):
            continue
        if pin not in top_pins:
            problems.append(f"{pin} is not a pin of the cell")
            continue
        reached = False
        for name, nodes, model, parameters in top:
            if model == "squarer" and pin in nodes:
                inner = square_pins[nodes.index(pin)]
                reached = reached or inner in gates
        if not reached:
            problems.append(f"{pin} reaches no gate")
    return problems


# THE DRAWN NETLIST

@pytest.fixture(scope="module")
def design():
    return parse(read())


def test_pins_follow_the_multiplier_symbol(design):
    pins, elements = design["multiplier"]
    assert pins == PINS == symbol_pins(SCHEMATICS / "multiplier.sym")


def test_squarer_pins_follow_its_symbol(design):
    pins, elements = design["squarer"]
    assert pins == symbol_pins(SCHEMATICS / "squarer.sym")


def test_own_squarer_netlist_matches_the_one_in_the_multiplier(design):
    own = parse(read("squarer"))["squarer"]
    assert own[0] == design["squarer"][0]
    assert sorted(own[1]) == sorted(design["squarer"][1])


def test_only_kit_devices_and_own_cells_without_multipliers(design):
    for cell, (pins, elements) in design.items():
        for name, nodes, model, parameters in elements:
            assert name.startswith("x") and model is not None, f"{name} in {cell} is not a kit device or own cell"
            if model in OWN_CELLS:
                assert "m" not in parameters, f"{name} in {cell} repeats an own cell with m="


def test_three_squarers(design):
    pins, elements = design["multiplier"]
    assert sum(model == "squarer" for name, nodes, model, parameters in elements) == 3


def test_every_loop_device_is_one_low_voltage_pmos_type(design):
    assert loop_type_problems(design) == []
    assert squarer(design)["m1"][1] == "sg13_lv_pmos"


def test_every_loop_device_has_its_bulk_on_its_source(design):
    assert body_problems(design) == []


def test_loop_sources_hold_only_loop_devices_feeds_and_dummies(design):
    assert source_problems(design) == []


def test_fifteen_trim_pins_reach_a_gate(design):
    assert trim_pin_problems(design) == []


def test_trim_resistor_sits_in_the_gate_lead_of_m1(design):
    devices = squarer(design)
    resistors = [nodes for name, (nodes, model) in devices.items() if model == "rppd"]
    assert len(resistors) == 1
    plus, minus, body = resistors[0]
    lead = minus if plus == "g" else plus
    assert body == "vss"
    assert "g" in (plus, minus) and devices["m1"][0][1] == lead and devices["m4"][0][1] == "g"
    for name in LOOP:
        drain, gate, source, bulk = devices[name][0]
        assert lead not in (drain, source, bulk), f"the trim lead reaches a channel or well of {name}"


def test_trim_units_are_binary(design):
    devices = squarer(design)
    units = {name: parameters for name, nodes, model, parameters in design["squarer"][1]}
    found = sorted(int(units[f"x{name}"]["m"]) for name, (nodes, model) in devices.items()
                   if model == "sg13_lv_pmos" and nodes[1] == "pu" and re.fullmatch(r"mpu\d", name))
    assert found == [1, 2, 4, 8, 16]


def test_trim_bits_drive_gates_only(design):
    for bit in range(5):
        for name, (nodes, model) in squarer(design).items():
            if model in MOS and f"t{bit}" in nodes:
                assert nodes[1] == f"t{bit}" and nodes.count(f"t{bit}") == 1, f"t{bit} reaches a channel of {name}"


# CASES JUST PAST EACH CHECK

def edited(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    assert count == 1, pattern
    return parse(changed)


def test_an_nmos_in_the_quad_is_caught():
    design = edited(read(), r"^(XM3 d3 c b b) sg13_lv_pmos", r"\1 sg13_lv_nmos")
    assert any("mixes" in problem for problem in loop_type_problems(design))


def test_a_loop_bulk_on_vdd_is_caught():
    design = edited(read(), r"^XM4 vss g c c ", "XM4 vss g c vdd ")
    assert body_problems(design) == ["m4 has its bulk on vdd and its source on c"]


def test_a_source_resistor_is_caught():
    text = re.sub(r"^XRT g gt vss rppd", "XRT c gt vss rppd", read(), count=1, flags=re.M)
    assert "rt (rppd) sits on the loop source c" in source_problems(parse(text))


def test_a_dac_branch_into_a_source_is_caught():
    design = edited(read(), r"^XMPA0 gt ", "XMPA0 a ")
    assert any(problem.startswith("mpa0") for problem in source_problems(design))


def test_a_trim_pin_left_open_is_caught():
    design = edited(read(), r"^(XS2 .*) t2_3 ", r"\1 t2_3x ")
    assert "t2_3 reaches no gate" in trim_pin_problems(design)


def test_two_trim_bits_swapped_are_caught():
    design = edited(read(), r"^(XS2 .*) t2_0 t2_1 ", r"\1 t2_1 t2_0 ")
    assert [problem for problem in trim_pin_problems(design) if "wired" in problem]


# GENERATOR

def test_schematics_are_what_their_generator_writes(tmp_path):
    result = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("multiplier.sch", "squarer.sch", "squarer.sym"):
        assert (tmp_path / name).read_text() == (SCHEMATICS / name).read_text(), name
