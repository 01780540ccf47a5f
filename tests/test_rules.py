import importlib.util
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from gauge_quad import kit, rules
from gauge_quad.rules import RuleError

from conftest import ROOT

SCRIPT = ROOT / "tests/cases/rules_cases.py"
_spec = importlib.util.spec_from_file_location("rules_cases", SCRIPT)
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

TIES = ("ntap", "ptap")
GARBLED = ["gauge_quad.group ptap", "gauge_quad.group nwell 1", "gauge_quad.group ptap one", "gauge_quad.grp ptap 1",
           "gauge_quad.group ptap \u00b2"]


def judged(path):
    return rules.check(path)[0]


def names(violations):
    return sorted(violation.rule for violation in violations)


def reported(violation):
    """The distance to the nearest tie that an LU.b violation gives, in um."""
    return float(re.search(r"([\d.]+) um from the nearest", violation.text).group(1))


def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "gauge_quad.rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# LATCH-UP

@pytest.mark.parametrize("distance, flagged", [(19.9, False), (20.0, False), (20.005, True), (20.1, True)])
def test_island_against_the_limit(tmp_path, distance, flagged):
    violations = judged(cases.island(tmp_path, distance))
    assert names(violations) == (["LU.b"] if flagged else [])
    if flagged:
        assert reported(violations[0]) == pytest.approx(distance, abs=0.0005)


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_nearest_tie_in_both_orders(tmp_path, distance, side):
    answers = []
    for order in ("near first", "far first"):
        violations = judged(cases.two_ties(tmp_path, distance, order, side))
        answers.append([(violation.rule, reported(violation)) for violation in violations])
    expected = [("LU.b", distance)] if distance > rules.LU_B else []
    assert answers == [expected, expected]


def test_straddling_bar_is_flagged_at_its_far_end(tmp_path):
    violations = judged(cases.straddling(tmp_path))
    assert names(violations) == ["LU.b"]
    assert reported(violations[0]) == pytest.approx(30.0, abs=0.0005)
    assert (violations[0].x, violations[0].y) == pytest.approx((31.0, 2.5))


def test_uncontacted_tie_is_no_tie(tmp_path):
    violations = judged(cases.uncontacted(tmp_path))
    assert names(violations) == ["LU.b"]
    assert "no substrate tie" in violations[0].text


def test_island_exactly_at_the_limit_off_axis(tmp_path):
    assert judged(cases.diagonal(tmp_path)) == []


def test_island_one_grid_step_past_the_limit_off_axis(tmp_path):
    violation, = judged(cases.diagonal(tmp_path, past=0.005))
    assert violation.rule == "LU.b"
    assert reported(violation) == pytest.approx(20.007, abs=0.0005)


def test_bar_between_two_ties_is_flagged(tmp_path):
    assert names(judged(cases.between_ties(tmp_path))) == ["LU.b"]


@pytest.mark.parametrize("implant, flagged", [("nSD", True), ("nSD.block", False)])
def test_only_the_block_layer_takes_activ_out_of_n_plus(tmp_path, implant, flagged):
    assert names(judged(cases.under_implant(tmp_path, implant))) == (["LU.b"] if flagged else [])


def test_bar_between_two_ties_reports_its_farthest_point(tmp_path):
    violation, = judged(cases.between_ties(tmp_path))
    assert reported(violation) == pytest.approx(30.0, abs=0.0005)
    assert (violation.x, violation.y) == pytest.approx((30.0, 0.5), abs=0.5)


# WIDE METAL

def metal(layer, wide, space, run, rule=None):
    return pytest.param(layer, wide, space, run, rule, id=f"{layer}-{wide}w-{space}s-{run}r")


