import inspect
import re

import klayout.db as db
import pytest

import lucprim.layout as layout_module
from lucprim import Cell, CellError, Pin, Ring
from lucprim.layout import Block, Placed
from lucprim.prims import cap, mos, npn, res, ring
from lucprim.route import Drawing

LEFT = (0.0, 0.0)
RIGHT = (30.5, 12.25)


@pytest.fixture(scope="module")
def rings(kit):
    return (Ring(net="VSS", box=(0, 0, 5, 5), name="ring_left", kit=kit),
            Ring(net="VSS", box=(0, 0, 8, 5), name="ring_right", kit=kit))


@pytest.fixture(scope="module")
def block(kit, rings):
    left, right = rings
    built = Block("two_rings", kit=kit)
    built.place(left, *LEFT)
    built.place(right, *RIGHT)
    built.place(left, 0.0, 20.0)
    return built


def plain_cell(name, pins=(), dbu=0.001):
    """A cell of one Metal1 box, made without KLayout's PCells."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 2, 2))
    return Cell(name, layout, f".subckt {name}\n.ends {name}\n", list(pins))


def moved(box, x, y):
    x1, y1, x2, y2 = box
    return pytest.approx((x1 + x, y1 + y, x2 + x, y2 + y), abs=1e-9)


def test_placed_box_and_pins_moved(block, rings):
    right = rings[1]
    placed = block.placed[1]
    assert placed.cell is right and (placed.x, placed.y) == RIGHT
    assert placed.box == moved(right.bbox(), *RIGHT)
    pin = placed.pin("VSS")
    assert (pin.name, pin.layer, pin.direction) == ("VSS", "Metal1", "supply")
    assert pin.box == moved(right.pins[0].box, *RIGHT)
    assert right.pins[0].box != pin.box
    offsets = sorted((instance.dcplx_trans.disp.x, instance.dcplx_trans.disp.y) for instance in block.top.each_inst())
    assert offsets == [LEFT, (0.0, 20.0), RIGHT]


@pytest.mark.parametrize("name, count", [("VDD", 0), ("A", 2)])
def test_placed_pin_not_one(name, count):
    twin = plain_cell("twin", [Pin("A", "Metal1", (0, 0, 1, 1)), Pin("A", "Metal1", (1, 1, 2, 2))])
    placed = Placed(twin, 5, 10)
    with pytest.raises(CellError, match=f"cell twin has {count} pins {name}, not one"):
        placed.pin(name)
    assert [pin.box for pin in placed.pins("A")] == [(5, 10, 6, 11), (6, 11, 7, 12)]


def test_same_cell_copied_once(block):
    names = sorted(cell.name for cell in block.layout.each_cell())
    assert names == ["ring_left", "ring_left_tap", "ring_right", "ring_right_tap", "two_rings"]
    left = block.layout.cell("ring_left").cell_index()
    assert sum(instance.cell_index == left for instance in block.top.each_inst()) == 2


@pytest.mark.parametrize("name, problem", [
    ("ring_left", "block blocked already holds another cell named ring_left"),
    ("ring_left_tap", "block blocked already holds a cell named ring_left_tap"),
    ("blocked", "block blocked already holds a cell named blocked"),
])
def test_second_cell_of_one_name_refused(kit, rings, name, problem):
    built = Block("blocked", kit=kit)
    built.place(rings[0], 0, 0)
    with pytest.raises(CellError, match=problem):
        built.place(plain_cell(name), 10, 10)
    assert len(built.placed) == 1


def test_cell_under_a_placed_cell_of_a_held_name_refused(kit, rings):
    built = Block("blocked", kit=kit)
    built.place(plain_cell("ring_left_tap"), 0, 0)
    with pytest.raises(CellError, match="already holds a cell named ring_left_tap"):
        built.place(rings[0], 10, 10)


def test_block_name_refused(kit):
    with pytest.raises(CellError, match="cell name 'two-rings' is not a plain identifier"):
        Block("two-rings", kit=kit)


def test_cell_of_another_database_unit_refused(kit):
    with pytest.raises(CellError, match="database unit of 0.005 um, not 0.001 um"):
        Block("coarse", kit=kit).place(plain_cell("coarse_cell", dbu=0.005), 0, 0)


def shapes(layout, cell, info):
    index = layout.find_layer(info)
    return [] if index is None else sorted(str(shape) for shape in cell.shapes(index).each())


def test_copy_has_no_labels_or_pins_of_its_own(kit, block, rings):
    left = rings[0]
    pin_layers = {db.LayerInfo(*number) for key, number in kit.layers.items() if key.endswith(".pin")}
    kept = pins_kept = 0
    for info in left.layout.layer_infos():
        key = db.LayerInfo(info.layer, info.datatype)
        standalone = shapes(left.layout, left.top, key)
        wanted = [] if key in pin_layers else [shape for shape in standalone if not shape.startswith("text")]
        assert shapes(block.layout, block.layout.cell("ring_left"), key) == wanted, key
        kept += len(wanted)
        # the kit's tap cell under it keeps its pin shapes
        child = shapes(left.layout, left.layout.cell("ring_left_tap"), key)
        assert shapes(block.layout, block.layout.cell("ring_left_tap"), key) == child, key
        pins_kept += len(child) if key in pin_layers else 0
    assert kept and pins_kept
    # the standalone cell is left as it was
    label = left.layout.find_layer(*kit.layer("Metal1", "text"))
    assert [shape.text.string for shape in left.top.shapes(label).each()] == ["VSS"]


@pytest.mark.parametrize("points, problem", [
    ([(0, 0), (1, 1)], "wire segment (0, 0) to (1, 1) is neither horizontal nor vertical"),
    ([(0, 0), (2, 0), (3, 1)], "wire segment (2, 0) to (3, 1) is neither horizontal nor vertical"),
    ([(0, 0)], "a wire needs at least two points"),
    ([], "a wire needs at least two points"),
])
def test_wire_refused(kit, points, problem):
    with pytest.raises(CellError, match=re.escape(problem)):
        Block("wires", kit=kit).wire("Metal2", 0.3, points)


def test_refused_wire_draws_nothing(kit):
    built = Block("wires", kit=kit)
    with pytest.raises(CellError):
        built.wire("Metal2", 0.3, [(0, 0), (2, 0), (3, 1)])
    assert built.top.bbox().empty()


def test_wire_covers_each_joint(kit):
    built = Block("wires", kit=kit)
    points = [(0, 0), (5, 0), (5, 4), (2, 4), (2, 7.5)]
    built.wire("Metal2", 0.3, points)
    drawn = db.Region(built.top.shapes(built.layout.find_layer(*kit.layer("Metal2")))).merged()
    assert drawn.count() == 1
    for x, y in points:
        square = db.Region(db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15).to_itype(built.layout.dbu))
        assert (square - drawn).is_empty(), (x, y)
    # nothing beyond the segments' own strips
    strips = db.Region()
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        strips.insert(db.DBox(min(x1, x2) - 0.15, min(y1, y2) - 0.15, max(x1, x2) + 0.15, max(y1, y2) + 0.15)
                      .to_itype(built.layout.dbu))
    assert (drawn ^ strips.merged()).is_empty()


def test_port_is_a_labelled_pin_on_the_grid(kit):
    built = Block("ports", kit=kit)
    # 0.1 + 0.2 is 0.30000000000000004 in floating point
    pin = built.port("Metal2", "OUT", (0.1 + 0.2, 2.0, 3.5, 2.3), "output")
    assert pin == Pin("OUT", "Metal2", (0.3, 2.0, 3.5, 2.3), "output")
    assert all(value == round(round(value / 0.005) * 0.005, 3) for value in pin.box)
    layout = built.layout
    drawn = db.Region(built.top.shapes(layout.find_layer(*kit.layer("Metal2", "pin"))))
    assert [polygon.bbox().to_dtype(layout.dbu) for polygon in drawn.each()] == [db.DBox(0.3, 2.0, 3.5, 2.3)]
    texts = list(built.top.shapes(layout.find_layer(*kit.layer("Metal2", "text"))).each())
    assert [text.text.string for text in texts] == ["OUT"]
    assert db.DBox(*pin.box).contains(texts[0].dtext.position())


def test_port_off_the_grid_refused(kit):
    with pytest.raises(CellError, match="off the kit's 0.005 um grid"):
        Block("ports", kit=kit).port("Metal2", "OUT", (1.0, 2.0, 3.502, 2.3))


def test_block_cell(block, tmp_path):
    pins = [block.placed[0].pin("VSS")]
    cell = block.cell(".subckt two_rings VSS\n.ends two_rings\n", pins)
    assert isinstance(cell, Cell)
    assert (cell.name, cell.top.name, cell.pins) == ("two_rings", "two_rings", pins)
    assert [top.name for top in cell.layout.top_cells()] == ["two_rings"]
    assert [path.name for path in cell.write(tmp_path)] == ["two_rings.gds", "two_rings.spice", "two_rings.pins.json"]


def test_assemble_moved_to_layout():
    assert "def assemble" not in inspect.getsource(ring) and not hasattr(ring, "copy_cell")
    assert layout_module.assemble.__module__ == "lucprim.layout"
    for module in (ring, mos, npn, res, cap):
        assert module.assemble is layout_module.assemble, module.__name__
    assert layout_module.Drawing is Drawing


def test_refused_port_draws_nothing(kit):
    built = Block("ports", kit=kit)
    with pytest.raises(CellError, match="unknown direction"):
        built.port("Metal2", "A", (0, 0, 1, 1), "sideways")
    assert built.top.bbox().empty()
