import importlib.util

import pytest

from conftest import ROOT

SCRIPT = ROOT / "doc/study/table.py"
spec = importlib.util.spec_from_file_location("study_table", SCRIPT)
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

ROWS = [("supply_current", None, 3.0, "uA", False), ("bandwidth", 1.0, None, "MHz", False),
        ("output_offset", -8.0, 8.0, "nA", False)]


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def full(path, supply=(2.0,), bandwidth=(1.5,), offset=(-1.0, 1.0)):
    lines = []
    for corner in table.CORNERS:
        lines += [f"supply_current,{corner},{value},uA,schematic" for value in supply]
        lines += [f"bandwidth,{corner} ib=1.6e-07,{value},MHz,schematic" for value in bandwidth]
        lines += [f'output_offset,"{corner}, 3sigma of 40 samples",{value},nA,schematic' for value in offset]
    return write(path, lines)


def cells(tmp_path, **values):
    figures = table.load(full(tmp_path / "run.csv", **values))
    return {name: table.cell(figures, name, "tt", minimum, maximum) for name, minimum, maximum, _, _ in ROWS}


# WORST OF SEVERAL FIGURES

@pytest.mark.parametrize("order", [(2.0, 2.5), (2.5, 2.0)], ids=["rising", "falling"])
def test_upper_bound_takes_the_greatest(tmp_path, order):
    assert cells(tmp_path, supply=order)["supply_current"] == "2.5"


@pytest.mark.parametrize("order", [(1.5, 1.2), (1.2, 1.5)], ids=["falling", "rising"])
def test_lower_bound_takes_the_least(tmp_path, order):
    assert cells(tmp_path, bandwidth=order)["bandwidth"] == "1.2"


@pytest.mark.parametrize("order", [(-9.0, 2.0), (2.0, -9.0)], ids=["low-first", "high-first"])
def test_two_bounds_take_both_ends(tmp_path, order):
    assert cells(tmp_path, offset=order)["output_offset"] == "**-9 to 2**"


# LIMITS

@pytest.mark.parametrize("value, missed", [(3.001, True), (2.999, False)])
def test_just_past_an_upper_bound(tmp_path, value, missed):
    assert cells(tmp_path, supply=(value,))["supply_current"].startswith("**") == missed


@pytest.mark.parametrize("value, missed", [(0.999, True), (1.001, False)])
def test_just_past_a_lower_bound(tmp_path, value, missed):
    assert cells(tmp_path, bandwidth=(value,))["bandwidth"].startswith("**") == missed


@pytest.mark.parametrize("offset, missed", [((-8.01, 0.0), True), ((0.0, 8.01), True), ((-7.99, 7.99), False)])
def test_just_past_either_bound(tmp_path, offset, missed):
    assert cells(tmp_path, offset=offset)["output_offset"].startswith("**") == missed


# MISSING AND GARBLED RUNS

def test_missing_corner_fails(tmp_path):
    path = full(tmp_path / "run.csv")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("bandwidth,ff_hot")))
    with pytest.raises(table.StudyError, match="bandwidth at ff_hot"):
        table.table([("run", "run", table.load(path))], ROWS)


@pytest.mark.parametrize("value", ["", "n/a", "nan", "inf"])
def test_garbled_figure_fails(tmp_path, value):
    path = write(tmp_path / "run.csv", [f"supply_current,tt,{value},uA,schematic"])
    with pytest.raises(table.StudyError):
        table.load(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(table.StudyError, match="no such run"):
        table.load(tmp_path / "absent.csv")


def test_file_that_is_not_a_values_csv_fails(tmp_path):
    path = tmp_path / "run.csv"
    path.write_text("corner,figure\ntt,1\n")
    with pytest.raises(table.StudyError, match="not a values.csv"):
        table.load(path)


def test_script_writes_nothing_when_a_run_is_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(table, "FOLDER", tmp_path)
    full(tmp_path / "baseline.csv")
    out = tmp_path / "table.rst"
    assert table.main(["--out", str(out)]) == 2
    assert not out.exists()


# THE COMMITTED TABLE

def test_committed_table_is_the_script_output(tmp_path):
    out = tmp_path / "table.rst"
    assert table.main(["--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "doc/study/table.rst").read_text()
