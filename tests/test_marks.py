import klayout.db as db
import pytest

from gauge_quad import guard, mirror, pair, quad, rules

from conftest import generator

CELLS = {"mirror12": 1, "tlquad": 6, "cascode12": 1}  # matched groups each generator marks


def marks(cell):
    """The group mark of each instance directly in cell, None where it has none."""
    layout = cell.layout()
    found = []
    for instance in cell.each_inst():
        values = [value for key, value in layout.properties_array(instance.prop_id)
                  if key == rules.GROUP_ATTRIBUTE] if instance.prop_id else []
        found.append(rules.parse_group(values[0]) if values else None)
    return found


# BUILT LAYOUTS

@pytest.fixture(scope="module", params=list(CELLS))
def built(request, tmp_path_factory):
    module, top = generator(request.param)
    path = tmp_path_factory.mktemp(request.param) / f"{request.param}.gds"
    top.layout().write(str(path))
    return request.param, path


def test_built_layout_is_clean_with_its_groups(built):
    name, path = built
    violations, found = rules.check(path)
    assert [str(violation) for violation in violations] == []
    assert found == CELLS[name]


# GENERATORS

@pytest.mark.parametrize("kind, tie", [("pmos", "ntap"), ("nmos", "ptap")])
def test_mirror_marks_every_finger_of_both_rows(new_cell, kind, tie):
    cell = new_cell()
    mirror.mirror(cell, kind, 4, 2, "1:2", cascode_width=2)
    assert set(marks(cell)) == {(tie, 1)}


@pytest.mark.parametrize("kind, tie", [("pmos", "ntap"), ("nmos", "ptap")])
def test_pair_marks_both_rows(new_cell, kind, tie):
    cell = new_cell()
    pair.pair(cell, kind, 2, 1, (4, 4), "cross")
    assert len(marks(cell)) > 2 and set(marks(cell)) == {(tie, 1)}


def test_quad_marks_its_wells_and_the_whole(new_cell):
    cell = new_cell()
    quad.quad(cell, 2, 1, 4)
    assert marks(cell) == [("ptap", 1)] * 5
    for instance in cell.each_inst():
        assert set(marks(instance.cell)) == {("ntap", 1)}


def test_groups_of_one_cell_get_numbers_of_their_own(new_cell):
    cell = new_cell()
    mirror.mirror(cell, "nmos", 2, 1, "2:2")
    mirror.mirror(cell, "nmos", 2, 1, "2:2", origin=(0, 30))
    assert sorted(set(marks(cell))) == [("ptap", 1), ("ptap", 2)]


def test_group_refuses_an_unknown_tie(new_cell):
    with pytest.raises(ValueError, match="ntap"):
        guard.group(new_cell(), "nwell")


def test_mark_survives_a_gds_round_trip(new_cell, tmp_path):
    cell = new_cell()
    mirror.mirror(cell, "pmos", 2, 1, "2:2")
    path = tmp_path / "mirror.gds"
    cell.layout().write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    assert set(marks(layout.top_cell())) == {("ntap", 1)}
