import re
import subprocess
import sys

import pytest

from conftest import ROOT

NETLIST = ROOT / "build/netlist/study/class_ab/multiplier.spice"
FOLDER = ROOT / "xschem/study/class_ab"
SQUARER = "class_ab_squarer"
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
OWN_CELLS = {"multiplier", SQUARER}
PINS = ["vdd", "vss", "ib", "ix", "iy"] + [f"t{k}_{bit}" for k in (1, 2, 3) for bit in range(5)] + ["iout"]
LOOP = ("xm1", "xm2", "xm3", "xm4")
# What may touch a loop source: the loop devices, the tops of the feed pairs of a and b, MN (which
# takes the rest of the feed of b), and at c the attenuator copies and their compensation.
FEEDS = {"xmfac", "xmfbc", "xmn"}
INJECTION = {"xmx1c", "xmx3c", "xmy2c", "xmy3c", "xmcp1c", "xmcp2c", "xmcp3c"}
TARGETS = {1: "ix", 2: "iy", 3: "s"}


def netlist_text():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists")
    return re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", NETLIST.read_text(), flags=re.M)


def cells(text):
    """Pins and elements of every .subckt, names in lower case: {cell: (pins, {name: (nodes, model)})}."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        elements = {}
        for line in match.group(3).splitlines():
            if not line.strip() or line.startswith("*"):
                continue
            words = [word for word in line.lower().split() if "=" not in word]
            elements[words[0]] = (words[1:-1], words[-1])
        found[match.group(1).lower()] = (match.group(2).lower().split(), elements)
    return found


def flattened(design):
    """Every device of the multiplier with its nodes on top-level nets, squarer nets as xsN.net."""
    pins, elements = design["multiplier"]
    inner_pins, inner = design[SQUARER]
    devices = {}
    for name, (nodes, model) in elements.items():
        if model != SQUARER:
            devices[name] = (nodes, model)
            continue
        outside = dict(zip(inner_pins, nodes))
        for inner_name, (inner_nodes, inner_model) in inner.items():
            mapped = [outside.get(node, f"{name}.{node}") for node in inner_nodes]
            devices[f"{name}.{inner_name}"] = (mapped, inner_model)
    return devices


def squarers(design):
    return [name for name, (nodes, model) in design["multiplier"][1].items() if model == SQUARER]


# CHECKS
# Each returns what it finds wrong, so that the cases below can show it on an edited netlist.

def loop_type_problems(design):
    pins, inner = design[SQUARER]
    models = {name: inner[name][1] if name in inner else None for name in LOOP}
    problems = [f"{name} is missing" for name, model in models.items() if model is None]
    if len(set(models.values())) != 1 or "sg13_lv_pmos" not in models.values():
        problems.append(f"loop devices are not all sg13_lv_pmos: {models}")
    return problems


def body_problems(design):
    pins, inner = design[SQUARER]
    problems = []
    for name in LOOP:
        drain, gate, source, bulk = inner[name][0]
        if bulk != source:
            problems.append(f"{name} has its bulk on {bulk} and its source on {source}")
    sources = [inner[name][0][2] for name in LOOP]
    if not (sources[1] == sources[2] and len({sources[0], sources[1], sources[3]}) == 3):
        problems.append(f"the loop sources are {sources}, not a, b, b, c")
    return problems


def trim_pin_problems(design):
    devices = flattened(design)
    problems = []
    top_pins = design["multiplier"][0]
    for code, target in TARGETS.items():
        for bit in range(5):
            pin = f"t{code}_{bit}"
            if pin not in top_pins:
                problems.append(f"{pin} is not a pin of the cell")
                continue
            gates = [name for name, (nodes, model) in devices.items() if model in KIT_MODELS - {"rppd", "cap_cmim"} and nodes[1] == pin]
            channels = [name for name, (nodes, model) in devices.items() if pin in (nodes[0], nodes[2]) or (len(nodes) > 3 and nodes[3] == pin)]
            if not gates:
                problems.append(f"{pin} reaches no device")
            if channels:
                problems.append(f"{pin} reaches a channel of {channels}")
            inverted = {nodes[0] for name, (nodes, model) in devices.items() if name in gates}
            switches = [name for name, (nodes, model) in devices.items() if nodes[1] in inverted and model == "sg13_lv_pmos"
                        and target in (nodes[0], nodes[2])]
            if not switches:
                problems.append(f"{pin} switches no unit into {target}")
    return problems


def loop_source_problems(design):
    devices = flattened(design)
    inner_pins, inner = design[SQUARER]
    problems = []
    for squarer in squarers(design):
        outside = dict(zip(inner_pins, design["multiplier"][1][squarer][0]))
        sources = {outside.get(inner[name][0][2], f"{squarer}.{inner[name][0][2]}") for name in LOOP}
        for net in sorted(sources):
            for name, (nodes, model) in devices.items():
                if net not in nodes:
                    continue
                local = name.split(".")[-1]
                if model in ("rppd", "cap_cmim"):
                    problems.append(f"{name} ({model}) sits on the loop source {net}")
                elif re.fullmatch(r"t\d_\dn?", nodes[1]):
                    problems.append(f"{name}, a trim switch, reaches the loop source {net}")
                elif net in (nodes[0], nodes[2], nodes[3]) and local not in LOOP + tuple(FEEDS | INJECTION):
                    problems.append(f"{name} reaches the loop source {net}")
    return problems


@pytest.fixture(scope="module")
def design():
    return cells(netlist_text())


def edited(*rules):
    """The netlist's cells after each (pattern, replacement) has been applied once."""
    text = netlist_text()
    for pattern, replacement in rules:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        assert count == 1, pattern
    return cells(text)


