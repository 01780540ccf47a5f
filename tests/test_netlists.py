import pytest

from netlists import subcircuit

CELL = """** sch_path: cell.sch
**.subckt cell a b
R1 a b 1k
**.ends
.end
"""


def test_cell_is_put_in_force_without_its_end(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL)
    text = subcircuit(path, "cell", ["a", "b"])
    assert ".subckt cell a b" in text and "\n.ends" in text
    assert ".end\n" not in text.replace(".ends", "")


@pytest.mark.parametrize("text, name, pins", [
    (CELL, "cell", ["b", "a"]),
    (CELL, "other", ["a", "b"]),
    (CELL.replace("**.ends", ".ends"), "cell", ["a", "b"]),
    ("garbled\n", "cell", ["a", "b"]),
], ids=["pins-in-other-order", "other-cell", "ends-not-commented", "garbled"])
def test_other_netlists_are_refused(tmp_path, text, name, pins):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        subcircuit(path, name, pins)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        subcircuit(tmp_path / "cell.spice", "cell", ["a", "b"])
