import math
import re
import tempfile
import tomllib
from pathlib import Path
from string import Template

from netlists import subcircuit
from simulation import CASES, ROOT, kit_folder, ngspice, printed, seed_samples

NETLIST = ROOT / "build/netlist/squarer_a.spice"
LIMITS = ROOT / "signoff/multiplier.limits.toml"
MODELS = kit_folder() / "libs.tech/ngspice/models"
PINS = ["vdd", "vss", "g", "refc", "ref4", "out"]
IB = 200e-9
IC = 2 * math.sqrt(2) * IB
INPUTS = (-400e-9, 0.0, 400e-9)
QUAD = ("m1", "m2", "m3", "m4")


class MissingFigure(RuntimeError):
    """A figure that a run did not print exactly once as a finite number."""


def law(u):
    """The ideal class-A output, (u + IC)^2/(4*IB)."""
    return (u + IC) ** 2 / (4 * IB)


def conditions(corner):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    return corners[corner]


def models(corner, mismatch=False):
    """Model libraries and temperature of a corner of the multiplier's limits file."""
    entry = conditions(corner)
    mos = f"mos_{entry['process']}" + ("_mismatch" if mismatch else "")
    cap = f"cap_{entry.get('cap', 'typ')}"
    return f".lib {MODELS}/cornerMOSlv.lib {mos}\n.lib {MODELS}/cornerCAP.lib {cap}\n.temp {entry['temp']}"


def cell():
    """The schematic netlist of squarer_a as a subcircuit."""
    return subcircuit(NETLIST, "squarer_a", PINS)


def devices():
    """Instance name and model of every kit transistor in the cell, lower case as ngspice keeps them."""
    return [(name.lower(), model) for name, model in re.findall(r"^X(\S+) .* (sg13_lv_[np]mos) ", cell(), re.M)]


def deck(name, corner, mismatch=False, edit=None, **values):
    """Text of the squarer_a deck of that name at a corner; values override the cell and the models."""
    vdd = conditions(corner)["vdd"]
    values = dict(dict(models=models(corner, mismatch), cell=cell(), vdd=vdd, hold=vdd / 2), **values)
    text = Template((CASES / f"squarer_a_{name}.spice").read_text()).substitute(values)
    return edit(text) if edit else text


def figures(output, names):
    """The named figures of a run, each printed exactly once as a finite number."""
    found = {}
    for name in names:
        values = printed(output, re.escape(name))
        if len(values) != 1 or not math.isfinite(values[0]):
            raise MissingFigure(f"{name} printed as {values}\n{output[-3000:]}")
        found[name] = values[0]
    return found


def run(text, folder, names):
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="squarer_a_") as scratch:
            return figures(ngspice(text, scratch, kit=True), names)
    return figures(ngspice(text, folder, kit=True), names)


# SUPPLY AND LAW

def supply(corner="tt", folder=None, edit=None):
    """Supply draw over u from -400 nA to +400 nA in 20 nA steps, and the output against the law.

    The draw is -i(Vdd) in A, the greatest over the sweep and at u = 0. The ideal sinks on refc and
    ref4 are not fed from vdd, so only the cell's own branches, reference diodes included, count.
    The output is in A at u = -400 nA, 0 and +400 nA, and the law error is out/law(u) - 1 there.
    """
    text = deck("supply", corner, edit=edit, ic=f"{IC:.9e}", low=f"{IC - 400e-9:.9e}", high=f"{IC + 400e-9:.9e}")
    found = run(text, folder, ["points", "supply_worst", "supply_zero", "output_low", "output_zero", "output_high"])
    if found["points"] != 41:
        raise MissingFigure(f"the sweep has {found['points']:.0f} points, not 41")
    output = dict(zip(INPUTS, (found["output_low"], found["output_zero"], found["output_high"])))
    return dict(
        supply_worst=found["supply_worst"],
        supply_zero=found["supply_zero"],
        output=output,
        law_error={u: output[u] / law(u) - 1 for u in INPUTS},
    )


# OFFSET

def offset(seeds=range(1, 41), corner="tt", folder=None, edit=None):
    """Output current at u = 0 on each mismatch seed, in A, in the order of the seeds."""
    def sample(seed):
        text = deck("offset", corner, mismatch=True, edit=edit, ic=f"{IC:.9e}", seed=seed)
        where = None if folder is None else Path(folder) / f"seed{seed}"
        return [run(text, where, ["output_zero"])["output_zero"]]

    return seed_samples(sample, list(seeds))


# TWO PATHS

def two_path_ac(corner="tt", folder=None, edit=None):
    """AC response of the Ix path, squarer 3 at u = +200 nA less squarer 1 at u = 0.

    Returns the low-frequency |H| at 1 kHz, its -3 dB frequency in Hz and its peaking in dB above
    the low-frequency value, and each squarer's own low-frequency gain and -3 dB frequency.
    """
    text = deck("ac", corner, edit=edit, ic3=f"{IC + 200e-9:.9e}", ic1=f"{IC:.9e}")
    names = ["path_low", "path_f3db", "path_peaking_db", "three_low", "three_f3db", "one_low", "one_f3db"]
    found = run(text, folder, names)
    return dict(
        low=found["path_low"],
        f3db=found["path_f3db"],
        peaking_db=found["path_peaking_db"],
        squarer3=dict(low=found["three_low"], f3db=found["three_f3db"]),
        squarer1=dict(low=found["one_low"], f3db=found["one_f3db"]),
    )