WIDE_METAL = [
    metal("Metal1", 0.31, 0.22, 1.01),
    metal("Metal1", 0.31, 0.21, 1.01, "M1.e"),
    metal("Metal1", 0.29, 0.21, 1.01),
    metal("Metal1", 0.31, 0.21, 0.99),
    metal("Metal1", 0.31, 0.21, 1.00),
    metal("Metal1", 0.30, 0.21, 1.01),
    metal("Metal1", 0.305, 0.21, 1.01, "M1.e"),
    metal("Metal1", 0.31, 0.215, 1.01, "M1.e"),
    metal("Metal1", 0.31, 0.21, 1.005, "M1.e"),
    metal("Metal1", 10.01, 0.59, 10.01, "M1.f"),
    metal("Metal1", 9.99, 0.59, 10.01),
    metal("Metal1", 10.01, 0.59, 9.99),
    metal("Metal1", 10.01, 0.60, 10.01),
    *[metal(layer, wide, space, run, rule) for layer in ("Metal2", "Metal3", "Metal4", "Metal5")
      for wide, space, run, rule in ((0.40, 0.24, 1.01, None), (0.40, 0.23, 1.01, "Mn.e"), (0.38, 0.23, 1.01, None),
                                     (0.39, 0.23, 1.01, None), (0.395, 0.23, 1.01, "Mn.e"), (0.40, 0.23, 0.99, None))],
    metal("Metal2", 10.01, 0.59, 10.01, "Mn.f"),
    metal("Metal3", 10.01, 0.60, 10.01),
    metal("Metal3", 9.99, 0.59, 10.01),
    metal("TopMetal2", 5.01, 4.99, 50.01, "TM2.bR"),
    metal("TopMetal2", 5.01, 5.0, 50.01),
    metal("TopMetal2", 4.99, 4.99, 50.01),
    metal("TopMetal2", 5.01, 4.99, 49.99),
]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("layer, wide, space, run, rule", WIDE_METAL)
def test_wide_metal_space(tmp_path, layer, wide, space, run, rule, side):
    violations = judged(cases.metal_pair(tmp_path, layer, wide, space, run, side))
    assert [(violation.rule, violation.layer) for violation in violations] == ([(rule, layer)] if rule else [])
    if rule:
        assert f"space {space:.3f} um" in violations[0].text


def test_wide_metal_sides_mirror(tmp_path):
    left, = judged(cases.metal_pair(tmp_path, "Metal1", 0.31, 0.21, 1.01, "left"))
    right, = judged(cases.metal_pair(tmp_path, "Metal1", 0.31, 0.21, 1.01, "right"))
    assert (right.x, right.y, right.text) == (-left.x, left.y, left.text)


@pytest.mark.parametrize("run, rule", [(0.99, None), (1.01, "M1.e")])
@pytest.mark.parametrize("form", ["narrow short", "wide short", "offset"])
def test_run_is_the_overlap_whichever_line_is_short(tmp_path, form, run, rule):
    violations = judged(cases.metal_pair(tmp_path, "Metal1", 0.31, 0.21, run, form=form))
    assert names(violations) == ([rule] if rule else [])


@pytest.mark.parametrize("form", ["narrow short", "wide short", "offset"])
def test_reported_run_is_the_parallel_run(tmp_path, form):
    violation, = judged(cases.metal_pair(tmp_path, "Metal1", 0.31, 0.21, 1.01, form=form))
    assert "over a run of 1.010 um" in violation.text


@pytest.mark.parametrize("layer, width, space, run, rule", [
    ("Metal1", 0.5, 0.2, 5, "M1.e"), ("Metal3", 0.5, 0.22, 5, "Mn.e"), ("Metal1", 11, 0.5, 20, "M1.f"),
    ("TopMetal2", 6, 4, 60, "TM2.bR")])
def test_two_wide_lines_side_by_side(tmp_path, layer, width, space, run, rule):
    violations = judged(cases.two_wide(tmp_path, layer, width, space, run))
    assert rule in names(violations)


@pytest.mark.parametrize("case, space, flagged", [
    (cases.landings, 0.21, True), (cases.landings, 0.24, False), (cases.stepped, 0.2, True), (cases.stepped, 0.22, False)])
def test_run_adds_up_along_short_edges(tmp_path, case, space, flagged):
    assert names(judged(case(tmp_path, space))) == (["M1.e"] if flagged else [])


# GUARD RINGS

@pytest.mark.parametrize("tie", TIES)
def test_closed_ring_passes(tmp_path, tie):
    violations, found = rules.check(cases.ring_around_group(tmp_path, tie))
    assert violations == [] and found == 1


UNGUARDED = [cases.ring_with_gap, cases.wrong_ring, cases.no_ring, cases.group_partly_outside, cases.array_partly_outside]


@pytest.mark.parametrize("tie", TIES)
@pytest.mark.parametrize("case", UNGUARDED, ids=[case.__name__ for case in UNGUARDED])
def test_unguarded_group_is_flagged(tmp_path, case, tie):
    violations, found = rules.check(case(tmp_path, tie))
    assert found == 1
    assert [(violation.rule, violation.text) for violation in violations] == [
        ("ring", f"matched group 1 is not enclosed by a closed, contacted {tie} ring")]


@pytest.mark.parametrize("tie", TIES)
def test_ring_meeting_at_a_corner_is_open(tmp_path, tie):
    violations = judged(cases.ring_corner_touch(tmp_path, tie))
    assert [violation.text for violation in violations if violation.rule == "ring"] == [
        f"matched group 1 is not enclosed by a closed, contacted {tie} ring"]


