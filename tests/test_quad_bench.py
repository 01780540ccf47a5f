import re
from string import Template

import pytest

from simulation import CASES, ROOT, ngspice, printed

NETLISTS = ROOT / "build/netlist/tb"
MODELS = re.compile(r"^\.lib cornerMOSlv\.lib \S+$", re.M)
CELL = re.compile(r"^\.subckt tlquad .*?^\.ends\n", re.M | re.S)


def deck(bench, law, edit=None):
    """The built bench deck around the ideal tlquad whose I2 carries the factor (1 + law)."""
    # The deck's own copy of the drawn cell is dropped, as the sign-off drops it.
    text, count = CELL.subn("", (NETLISTS / f"{bench}.spice").read_text())
    assert count == 1 and len(MODELS.findall(text)) == 1
    cell = Template((CASES / "tlquad_ideal.spice").read_text()).substitute(law=law) if law is not None else ""
    text = MODELS.sub(lambda match: cell, text)
    return edit(text) if edit else text


def figures(tmp_path, bench, law, edit=None):
    output = ngspice(deck(bench, law, edit), tmp_path)
    names = ("law_error_pct", "squarer_law_error_pct") if bench == "quad" else ("loop_error_pct",)
    return output, [printed(output, name) for name in names]


# LAW BENCH

TOP = "(i(Va) > 1e-6)"  # I1 at 1.2 uA
OUT = "(i(Vc) > 1e-6)"  # I4 from 1 uA to 1.2 uA


@pytest.mark.parametrize("law", [
    f"0.007 * {TOP} - 0.011 * {OUT}",
    f"-0.007 * {TOP} + 0.011 * {OUT}",
    f"0.011 * {TOP} - 0.007 * {OUT}",
    f"-0.011 * {TOP} + 0.007 * {OUT}",
])
def test_law_bench_takes_the_greatest_error_of_either_sign(tmp_path, law):
    output, (wide, narrow) = figures(tmp_path, "quad", law)
    assert wide == pytest.approx([1.1], abs=0.01) and narrow == pytest.approx([1.1], abs=0.01)


@pytest.mark.parametrize("law, expected", [
    ("0.03 * (i(Va) < 30e-9)", (3.0, 0.0)),  # 25 nA counts in the wide range only
    ("0.03 * (i(Va) > 30e-9) * (i(Va) < 40e-9)", (3.0, 3.0)),  # 34 nA counts in both
    ("0.03 * (i(Vc) > 1.21e-6)", (0.0, 0.0)),  # I4 past 1.2 uA is outside both
    ("0.03 * (i(Vc) > 1.19e-6) * (i(Vc) < 1.21e-6)", (3.0, 3.0)),
])
def test_law_bench_range_ends(tmp_path, law, expected):
    output, (wide, narrow) = figures(tmp_path, "quad", law)
    assert wide + narrow == pytest.approx(list(expected), abs=0.01)


@pytest.mark.parametrize("condition", [
    "(v(g) < 0.22) * (v(d1) < 0.05)",
    "(v(g) < 0.22) * (v(d1) > 0.05)",
    "(v(g) > 0.22) * (v(d1) < 0.05)",
    "(v(g) > 0.22) * (v(d1) > 0.05) * (v(d1) < 0.16)",
])
def test_law_bench_visits_every_bias_condition(tmp_path, condition):
    output, (wide, narrow) = figures(tmp_path, "quad", f"0.02 * {condition}")
    assert wide == pytest.approx([2.0], abs=0.01) and narrow == pytest.approx([2.0], abs=0.01)


def test_law_bench_refuses_a_short_sweep(tmp_path):
    output, (wide, narrow) = figures(tmp_path, "quad", "0", lambda text: text.replace("dc Vk 0 2915 1", "dc Vk 0 2000 1"))
    assert wide[0] >= 1000 and narrow[0] >= 1000


# MISMATCH BENCH

@pytest.mark.parametrize("law, expected", [("0.005", 0.5), ("-0.005", -0.5), ("0.0301", 3.01)])
def test_mismatch_bench_prints_the_signed_loop_error(tmp_path, law, expected):
    output, (loop,) = figures(tmp_path, "quad_mc", law)
    assert loop == pytest.approx([expected], abs=0.002)


# GARBLED DECKS

@pytest.mark.parametrize("bench", ["quad", "quad_mc"])
@pytest.mark.parametrize("garble", ["no cell", "no drain sense", "no supply parameter"])
def test_garbled_deck_gives_no_number(tmp_path, bench, garble):
    edits = {
        "no cell": None,
        "no drain sense": lambda text: re.sub(r"^Vd3 .*$", "", text, flags=re.M),
        "no supply parameter": lambda text: text.replace(".param vdd=1.2\n", ""),
    }
    output, values = figures(tmp_path, bench, None if garble == "no cell" else "0", edits[garble])
    assert re.search(r"\berror\b", output, re.I)
    assert all(value == [] for value in values)