# NOISE

def noise(corner="tt", folder=None, edit=None):
    """Output current noise density at u = 0 at 10 kHz and 1 MHz, in A/sqrt(Hz).

    Also returns each transistor's share at both frequencies, and the share of the quad M1 to M4
    alone, as ngspice splits the output noise.
    """
    parts = devices()
    lines = []
    for name, model in parts:
        lines.append(f"let part = onoise_n.xdut.x{name}.n{model}")
        lines.append(f"let part_{name}_low = part[0]\nlet part_{name}_high = part[20]")
        lines.append(f"print part_{name}_low part_{name}_high")
    text = deck("noise", corner, edit=edit, ic=f"{IC:.9e}", contributions="\n".join(lines))
    names = ["frequency_low", "frequency_high", "noise_low", "noise_high"]
    names += [f"part_{name}_{end}" for name, model in parts for end in ("low", "high")]
    found = run(text, folder, names)
    if not (math.isclose(found["frequency_low"], 1e4, rel_tol=1e-6) and math.isclose(found["frequency_high"], 1e6, rel_tol=1e-6)):
        raise MissingFigure(f"noise read at {found['frequency_low']} Hz and {found['frequency_high']} Hz")

    result = dict(noise_10k=found["noise_low"], noise_1meg=found["noise_high"])
    for end, key in (("low", "10k"), ("high", "1meg")):
        shares = {name: found[f"part_{name}_{end}"] for name, model in parts}
        # The shares must make up the whole, so that a device missing from the list cannot pass.
        if not math.isclose(math.hypot(*shares.values()), found[f"noise_{end}"], rel_tol=1e-3):
            raise MissingFigure(f"the device shares at {key} do not add up to the output noise")
        result[f"parts_{key}"] = dict(sorted(shares.items(), key=lambda item: -item[1]))
        result[f"quad_{key}"] = math.hypot(*(shares[name] for name in QUAD))
    return result


# OPERATING POINT

def operating_point(u=0.0, corner="tt", folder=None, edit=None):
    """Node voltages in V, and each transistor's drain current in A and headroom in V, at input u in A.

    The headroom is the model's vsat, |VDS| less the saturation voltage. The lower devices of the
    MS stacks work below saturation by design, so only the upper device of a stack is a copy's headroom.
    """
    parts = devices()
    saves, prints = [], []
    for name, model in parts:
        device = f"@n.xdut.x{name}.n{model}"
        saves += [f"{device}[vsat]", f"{device}[ids]"]
        prints.append(f"let headroom_{name} = {device}[vsat]\nlet current_{name} = {device}[ids]")
        prints.append(f"print headroom_{name} current_{name}")
    text = deck("op", corner, edit=edit, ic=f"{IC + u:.9e}", saves=" ".join(saves), prints="\n".join(prints))
    nodes = ["node_a", "node_b", "node_c", "node_d3", "node_nd", "node_p"]
    names = nodes + ["output"] + [f"{kind}_{name}" for name, model in parts for kind in ("headroom", "current")]
    found = run(text, folder, names)
    return dict(
        nodes={name[5:]: found[name] for name in nodes},
        output=found["output"],
        headroom={name: found[f"headroom_{name}"] for name, model in parts},
        current={name: found[f"current_{name}"] for name, model in parts},
    )


# LOOP

def loop_gain(u=0.0, corner="tt", folder=None, edit=None):
    """Gain and phase margin of the squarer's loop, broken at the gate of MN, at input u in A.

    The loop closes through a 1 GH inductor for the operating point and is driven through a 1 F
    capacitor, so the gain is -v(d3)/v(loop_gate). Returns the gain in dB at 10 Hz, the unity-gain
    frequency in Hz and the phase margin in degrees.
    """
    text, count = re.subn(r"^(XMN \S+) d3 ", r"\1 loop_gate ", cell(), flags=re.M)
    if count != 1:
        raise RuntimeError("the gate of MN is not on d3")
    text = text.replace(".ends", "Lbreak d3 loop_gate 1e9\nCbreak loop_gate loop_inject 1\nVinject loop_inject 0 0 ac 1\n.ends")
    text = deck("loop", corner, edit=edit, cell=text, ic=f"{IC + u:.9e}")
    found = run(text, folder, ["loop_gain_db", "loop_phase_low", "loop_unity", "loop_margin"])
    if abs(found["loop_phase_low"]) > 10:
        raise MissingFigure(f"the loop's phase starts at {found['loop_phase_low']} degrees, so it is not negative feedback")
    return dict(gain_db=found["loop_gain_db"], unity=found["loop_unity"], margin=found["loop_margin"])