@pytest.mark.parametrize("tie", TIES)
def test_ring_open_in_metal1_is_flagged(tmp_path, tie):
    violations = judged(cases.ring_metal_gap(tmp_path, tie))
    assert [violation.text for violation in violations] == [f"the {tie} ring around matched group 1 is open in Metal1"]


@pytest.mark.parametrize("tie", TIES)
def test_ring_with_a_tie_bar_across_passes(tmp_path, tie):
    violations, found = rules.check(cases.ring_with_bar(tmp_path, tie))
    assert violations == [] and found == 1


@pytest.mark.parametrize("tie", TIES)
def test_ring_shared_with_other_devices_is_not_the_groups_own(tmp_path, tie):
    violations = judged(cases.ring_shared(tmp_path, tie))
    assert [violation.text for violation in violations] == [f"the {tie} ring around matched group 1 holds other devices too"]


@pytest.mark.parametrize("tie", TIES)
def test_ring_without_contacts_is_flagged(tmp_path, tie):
    violations = judged(cases.ring_without_contacts(tmp_path, tie))
    assert [violation.rule for violation in violations if violation.rule == "ring"] == ["ring"]


@pytest.mark.parametrize("tie", TIES)
def test_gap_is_one_grid_step(tmp_path, tie):
    def activ(path):
        layout = db.Layout()
        layout.read(str(path))
        return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*cases.LAYERS["Activ"]))).merged()

    closed, gapped = activ(cases.ring_around_group(tmp_path, tie)), activ(cases.ring_with_gap(tmp_path, tie))
    slot = closed - gapped
    assert slot.count() == 1 and slot.bbox().width() == 5 and slot.bbox().height() == kit.um(cases.guard.RING_WIDTH)


# ERROR INPUTS

def missing(folder):
    return folder / "missing.gds"


BROKEN = [
    pytest.param(missing, "no layout file", id="missing"),
    pytest.param(cases.empty_top, "is empty", id="empty_top"),
    pytest.param(cases.no_cell, "no top cell", id="no_cell"),
    pytest.param(cases.two_tops, "2 top cells", id="two_tops"),
    pytest.param(cases.truncated, "cannot read", id="truncated"),
    *[pytest.param(lambda folder, value=value: cases.garbled_mark(folder, value), "garbled group mark", id=f"garbled {value}")
      for value in GARBLED],
    pytest.param(cases.marked_elsewhere, "under attribute 2", id="marked_elsewhere"),
    pytest.param(cases.foreign_layers, "none of the layers", id="foreign_layers"),
]


@pytest.mark.parametrize("make, message", BROKEN)
def test_broken_input_raises(tmp_path, make, message):
    with pytest.raises(RuleError, match=message):
        rules.check(make(tmp_path))


def test_unknown_layer_map_raises(tmp_path):
    with pytest.raises(RuleError, match="unknown layer map 'nokit'"):
        rules.check(cases.island(tmp_path, 10), "nokit")


@pytest.mark.parametrize("make, message", BROKEN)
def test_cli_stops_on_broken_input(tmp_path, make, message):
    result = cli(make(tmp_path))
    assert result.returncode == 2
    assert result.stderr.startswith("error: ") and message in result.stderr
    assert not re.search(r"\bviolations\b", result.stdout)


def test_cli_stops_on_unknown_layer_map(tmp_path):
    result = cli(cases.island(tmp_path, 10), "--map", "nokit")
    assert result.returncode == 2
    assert "unknown layer map 'nokit'" in result.stderr
    assert result.stdout == ""


def test_cli_error_after_a_clean_file_gives_no_total(tmp_path):
    clean = cases.island(tmp_path, 10)
    result = cli(clean, missing(tmp_path))
    assert result.returncode == 2
    assert result.stdout.splitlines() == [f"{clean}: 0 violations, 0 matched groups"]


# COMMAND LINE

