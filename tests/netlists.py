import re
from pathlib import Path

import pytest

KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def netlist(path):
    """A netlist written by xschem, with the .subckt and .ends lines of its top cell in force."""
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make netlists")
    return uncomment(path.read_text())


COMMENTED = re.compile(r"^\*\*(\.subckt|\.ends)", re.M)


def uncomment(text):
    return COMMENTED.sub(r"\1", text)


def subcircuit(path, name, pins):
    """The schematic netlist of a cell as a subcircuit to put into a deck, without its .end line.

    xschem leaves the top cell's .subckt and .ends lines commented. A netlist that is missing, holds
    another cell or other pins, or has not exactly those two lines commented is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} is missing: run make netlists")
    text, count = COMMENTED.subn(r"\1", path.read_text())
    header = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    if count != 2 or header is None or header.group(1).split() != list(pins):
        raise RuntimeError(f"{path} is not the {name} cell with pins {' '.join(pins)}")
    return re.sub(r"^\.end\s*$", "", text, flags=re.M)


def cells(text, own):
    """Pins and elements of every .subckt, names in lower case.

    An element is (name, nodes, model, parameters), its model being the kit's, one of the own cells
    or None.
    """
    found = {}
    for match in re.finditer(r"^\.subckt (\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        elements = []
        for line in match.group(3).splitlines():
            if not line.strip() or line.startswith("*"):
                continue
            words = line.lower().split()
            models = [index for index, word in enumerate(words) if word in KIT_MODELS | set(own)]
            if not models:
                elements.append((words[0], words[1:], None, {}))
                continue
            index = models[0]
            parameters = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
            elements.append((words[0], words[1:index], words[index], parameters))
        found[match.group(1).lower()] = (match.group(2).lower().split(), elements)
    return found


def symbol_pins(path):
    """The pin names of an xschem symbol, in the order of its pin boxes."""
    text = Path(path).read_text()
    return [pin.lower() for pin in re.findall(r"^B 5 .*\{name=(\S+)", text, re.M)]
