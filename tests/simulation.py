import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from conftest import ROOT

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = ROOT / "xschem/tb"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _unescape(value):
    if value.startswith('"') and value.endswith('"'):
        value = value[1:-1]
    return re.sub(r"\\(.)", r"\1", value)


def elements(schematic):
    """Attributes of each element of an xschem schematic, by element name."""
    text = Path(schematic).read_text()
    found = {}
    for start in re.finditer(r"^C \{[^}]*\} \S+ \S+ \S+ \S+ \{", text, re.M):
        index, depth, quoted = start.end(), 1, False
        while depth:
            char = text[index]
            if char == "\\":
                index += 2
                continue
            if char == '"':
                quoted = not quoted
            elif not quoted and char in "{}":
                depth += 1 if char == "{" else -1
            index += 1
        body = text[start.end():index - 1]
        attributes = {key: _unescape(value) for key, value in re.findall(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)', body)}
        found[attributes.get("name")] = attributes
    return found


def bench_deck(bench, cell, vdd, models="", drop=(), control=None):
    """Text of a deck with the sources and control block of an xschem bench, around the given cell."""
    parts = elements(BENCHES / f"{bench}.sch")
    control = (control or parts["CONTROL"]["value"]).replace(".control", ".control\nset num_threads=1", 1)
    text = Template((CASES / "mirror_bench.spice").read_text()).substitute(
        vdd=vdd, models=models, cell=cell, iin=parts["Iin"]["value"], hold=parts["Vhold"]["value"], control=control)
    kept = [line for line in text.splitlines() if not line.split() or line.split()[0] not in drop]
    return "\n".join(kept) + "\n"


def ideal_cell(law):
    return Template((CASES / "mirror12_ideal.spice").read_text()).substitute(law=law)


def kit_folder():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def ngspice(deck, folder, name="deck.spice", kit=False):
    """Output of ngspice -b on the deck text, run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit:
        shutil.copy(kit_folder() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        environment["PDK"] = "ihp-sg13g2"
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True)
    return result.stdout + result.stderr


def printed(output, name):
    return [float(value) for value in re.findall(rf"^{name} = ({NUMBER})\s*$", output, re.M)]


def mismatch_parameter(name):
    """A parameter of the kit's MOS mismatch library."""
    text = (kit_folder() / "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib").read_text()
    return float(re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M).group(1))


def seed_samples(run, seeds, workers=4):
    """The one figure that run(seed) prints for each seed; every seed must give one, and each its own."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, seeds))
    assert all(len(result) == 1 for result in results)
    samples = [result[0] for result in results]
    assert len(set(samples)) == len(seeds)
    return samples
