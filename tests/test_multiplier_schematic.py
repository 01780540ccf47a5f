import re
import subprocess
import sys

import pytest

from conftest import ROOT

NETLISTS = ROOT / "build/netlist"
SYMBOLS = ROOT / "xschem"
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
OWN_CELLS = {"multiplier", "squarer_t", "mirror12"}
PINS = (["vdd", "vss", "ib", "ix", "iy"] + [f"t{k}_{bit}" for k in (1, 2, 3) for bit in range(5)] + ["iout"])
LOOP = ("m1", "m2", "m3", "m4")
DUMMIES = ("mda", "mdb", "mdc")


def netlist(name):
    """A netlist of build/netlist with every cell's .subckt and .ends lines in force."""
    path = NETLISTS / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make netlists")
    return re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", path.read_text(), flags=re.M)


def cells(text):
    """Pins and elements of every .subckt in a netlist, names in lower case.

    An element is (name, nodes, model, parameters), its model being the kit's or one of the own cells.
    """
    found = {}
    for match in re.finditer(r"^\.subckt (\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        elements = []
        for line in match.group(3).splitlines():
            if not line.strip() or line.startswith("*"):
                continue
            words = line.lower().split()
            models = [index for index, word in enumerate(words) if word in KIT_MODELS | OWN_CELLS]
            if not models:
                elements.append((words[0], words[1:], None, {}))
                continue
            index = models[0]
            parameters = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
            elements.append((words[0], words[1:index], words[index], parameters))
        found[match.group(1).lower()] = (match.group(2).lower().split(), elements)
    return found


def symbol_pins(name):
    text = (SYMBOLS / f"{name}.sym").read_text()
    return [pin.lower() for pin in re.findall(r"^B 5 .*\{name=(\S+)", text, re.M)]


@pytest.fixture(scope="module")
def design():
    return cells(netlist("multiplier"))


@pytest.fixture(scope="module")
def squarer(design):
    pins, elements = design["squarer_t"]
    return pins, {name[1:]: (nodes, model, parameters) for name, nodes, model, parameters in elements}


# PINS

def test_multiplier_pins_follow_the_symbol(design):
    pins, elements = design["multiplier"]
    assert pins == symbol_pins("multiplier") == PINS


def test_squarer_pins_follow_the_symbol(design):
    pins, elements = design["squarer_t"]
    assert pins == symbol_pins("squarer_t")


def test_own_squarer_netlist_matches_the_one_in_the_multiplier(design):
    own = cells(netlist("squarer_t"))["squarer_t"]
    assert own[0] == design["squarer_t"][0]
    assert sorted(own[1]) == sorted(design["squarer_t"][1])


def test_trim_bits_are_pins_of_each_squarer(design):
    top_pins, elements = design["multiplier"]
    squarer_pins = design["squarer_t"][0]
    bits = [pin for pin in squarer_pins if re.fullmatch(r"t\d", pin)]
    assert bits == [f"t{bit}" for bit in range(5)]
    instances = [(nodes, model) for name, nodes, model, parameters in elements if model == "squarer_t"]
    assert len(instances) == 3
    wired = {tuple(nodes[squarer_pins.index(bit)] for bit in bits) for nodes, model in instances}
    assert wired == {tuple(f"t{k}_{bit}" for bit in range(5)) for k in (1, 2, 3)}
    assert set().union(*wired) <= set(top_pins)


# DEVICES

def test_only_kit_devices_and_own_cells(design):
    for cell, (pins, elements) in design.items():
        for name, nodes, model, parameters in elements:
            assert name.startswith("x") and model is not None, f"{name} in {cell} is not a kit device or own cell"
            if model in OWN_CELLS:
                assert "m" not in parameters, f"{name} in {cell} repeats an own cell with m="


def test_every_loop_device_is_a_low_voltage_pmos(squarer):
    pins, elements = squarer
    for name in LOOP:
        assert elements[name][1] == "sg13_lv_pmos"


def test_every_loop_device_has_its_bulk_on_its_source(squarer):
    pins, elements = squarer
    for name in LOOP:
        drain, gate, source, bulk = elements[name][0]
        assert bulk == source, f"{name} has its bulk on {bulk} and its source on {source}"
    sources = [elements[name][0][2] for name in LOOP]
    assert sources[1] == sources[2] and len({sources[0], sources[1], sources[3]}) == 3


def test_loop_sources_hold_only_loop_devices_feeds_and_dummies(squarer):
    pins, elements = squarer
    sources = {elements[name][0][2] for name in LOOP}
    feeds = {"mc1", "mc2", "mb1", "mf"}
    for name, (nodes, model, parameters) in elements.items():
        touching = sources & set(nodes)
        if not touching:
            continue
        assert model in ("sg13_lv_pmos",), f"{name} ({model}) touches the loop source {touching}"
        assert name in LOOP + DUMMIES or name in feeds, f"{name} touches the loop source {touching}"
        if name in feeds:
            drain, gate, source, bulk = nodes
            assert source == bulk == "vdd" and drain in sources
        if name in DUMMIES:
            assert len(set(nodes)) == 1


def test_trim_resistor_feeds_one_loop_gate_from_g(squarer):
    pins, elements = squarer
    resistors = [(name, nodes) for name, (nodes, model, parameters) in elements.items() if model == "rppd"]
    assert len(resistors) == 1
    name, (plus, minus, body) = resistors[0]
    assert body == "vss" and "g" in (plus, minus)
    lead = minus if plus == "g" else plus
    gates = [loop for loop in LOOP if elements[loop][0][1] == lead]
    assert gates in (["m1"], ["m4"])
    for other, (nodes, model, parameters) in elements.items():
        if other in LOOP:
            assert lead not in (nodes[0], nodes[2], nodes[3]), f"the trim lead reaches a source or drain of {other}"
    # The other loop gate sits on g itself, so the code moves one gate against the other.
    remaining = [loop for loop in ("m1", "m4") if loop not in gates]
    assert elements[remaining[0]][0][1] == "g"


def test_trim_units_are_binary(squarer):
    pins, elements = squarer
    units = sorted(int(parameters["m"]) for name, (nodes, model, parameters) in elements.items()
                   if model == "sg13_lv_pmos" and nodes[1] == "pu" and re.fullmatch(r"mpu\d", name))
    assert units == [1, 2, 4, 8, 16]


def test_trim_bits_drive_gates_only(squarer):
    pins, elements = squarer
    for bit in range(5):
        for name, (nodes, model, parameters) in elements.items():
            if model in ("sg13_lv_nmos", "sg13_lv_pmos") and f"t{bit}" in nodes:
                assert nodes[1] == f"t{bit}" and nodes.count(f"t{bit}") == 1, f"t{bit} reaches a channel of {name}"


def test_schematics_are_what_their_generator_writes(tmp_path):
    generator = ROOT / "xschem/generator/multiplier.py"
    result = subprocess.run([sys.executable, str(generator), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("multiplier.sch", "squarer_t.sch", "squarer_t.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name