def test_cli_clean_file(tmp_path):
    path = cases.ring_around_group(tmp_path, "ptap")
    result = cli(path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [f"{path}: 0 violations, 1 matched groups", "0 violations"]


def test_cli_lists_each_violation(tmp_path):
    path = cases.metal_pair(tmp_path, "Metal1", 0.31, 0.21, 1.01)
    result = cli(path)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    assert re.fullmatch(re.escape(f"{path}: M1.e Metal1 at (") + r"-?\d+\.\d{3}, -?\d+\.\d{3}\) um: space 0\.210 um .*",
                        lines[0])
    assert lines[1:] == [f"{path}: 1 violations, 0 matched groups", "1 violations"]


def test_cli_totals_several_files(tmp_path):
    paths = [cases.ring_around_group(tmp_path, "ntap"), cases.island(tmp_path, 20.1), cases.ring_with_gap(tmp_path, "ptap")]
    result = cli(*paths)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert [line for line in lines if line.endswith("matched groups")] == [
        f"{paths[0]}: 0 violations, 1 matched groups",
        f"{paths[1]}: 1 violations, 0 matched groups",
        f"{paths[2]}: 1 violations, 1 matched groups",
    ]
    assert any(line.startswith(f"{paths[1]}: LU.b Activ at ") for line in lines)
    assert any(line.startswith(f"{paths[2]}: ring Activ at ") for line in lines)
    assert lines[-1] == "2 violations"


def test_cli_top_picks_one_of_two(tmp_path):
    path = cases.two_tops(tmp_path)
    assert cli(path, "--top", "first").returncode == 0
    result = cli(path, "--top", "third")
    assert result.returncode == 2 and "no cell third" in result.stderr


def test_cases_script_writes_every_case(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = [Path(line) for line in result.stdout.splitlines()]
    assert len(written) == len(set(written)) > 50
    assert all(path.parent == tmp_path and path.stat().st_size > 0 for path in written)
    assert {"deck_agreement.gds", "ring_gap_ptap.gds", "garbled_ptap.gds"} <= {path.name for path in written}


# KIT DECK
# The deck runs every FEOL and BEOL table whatever tables says, and then stops on derivations that
# only the main table makes, so no_feol and no_beol are passed to hold it to the two tables.

DECK_OPTIONS = {
    "run_mode": "flat",
    "tables": "metal1 latchup",
    "no_offgrid": "true",
    "no_angle": "true",
    "no_feol": "true",
    "no_beol": "true",
    "no_pin": "true",
    "no_forbidden": "true",
}


def kit_deck(path, top, folder):
    """Categories of the kit deck's report, and the bounding box in um of each item by category."""
    binary = shutil.which("klayout")
    assert binary is not None, "klayout is not on PATH, so the kit's DRC deck cannot run"
    deck = kit.root() / "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
    assert deck.is_file(), f"the kit's DRC deck {deck} is missing"
    report, log = folder / f"{path.stem}.lyrdb", folder / f"{path.stem}.log"
    options = {"input": path, "report": report, "topcell": top, "log": log, **DECK_OPTIONS}
    command = [binary, "-b", "-r", str(deck)]
    for name, value in options.items():
        command += ["-rd", f"{name}={value}"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert report.is_file(), f"the deck wrote no report {report}"

    database = ElementTree.parse(report).getroot()
    categories = {category.findtext("name") for category in database.find("categories").iter("category")}
    items = {}
    for item in database.find("items").iter("item"):
        values = " ".join(value.text for value in item.iter("value"))
        numbers = [float(number) for number in re.findall(r"-?\d+(?:\.\d+)?", values)]
        box = (min(numbers[0::2]), min(numbers[1::2]), max(numbers[0::2]), max(numbers[1::2]))
        items.setdefault(item.findtext("category").strip("'"), []).append(box)
    return categories, items


def test_kit_deck_agrees_on_m1e_and_lub(tmp_path):
    path = cases.deck_agreement(tmp_path)
    categories, items = kit_deck(path, "agreement", tmp_path)
    assert {"M1.e", "LU.b"} <= categories
    assert {rule: len(boxes) for rule, boxes in items.items()} == {"M1.e": 1, "LU.b": 1}

    violations = judged(path)
    assert names(violations) == ["LU.b", "M1.e"]
    for violation in violations:
        (left, bottom, right, top), = items[violation.rule]
        assert left - 0.001 <= violation.x <= right + 0.001 and bottom - 0.001 <= violation.y <= top + 0.001


def test_kit_deck_misses_what_the_own_check_flags(tmp_path):
    path = cases.deck_differences(tmp_path)
    categories, items = kit_deck(path, "differences", tmp_path)
    assert "LU.b" in categories

    # The kit flags only N+ polygons that miss its sized ties altogether, takes any ptap as a tie,
    # contacted or not, and sizes ties in 0.5 um octagon steps that reach 21.6 um at 22.5 degrees.
    assert items == {}
    violations = judged(path)
    assert [(violation.rule, round(violation.x, 3), round(violation.y, 3)) for violation in violations] == [
        ("LU.b", 31.0, 2.5), ("LU.b", 106.0, 2.5), ("LU.b", 220.9, 9.54)]
