import klayout.db as db
import pytest

from lucprim import CellError
from lucprim.grid import Grid, refuse_off_grid
from lucprim.route import Drawing


@pytest.fixture
def grid(kit):
    return Grid(kit, 0.001)


@pytest.fixture
def drawing(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    return Drawing(kit, layout, layout.create_cell("top"))


@pytest.mark.parametrize("value, down, up, even", [
    (1.0, 1.0, 1.0, 1.0),
    (1.005, 1.005, 1.005, 1.01),
    (1.0025, 1.0, 1.005, 1.01),
    (-1.0025, -1.005, -1.0, -1.0),
    (0.0, 0.0, 0.0, 0.0),
    (0.1 + 0.2, 0.3, 0.3, 0.3),  # float noise is not a step
])
def test_rounding(grid, value, down, up, even):
    assert (grid.down(value), grid.up(value), grid.even_up(value)) == (down, up, even)


@pytest.mark.parametrize("centre, width, span", [
    (1.0, 0.3, (0.85, 1.15)),
    (1.0025, 0.3, (0.85, 1.15)),
    (1.0025, 0.305, (0.85, 1.155)),
    (0.0, 0.6, (-0.3, 0.3)),
])
def test_span_keeps_width(grid, centre, width, span):
    assert grid.span(centre, width) == span


def test_units(grid):
    assert grid.units(1.005) == 1005
    assert grid.on(1.005) and not grid.on(1.004) and not grid.on(1.0025)
    with pytest.raises(CellError, match=r"Metal1 edge 1.004 um lies off the kit's 0.005 um grid \(a fault of the primitive\)"):
        grid.units(1.004, "Metal1 edge")


def test_grid_of_a_coarser_database_unit(kit):
    with pytest.raises(CellError, match="not a whole number of database units"):
        Grid(kit, 0.002)


@pytest.mark.parametrize("value", [1.0, 1.005, 0.13])
def test_size_on_grid_kept(kit, value):
    assert refuse_off_grid(kit, "w", value) == value


@pytest.mark.parametrize("value", [1.001, 1.004, 1.0025, 0.131])
def test_size_off_grid_refused(kit, value):
    with pytest.raises(CellError, match=f"w {value} um is not a multiple of the kit's 0.005 um grid"):
        refuse_off_grid(kit, "w", value)


def test_drawing_refuses_shapes_off_grid(drawing):
    drawing.rect("Metal1", 0, 0, 1.005, 0.3)
    with pytest.raises(CellError, match="Metal1 edge 1.006 um"):
        drawing.rect("Metal1", 0, 0, 1.006, 0.3)
    with pytest.raises(CellError, match="Metal1 vertex"):
        drawing.region("Metal1", db.Region(db.Box(0, 0, 1001, 300)))
    with pytest.raises(CellError, match="origin of top"):
        drawing.place(drawing.cell, 0.0025, 0)
    with pytest.raises(CellError, match="Metal2 label VSS"):
        drawing.label("Metal2", "VSS", 0.001, 0)


def test_pin_label_on_grid(drawing):
    drawing.pin("Metal1", "VSS", 0, 0, 1.005, 0.305)
    texts = list(drawing.cell.shapes(drawing.index("Metal1", "text")).each())
    assert [(text.text.x, text.text.y) for text in texts] == [(500, 150)]
