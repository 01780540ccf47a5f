import re
import tempfile

from netlists import subcircuit
from simulation import CASES, ROOT, ngspice
from squarer_runs import MODELS, MissingFigure, conditions, figures, models

DECKS = ROOT / "build/netlist/tb"
NETLIST = ROOT / "build/netlist/multiplier.spice"
STAND_IN = CASES / "multiplier_ideal.spice"
PINS = ["vdd", "vss", "ib", "ix", "iy", *(f"t{squarer}_{bit}" for squarer in (1, 2, 3) for bit in range(5)), "iout"]
CODES = ["trim_code1", "trim_code2", "trim_code3", "saturated"]
FIGURES = {
    "dc": CODES + ["nonlinearity_untrimmed_pct", "nonlinearity_pct", "supply_current_ua"],
    "dc_mc": CODES + ["nonlinearity_untrimmed_pct", "nonlinearity_pct", "supply_current_ua"],
    "offset": CODES + ["offset_untrimmed_na", "offset_na"],
    "dc_ib": CODES + ["nonlinearity_pct", "supply_current_ua"],
    "ac": CODES + ["case1_bandwidth_mhz", "case1_peaking_db", "bandwidth_mhz", "peaking_db"],
    "ac_inputs": CODES + [f"case{k}_{name}" for k in range(1, 5) for name in ("bandwidth_mhz", "peaking_db")] + ["bandwidth_mhz", "peaking_db"],
    "thd": CODES + ["case1_thd_pct", "case2_thd_pct", "thd_pct"],
    "thd_ib": CODES + [f"case{k}_thd_pct" for k in range(1, 7)] + ["thd_pct"],
    "noise": ["noise_zero_pa_rthz", "noise_full_pa_rthz", "noise_pa_rthz"],
}
FAILED = 1e6  # what a static bench prints for a figure whose trim search failed
STATIC = ("dc", "dc_mc", "offset", "dc_ib")
DYNAMIC = ("ac", "ac_inputs", "thd", "thd_ib")  # these leave a figure unprinted when their search fails


def stand_in(**values):
    """The behavioural multiplier, with the given subcircuit parameters in place of its defaults."""
    text = STAND_IN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^(\+.*\s){name}=\S+", rf"\g<1>{name}={value}", text)
        if count != 1:
            raise KeyError(f"the stand-in has no parameter {name}")
    return text


def real_cell(netlist=NETLIST):
    """The schematic netlist of the multiplier as a subcircuit."""
    return subcircuit(netlist, "multiplier", PINS)


def deck(bench, cell, vdd=1.2, temp=27, ib=None, models="", edit=None):
    """A bench's netlist with its own cells and models taken out, the given cell put in and the conditions set.

    The conditions come last, as signoff sets them, so that a deck which held on to its own would be caught.
    """
    text = (DECKS / f"{bench}.spice").read_text()
    text = re.sub(r"(?ms)^\.subckt .*?^\.ends\s*$", "", text)
    text = re.sub(r"(?m)^\.(lib|end)\b.*$", "", text)
    if edit:
        text = edit(text)
    conditions = [f".temp {temp}", f".param vdd={vdd}"] + ([f".param ib={ib}"] if ib is not None else [])
    return "\n".join([text.rstrip(), *conditions, models, cell, ".end", ""])


def corner_deck(bench, corner, cell=None, seed=None, ib=None, edit=None):
    """A bench's deck on the real multiplier, or on the given cell, at a corner of the limits file."""
    entry = conditions(corner)
    lines = [re.sub(r"(?m)^\.temp .*$", "", models(corner, mismatch=seed is not None)).strip()]
    lines.append(f".lib {MODELS}/cornerRES.lib res_{entry.get('res', 'typ')}" + ("_mismatch" if seed is not None else ""))
    if seed is not None:
        lines.append(f".option seed={seed}")
    return deck(bench, cell or real_cell(), vdd=entry["vdd"], temp=entry["temp"], ib=ib, models="\n".join(lines), edit=edit)


def simulate(text, folder=None, kit=False):
    """ngspice's output for a deck, run in folder or in a scratch folder."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="multiplier_") as scratch:
            return ngspice(text, scratch, kit=kit)
    return ngspice(text, folder, kit=kit)


def errors(output):
    return [line for line in output.splitlines() if re.search(r"^\s*(error|fatal)\b|^Warning from checkvalid", line, re.I)]


def run(bench, text, folder=None, kit=False):
    """The figures of one run of a bench's deck. A run with an error in its log has no figures."""
    output = simulate(text, folder, kit)
    if found := errors(output):
        raise MissingFigure(f"{bench}: {found[0]}\n{output[-3000:]}")
    return figures(output, FIGURES[bench])