# PINS AND DEVICES

def test_pins_follow_the_symbol(design):
    symbol = (ROOT / "xschem/multiplier.sym").read_text()
    assert design["multiplier"][0] == PINS
    assert [pin.lower() for pin in re.findall(r"^B 5 .*\{name=(\S+)", symbol, re.M)] == PINS


def test_only_kit_devices_and_own_cells_without_m(design):
    text = netlist_text()
    for cell, (pins, elements) in design.items():
        for name, (nodes, model) in elements.items():
            assert model in KIT_MODELS | OWN_CELLS, f"{name} in {cell} is {model}"
    for line in text.splitlines():
        if line.split() and line.split()[-1].lower() == SQUARER:
            assert " m=" not in line.lower(), line


# LOOP DEVICES

def test_loop_devices_are_one_type(design):
    assert loop_type_problems(design) == []


def test_an_nmos_loop_device_is_caught():
    found = edited((r"^(XM3 c c b b) sg13_lv_pmos", r"\1 sg13_lv_nmos"))
    assert loop_type_problems(found)


def test_loop_devices_have_no_body_effect(design):
    assert body_problems(design) == []


def test_a_loop_device_in_the_vdd_well_is_caught():
    found = edited((r"^(XM4 vss g c) c ", r"\1 vdd "))
    assert body_problems(found) == ["xm4 has its bulk on vdd and its source on c"]


# TRIMS

def test_every_trim_pin_switches_a_unit_into_its_node(design):
    assert trim_pin_problems(design) == []


def test_a_trim_pin_that_reaches_nothing_is_caught():
    found = edited((r"^(XMIP24 t2_4n) t2_4 ", r"\1 t2_3 "), (r"^(XMIN24 t2_4n) t2_4 ", r"\1 t2_3 "))
    assert "t2_4 reaches no device" in trim_pin_problems(found)


def test_a_trim_bit_on_a_channel_is_caught():
    found = edited((r"^(XMW34) s ", r"\1 t3_4 "))
    assert any(problem.startswith("t3_4 reaches a channel") for problem in trim_pin_problems(found))


def test_no_trim_element_on_a_loop_source(design):
    assert loop_source_problems(design) == []


def test_a_dac_switch_on_a_loop_source_is_caught():
    found = edited((r"^XMW30 s ", "XMW30 c1 "))
    assert loop_source_problems(found) == ["xmw30, a trim switch, reaches the loop source c1"]


def test_a_trim_resistor_in_a_loop_source_is_caught():
    found = edited((r"^(XMN out e b b .*)$", "\\1\nXRT b bt vss rppd w=0.5e-6 l=40e-6 m=1 b=3"))
    assert "xs1.xrt (rppd) sits on the loop source xs1.b" in loop_source_problems(found)


def test_an_unlisted_device_on_a_loop_source_is_caught():
    found = edited((r"^(XMFA xmfa pf vdd vdd .*)$", "\\1\nXMEXTRA a pf vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1"))
    assert "xs1.xmextra reaches the loop source xs1.a" in loop_source_problems(found)


# GENERATOR

def test_schematics_are_what_their_generator_writes(tmp_path):
    generator = ROOT / "xschem/generator/study_class_ab.py"
    result = subprocess.run([sys.executable, str(generator), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("multiplier.sch", f"{SQUARER}.sch", f"{SQUARER}.sym"):
        assert (tmp_path / name).read_text() == (FOLDER / name).read_text(), name
