import klayout.db as db
import pytest

from lucprim.checks.geometry import GeometryError
from lucprim.checks.grid import check_grid, main

from helpers import broken_gds
from test_cli import luc

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
TEXT = (63, 0)  # a layer that the kit's off-grid rule leaves out


def write(path, shapes, dbu=0.001, child=None, child_at=(0, 0)):
    """A GDS of one top cell with boxes (layer, x1, y1, x2, y2) in um, and a child cell of further boxes."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("top")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        cell = layout.create_cell("child")
        for layer, *box in child:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*child_at))))
    layout.write(str(path))
    return path


GOOD = (METAL1, 0, 0, 1.005, 0.3)


def test_on_grid_passes(tmp_path):
    result = check_grid(write(tmp_path / "good.gds", [GOOD]))
    assert result.passed
    assert "all 4 vertices on the kit's 0.005 um grid" in result.text


def test_one_database_unit_off_fails(tmp_path):
    result = check_grid(write(tmp_path / "off.gds", [GOOD, (METAL1, 2, 0, 3.001, 0.3)]))
    assert not result.passed
    assert result.value == 2
    assert "2 of 8 vertices off" in result.text
    assert "the lowest in x at (3.0010, 0.0000) um on 8/0" in result.text


def test_half_a_grid_step_off_fails(tmp_path):
    # half a step is 2.5 nm, which a database unit of 0.5 nm can hold
    result = check_grid(write(tmp_path / "half.gds", [GOOD, (METAL1, 2, 0.0025, 3, 0.3)], dbu=0.0005))
    assert not result.passed
    assert "the lowest in x at (2.0000, 0.0025) um" in result.text


def test_whole_grid_step_passes(tmp_path):
    assert check_grid(write(tmp_path / "step.gds", [GOOD, (METAL1, 2.005, 0, 3.005, 0.3)])).passed


def test_grid_not_a_whole_number_of_database_units(tmp_path):
    # at a database unit of 2 nm the grid is 2.5 units: 10 nm is on it, 4 nm is not
    assert check_grid(write(tmp_path / "coarse.gds", [(METAL1, 0, 0, 0.01, 0.01)], dbu=0.002)).passed
    result = check_grid(write(tmp_path / "coarse_off.gds", [(METAL1, 0, 0, 0.004, 0.01)], dbu=0.002))
    assert not result.passed
    assert result.value == 2


def test_vertex_off_in_a_child_cell_fails(tmp_path):
    path = write(tmp_path / "child.gds", [GOOD], child=[(METAL1, 0, 0, 0.501, 0.5)], child_at=(10, 10))
    result = check_grid(path)
    assert not result.passed
    assert "the lowest in x at (10.5010, 10.0000) um" in result.text


def test_child_placed_off_grid_fails(tmp_path):
    path = write(tmp_path / "placed.gds", [GOOD], child=[(METAL1, 0, 0, 0.5, 0.5)], child_at=(10.002, 10))
    result = check_grid(path)
    assert not result.passed
    assert result.value == 4


def test_label_off_grid_fails(tmp_path):
    path = write(tmp_path / "label.gds", [GOOD])
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("VSS", 0.502, 0.15))
    layout.write(str(path))
    result = check_grid(path)
    assert not result.passed
    assert "the lowest in x at (0.5020, 0.1500) um on 8/25" in result.text


def test_exempt_layer_is_not_read(tmp_path):
    result = check_grid(write(tmp_path / "text.gds", [GOOD, (TEXT, 0.001, 0.001, 0.503, 0.503)]))
    assert result.passed
    assert "1 shapes on layers that the kit's off-grid rule leaves out were not read" in result.text


def test_only_exempt_shapes_cannot_be_judged(tmp_path):
    with pytest.raises(GeometryError, match="no vertex on a layer that the off-grid rule covers"):
        check_grid(write(tmp_path / "only_text.gds", [(TEXT, 0, 0, 1, 1)]))


def test_broken_files_cannot_be_judged(tmp_path, capsys):
    for path in broken_gds(tmp_path, METAL1):
        assert main([str(path)]) == 2
        error = capsys.readouterr().err
        assert error.startswith("geometry: error:") and str(path.name) in error


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_one_bad_file_of_two_fails_in_either_order(tmp_path, capsys, order):
    files = {"good": write(tmp_path / "good.gds", [GOOD]), "bad": write(tmp_path / "bad.gds", [(METAL1, 0, 0, 1.001, 1)])}
    assert main([str(files[name]) for name in order]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[order.index("bad")].startswith("FAIL grid: bad.gds")
    assert lines[order.index("good")].startswith("PASS grid: good.gds")
    assert lines[-1] == "GEOMETRY FAIL"


def test_command_line(tmp_path):
    path = write(tmp_path / "off.gds", [(METAL1, 0, 0, 1.001, 1)])
    run = luc(tmp_path, "check", "grid", str(path))
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "GEOMETRY FAIL"
