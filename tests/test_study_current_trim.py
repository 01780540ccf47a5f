import re
import subprocess
import sys

import pytest

from conftest import ROOT

NETLIST = ROOT / "build/netlist/study/current_trim/multiplier.spice"
FOLDER = ROOT / "xschem/study/current_trim"
GENERATOR = ROOT / "xschem/generator/study_current_trim.py"
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
OWN_CELLS = {"multiplier", "ct_squarer", "mirror12"}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PINS = ["vdd", "vss", "ib", "ix", "iy"] + [f"t{k}_{bit}" for k in (1, 2, 3) for bit in range(5)] + ["iout"]
LOOP = ("m1", "m2", "m3", "m4")
TRIM_NODES = {1: "ix", 2: "iy", 3: "iout"}


def netlist_text():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists PYTHON=/opt/eda/bin/python3")
    return NETLIST.read_text()


def cells(text):
    """Pins and elements of every .subckt, names in lower case, with the top cell's commented lines in force.

    An element is name: (nodes, model, parameters), its model being the kit's or one of the own cells.
    """
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", text, flags=re.M)
    found = {}
    for match in re.finditer(r"^\.subckt (\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        elements = {}
        for line in match.group(3).splitlines():
            if not line.strip() or line.startswith("*"):
                continue
            words = line.lower().split()
            models = [index for index, word in enumerate(words) if word in KIT_MODELS | OWN_CELLS]
            if not models:
                elements[words[0]] = (words[1:], None, {})
                continue
            index = models[0]
            parameters = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
            elements[words[0]] = (words[1:index], words[index], parameters)
        found[match.group(1).lower()] = (match.group(2).lower().split(), elements)
    return found


def squarer_devices(design):
    """The squarer cell's pins and elements, keyed without the X prefix."""
    pins, elements = design["ct_squarer"]
    return pins, {name[1:]: value for name, value in elements.items()}


# CHECKS

def loop_problems(elements):
    """Every loop device of the quad of one type, a low-voltage PMOS, with its bulk on its own source."""
    problems = []
    models = {elements[name][1] for name in LOOP}
    if models != {"sg13_lv_pmos"}:
        problems.append(f"loop devices of types {sorted(map(str, models))}")
    for name in LOOP:
        drain, gate, source, bulk = elements[name][0]
        if bulk != source:
            problems.append(f"{name} has its bulk on {bulk} and its source on {source}")
    sources = [elements[name][0][2] for name in LOOP]
    if sources[1] != sources[2] or len({sources[0], sources[1], sources[3]}) != 3:
        problems.append(f"loop sources {sources} are not a, b, b, c")
    return problems


def source_problems(pins, elements):
    """A loop source holds only loop devices, their dummies and feeds, and no pin of the cell reaches it.

    A feed is a PMOS from vdd whose gate sits on a diode of the same cell, which a trim switch, a DAC
    unit or a resistor never is.
    """
    problems = []
    sources = {elements[name][0][2] for name in LOOP}
    for net in sorted(sources & set(pins)):
        problems.append(f"loop source {net} is a pin of the cell")
    diodes = {nodes[0] for name, (nodes, model, parameters) in elements.items() if model in MOS and nodes[0] == nodes[1]}
    for name, (nodes, model, parameters) in elements.items():
        touching = sources & set(nodes)
        if not touching or name in LOOP:
            continue
        if model in MOS and len(set(nodes)) == 1:
            continue
        if model == "sg13_lv_pmos":
            drain, gate, source, bulk = nodes
            if source == bulk == "vdd" and drain in sources and gate in diodes and gate not in sources:
                continue
        problems.append(f"{name} ({model}) touches the loop source {', '.join(sorted(touching))}")
    return problems


def trim_problems(pins, elements):
    """Every code bit is a pin of the cell and drives gates only, and each code steers binary units into its node."""
    problems = []
    for code, node in TRIM_NODES.items():
        for bit in range(5):
            pin = f"t{code}_{bit}"
            if pin not in pins:
                problems.append(f"{pin} is not a pin")
                continue
            gates = [name for name, (nodes, model, parameters) in elements.items() if model in MOS and nodes[1] == pin]
            channels = [name for name, (nodes, model, parameters) in elements.items()
                        if pin in nodes and (model not in MOS or pin in (nodes[0], nodes[2], nodes[3]))]
            if not gates:
                problems.append(f"{pin} reaches no device")
            if channels:
                problems.append(f"{pin} reaches more than a gate of {', '.join(channels)}")
        units = {}
        for bit in range(5):
            unit = elements.get(f"xmpu{code}_{bit}")
            into = elements.get(f"xmpa{code}_{bit}")
            if unit is None or into is None:
                problems.append(f"code {code} has no unit or switch for bit {bit}")
                continue
            units[bit] = int(unit[2].get("m", 1))
            if into[0][0] != node or into[0][2] != unit[0][0]:
                problems.append(f"bit {bit} of code {code} is not steered into {node}")
        if units and [units.get(bit, 0) for bit in range(5)] != [units.get(0, 0) * 2 ** bit for bit in range(5)]:
            problems.append(f"code {code} has units {units}, not binary")
    return problems


# THE DRAWN ATTEMPT

@pytest.fixture(scope="module")
def design():
    return cells(netlist_text())


def test_multiplier_pins_in_the_order_of_the_symbol(design):
    pins, elements = design["multiplier"]
    assert pins == PINS
    symbol = (ROOT / "xschem/multiplier.sym").read_text()
    assert [pin.lower() for pin in re.findall(r"^B 5 .*\{name=(\S+)", symbol, re.M)] == PINS


def test_only_kit_devices_and_own_cells(design):
    for cell, (pins, elements) in design.items():
        for name, (nodes, model, parameters) in elements.items():
            assert name.startswith("x") and model is not None, f"{name} in {cell} is not a kit device or own cell"
            if model in OWN_CELLS:
                assert "m" not in parameters, f"{name} in {cell} repeats an own cell with m="


def test_three_squarers(design):
    pins, elements = design["multiplier"]
    assert sorted(name for name, (nodes, model, parameters) in elements.items() if model == "ct_squarer") == ["xs1", "xs2", "xs3"]


def test_loop_devices_are_one_type_without_body_effect(design):
    pins, elements = squarer_devices(design)
    assert loop_problems(elements) == []


def test_loop_sources_hold_no_trim_element(design):
    pins, elements = squarer_devices(design)
    assert source_problems(pins, elements) == []
    assert not any(model == "rppd" for nodes, model, parameters in elements.values())


def test_loop_gates_sit_on_g(design):
    pins, elements = squarer_devices(design)
    assert elements["m1"][0][1] == elements["m4"][0][1] == "g"
    assert "g" in pins


def test_trim_codes_are_pins_that_reach_devices(design):
    pins, elements = design["multiplier"]
    assert trim_problems(pins, elements) == []


def test_schematics_are_what_their_generator_writes(tmp_path):
    result = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("multiplier.sch", "ct_squarer.sch", "ct_squarer.sym"):
        assert (tmp_path / name).read_text() == (FOLDER / name).read_text(), name
        assert "xschem/generator/study_current_trim.py" in (FOLDER / name).read_text()


# THE CHECKS ON BROKEN COPIES

def edited(old, new, extra=""):
    text = netlist_text()
    assert old in text, old
    text = text.replace(old, new, 1)
    if extra:
        text = text.replace("XCC d3 vss cap_cmim", f"{extra}\nXCC d3 vss cap_cmim", 1)
    return cells(text)


def test_body_effect_is_caught():
    pins, elements = squarer_devices(edited("XM2 vss a b b sg13_lv_pmos", "XM2 vss a b vdd sg13_lv_pmos"))
    assert loop_problems(elements) == ["m2 has its bulk on vdd and its source on b"]


def test_mixed_loop_types_are_caught():
    pins, elements = squarer_devices(edited("XM4 vss g c c sg13_lv_pmos", "XM4 vss g c c sg13_lv_nmos"))
    assert loop_problems(elements) == ["loop devices of types ['sg13_lv_nmos', 'sg13_lv_pmos']"]


def test_source_resistor_is_caught():
    pins, elements = squarer_devices(edited("XM1 vss g a a sg13_lv_pmos", "XM1 vss g as as sg13_lv_pmos",
                                            "XRT as a vss rppd w=0.5e-6 l=39.6e-6 m=1 b=3"))
    assert source_problems(pins, elements) == ["rt (rppd) touches the loop source as"]


def test_dac_branch_in_a_source_is_caught():
    pins, elements = squarer_devices(edited(".subckt ct_squarer vdd vss g refc ref4 out p",
                                            ".subckt ct_squarer vdd vss g refc ref4 out p t0",
                                            "XMPT c t0 vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1"))
    assert source_problems(pins, elements) == ["mpt (sg13_lv_pmos) touches the loop source c"]


def test_loop_source_on_a_pin_is_caught():
    pins, elements = squarer_devices(edited(".subckt ct_squarer vdd vss g refc ref4 out p",
                                            ".subckt ct_squarer vdd vss g refc ref4 out p b"))
    assert source_problems(pins, elements) == ["loop source b is a pin of the cell"]


def test_unconnected_bit_is_caught():
    text = netlist_text()
    text = re.sub(r"(?m)^X\S+ [^\n]*\bt1_3\b[^\n]*\n", "", text)
    pins, elements = cells(text)["multiplier"]
    assert trim_problems(pins, elements) == ["t1_3 reaches no device"]


def test_bit_on_a_channel_is_caught():
    pins, elements = edited("XMPB2_1 vss t2_1 sp2_1 vdd", "XMPB2_1 t2_1 t2_1 sp2_1 vdd")["multiplier"]
    assert trim_problems(pins, elements) == ["t2_1 reaches more than a gate of xmpb2_1"]


def test_units_off_binary_are_caught():
    pins, elements = edited("XMPU3_2 sp3_2 pv vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=4",
                            "XMPU3_2 sp3_2 pv vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=3")["multiplier"]
    assert trim_problems(pins, elements) == ["code 3 has units {0: 1, 1: 2, 2: 3, 3: 8, 4: 16}, not binary"]


def test_missing_netlist_fails_clearly(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "NETLIST", tmp_path / "multiplier.spice")
    with pytest.raises(pytest.fail.Exception, match="is missing; run make netlists"):
        netlist_text()
