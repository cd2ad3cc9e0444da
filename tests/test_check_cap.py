import klayout.db as db
import pytest

from lucprim import Cap
from lucprim.checks.cap import check_cap, layers, main
from lucprim.checks.geometry import GeometryError

from helpers import broken_gds

SIDE = 4000  # MIM side, dbu
PITCH = 6000
GROW = 600  # Metal5 beyond the MIM
INSET = 300  # TopMetal1 inside the MIM
VIA = 400
VIAS = ((800, 800), (2800, 800))  # lower left corners of the Vmim, not symmetric under a quarter turn

# top and bottom plate group of each unit kind; V is VSS, F a plate joined to nothing
KINDS = {
    "D": ("V", "V"),
    "C": ("C", "C"),
    "1": ("1", "1"),
    "2": ("2", "2"),
    "x": ("1", "2"),
    "t": ("C", "V"),
    "f": ("F", "V"),
}
LABELS = {"V": (None, "VSS"), "C": ("TOP", "BOTTOM"), "1": ("TOP1", "BOTTOM1"), "2": ("TOP2", "BOTTOM2"), "F": (None, None)}

SINGLE = [
    "DDDDDD",
    "DCCCCD",
    "DCCCCD",
    "DCCCCD",
    "DCCCCD",
    "DDDDDD",
]
SPLIT = [
    "DDDDDD",
    "D2222D",
    "D2112D",
    "D2112D",
    "D2222D",
    "DDDDDD",
]
ONE_OF_EIGHT = [
    "DDDDD",
    "D222D",
    "D212D",
    "D222D",
    "DDDDD",
]


def draw(path, rows, pitch_x=PITCH, pitch_y=PITCH, moves=None, sides=None, turned=(), extra=(), purpose="text"):
    """Units drawn as the primitive draws them, the top row of rows first; '.' leaves a place empty.

    moves shifts single units by (dx, dy) dbu and sides gives single units another MIM side, both keyed by
    (column, row) with row 0 at the bottom. A unit in turned has its Vmim turned a quarter turn.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cap_array")

    def put(name, shape, kind="drawing"):
        top.shapes(layout.layer(*layers()[name if kind == "drawing" else (name, kind)])).insert(shape)

    grid = {}
    for index, pattern in enumerate(rows):
        row = len(rows) - 1 - index
        for column, kind in enumerate(pattern):
            if kind == ".":
                continue
            dx, dy = (moves or {}).get((column, row), (0, 0))
            side = (sides or {}).get((column, row), SIDE)
            x, y = column * pitch_x + dx, row * pitch_y + dy
            grid[(column, row)] = (kind, x, y, side)
            put("MIM", db.Box(x, y, x + side, y + side))
            put("Metal5", db.Box(x - GROW, y - GROW, x + side + GROW, y + side + GROW))
            put("TopMetal1", db.Box(x + INSET, y + INSET, x + side - INSET, y + side - INSET))
            for via_x, via_y in VIAS:
                if (column, row) in turned:
                    via_x, via_y = side - via_y - VIA, via_x
                put("Vmim", db.Box(x + via_x, y + via_y, x + via_x + VIA, y + via_y + VIA))
    for (column, row), (kind, x, y, side) in grid.items():
        top_group, bottom_group = KINDS[kind]
        for step in ((1, 0), (0, 1)):
            other = grid.get((column + step[0], row + step[1]))
            if other is None:
                continue
            other_top, other_bottom = KINDS[other[0]]
            far_x, far_y, far_side = other[1], other[2], other[3]
            if bottom_group == other_bottom and bottom_group != "F":
                put("Metal5", db.Box(x - GROW, y - GROW, far_x + far_side + GROW, far_y + far_side + GROW))
            if top_group == other_top and top_group != "F":
                put("TopMetal1", db.Box(x + INSET, y + INSET, far_x + far_side - INSET, far_y + far_side - INSET))
            if (top_group, bottom_group) == ("V", "V") and (other_top, other_bottom) == ("V", "V"):
                middle_x = x + side + (far_x - x - side) // 2 if step == (1, 0) else x + side // 2
                middle_y = y + side + (far_y - y - side) // 2 if step == (0, 1) else y + side // 2
                put("TopVia1", db.Box(middle_x - 210, middle_y - 210, middle_x + 210, middle_y + 210))
    placed = set()
    for (column, row), (kind, x, y, side) in sorted(grid.items(), key=lambda item: (item[0][1], item[0][0])):
        for layer, group, point in (("TopMetal1", KINDS[kind][0], (x + side // 2, y + side // 2)),
                                    ("Metal5", KINDS[kind][1], (x - GROW // 2, y + side // 2))):
            label = LABELS[group][0 if layer == "TopMetal1" else 1]
            if label and label not in placed:
                placed.add(label)
                put(layer, db.Text(label, db.Trans(db.Point(*point))), purpose)
    for name, shape in extra:
        put(name, shape)
    layout.write(str(path))
    return path


def named(results):
    return {result.name: result for result in results}


def test_single_capacitor_passes(tmp_path):
    found = check_cap(draw(tmp_path / "a.gds", SINGLE))
    assert [result.name for result in found] == ["cap.pitch", "cap.dummies"]
    assert all(result.passed for result in found), [result.text for result in found]
    assert "pitch 6.000 um in x and y" in found[0].text


@pytest.mark.parametrize("rows, first, second", [(SPLIT, 4, 12), (ONE_OF_EIGHT, 1, 8)])
def test_split_passes(tmp_path, rows, first, second):
    found = named(check_cap(draw(tmp_path / "a.gds", rows, purpose="pin")))
    assert all(result.passed for result in found.values()), [result.text for result in found.values()]
    centroid = found["cap.centroid"]
    assert centroid.value == 0.0
    unit = "unit" if first == 1 else "units"
    assert f"capacitor 1 ({first} {unit})" in centroid.text and f"capacitor 2 ({second} units)" in centroid.text


@pytest.mark.parametrize("move, value, passed", [
    ((4, 0), 1.0, True),
    ((5, 0), 1.25, False),
    ((0, -4), 1.0, True),
    ((0, -5), 1.25, False),
])
def test_centroid_limit(tmp_path, move, value, passed):
    # one of the four units of capacitor 1 moved, so its centroid moves a quarter as far
    centroid = named(check_cap(draw(tmp_path / "a.gds", SPLIT, moves={(2, 2): move})))["cap.centroid"]
    assert centroid.value == pytest.approx(value)
    assert centroid.passed is passed


@pytest.mark.parametrize("moves", [{(2, 2): (8, 0)}, {(1, 1): (24, 0)}])
def test_centroids_apart_in_both_orders(tmp_path, moves):
    centroid = named(check_cap(draw(tmp_path / "a.gds", SPLIT, moves=moves)))["cap.centroid"]
    assert not centroid.passed
    assert centroid.value == pytest.approx(2.0)
    assert "2.0 dbu apart" in centroid.text


@pytest.mark.parametrize("pitch_x, pitch_y, passed", [
    (PITCH, PITCH + 1, True),
    (PITCH + 1, PITCH, True),
    (PITCH, PITCH + 2, False),
    (PITCH + 2, PITCH, False),
])
def test_pitch_in_x_against_y(tmp_path, pitch_x, pitch_y, passed):
    pitch = check_cap(draw(tmp_path / "a.gds", SINGLE, pitch_x=pitch_x, pitch_y=pitch_y))[0]
    assert pitch.passed is passed, pitch.text
    if not passed:
        assert f"pitch {pitch_x / 1000:.3f} um in x and {pitch_y / 1000:.3f} um in y" in pitch.text


@pytest.mark.parametrize("axis, shift, passed", [("x", 1, True), ("x", 2, False), ("y", 1, True), ("y", 2, False)])
def test_uneven_pitch(tmp_path, axis, shift, passed):
    # the last column or row moved outwards: one step longer than the others
    if axis == "x":
        moves = {(5, row): (shift, 0) for row in range(6)}
    else:
        moves = {(column, 5): (0, shift) for column in range(6)}
    pitch = check_cap(draw(tmp_path / "a.gds", SINGLE, moves=moves))[0]
    assert pitch.passed is passed, pitch.text
    if not passed:
        assert f"uneven pitch in {axis}" in pitch.text


def test_unit_off_its_grid_line_fails(tmp_path):
    pitch = check_cap(draw(tmp_path / "a.gds", SINGLE, moves={(2, 3): (0, 3)}))[0]
    assert not pitch.passed
    assert "1 unit off the grid" in pitch.text


def test_unit_of_another_size_fails(tmp_path):
    pitch = check_cap(draw(tmp_path / "a.gds", SINGLE, sides={(2, 2): SIDE + 100}))[0]
    assert not pitch.passed
    assert "units of 2 sizes" in pitch.text


def test_unit_turned_fails(tmp_path):
    pitch = check_cap(draw(tmp_path / "a.gds", SINGLE, turned={(3, 2)}))[0]
    assert not pitch.passed
    assert "2 orientations" in pitch.text


def test_inner_place_empty_fails(tmp_path):
    rows = list(SINGLE)
    rows[2] = "DC.CCD"
    pitch = check_cap(draw(tmp_path / "a.gds", rows))[0]
    assert not pitch.passed
    assert "1 inner grid position without a unit" in pitch.text


@pytest.mark.parametrize("row, pattern, reason", [
    (0, "DDD.DD", "no unit"),
    (5, ".DDDDD", "no unit"),
    (2, "tCCCCD", "a unit on TOP"),
    (3, "DCCCCf", "top plate is not on VSS"),
])
def test_dummy_ring(tmp_path, row, pattern, reason):
    rows = list(SINGLE)
    rows[row] = pattern
    found = check_cap(draw(tmp_path / "a.gds", rows))
    dummies = named(found)["cap.dummies"]
    assert not dummies.passed
    assert "1 of 20 outer positions of the 6x6 grid lack a dummy unit" in dummies.text
    assert reason in dummies.text
    assert named(found)["cap.pitch"].passed


def test_dummy_on_a_capacitor_net_fails_the_centroid_too(tmp_path):
    rows = list(SPLIT)
    rows[1] = "22222D"
    found = named(check_cap(draw(tmp_path / "a.gds", rows)))
    assert not found["cap.dummies"].passed
    assert not found["cap.centroid"].passed


def test_unit_across_two_capacitors_fails(tmp_path):
    rows = list(SPLIT)
    rows[2] = "D2x12D"
    centroid = named(check_cap(draw(tmp_path / "a.gds", rows)))["cap.centroid"]
    assert not centroid.passed
    assert "top on TOP1, bottom on BOTTOM2" in centroid.text


def test_shorted_capacitors_fail(tmp_path):
    # a TopMetal1 bridge from a unit of capacitor 1 to one of capacitor 2
    bridge = db.Box(PITCH + SIDE // 2, 2 * PITCH + INSET, 2 * PITCH + SIDE // 2, 2 * PITCH + SIDE - INSET)
    centroid = named(check_cap(draw(tmp_path / "a.gds", SPLIT, extra=[("TopMetal1", bridge)])))["cap.centroid"]
    assert not centroid.passed
    assert "nets TOP1 and TOP2 are shorted" in centroid.text
    assert centroid.value == 0.0


@pytest.mark.parametrize("rows, problem", [
    (["DDD", "DDD"], "too small"),
    (["DDD", "DDD", "DDD"], "no TOP or BOTTOM label"),
])
def test_layouts_that_cannot_be_judged_raise(tmp_path, rows, problem):
    with pytest.raises(GeometryError, match=problem):
        check_cap(draw(tmp_path / "a.gds", rows))


def test_missing_plate_label_raises(tmp_path):
    rows = [row.replace("1", "2") for row in SPLIT]
    rows[2] = "D2x22D"
    with pytest.raises(GeometryError, match="no BOTTOM1 label"):
        check_cap(draw(tmp_path / "a.gds", rows))


def test_labels_of_one_and_two_capacitors_raise(tmp_path):
    rows = list(SPLIT)
    text = db.Text("TOP", db.Trans(db.Point(PITCH + SIDE // 2, PITCH + SIDE // 2)))
    path = draw(tmp_path / "a.gds", rows)
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*layers()[("TopMetal1", "text")])).insert(text)
    layout.write(str(path))
    with pytest.raises(GeometryError, match="expected TOP and BOTTOM"):
        check_cap(path)


def test_no_mim_raises(tmp_path):
    path = draw(tmp_path / "a.gds", SINGLE)
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*layers()["MIM"]))
    layout.write(str(path))
    with pytest.raises(GeometryError, match="no MIM shapes"):
        check_cap(path)


def test_mim_not_a_rectangle_raises(tmp_path):
    notch = db.Box(PITCH * 2 + SIDE, PITCH * 2, PITCH * 2 + SIDE + 500, PITCH * 2 + 500)
    with pytest.raises(GeometryError, match="is not a rectangle"):
        check_cap(draw(tmp_path / "a.gds", SINGLE, extra=[("MIM", notch)]))


def test_unreadable_files_raise(tmp_path, capsys):
    for path in broken_gds(tmp_path, layers()["Metal5"]):
        with pytest.raises(GeometryError):
            check_cap(path)
        assert main([str(path)]) == 2
        captured = capsys.readouterr()
        assert captured.out == ""
        assert captured.err.startswith("geometry: error: ") and captured.err.count("\n") == 1


def test_main(tmp_path, capsys):
    assert main([str(draw(tmp_path / "split.gds", SPLIT))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["PASS cap.pitch", "PASS cap.dummies", "PASS cap.centroid", "GEOMETRY PASS"]
    assert main([str(draw(tmp_path / "moved.gds", SPLIT, moves={(2, 2): (5, 0)}))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "FAIL cap.centroid" in "\n".join(lines) and lines[-1] == "GEOMETRY FAIL"


@pytest.mark.parametrize("argv", [[], ["a.gds", "b.gds"], ["a.gds", "--colour", "red"]])
def test_main_bad_arguments(capsys, argv):
    assert main(argv) == 2
    error = capsys.readouterr().err
    assert error.startswith("geometry: error: ") and error.count("\n") == 1


@pytest.fixture(scope="session")
def split_cell(tmp_path_factory):
    cell = Cap(units=16, ratio="1:3")
    return cell.write(tmp_path_factory.mktemp("cap_check"))[0]


def test_primitive_cell_passes(split_cell):
    found = check_cap(split_cell)
    assert [result.name for result in found] == ["cap.pitch", "cap.dummies", "cap.centroid"]
    assert all(result.passed for result in found), [result.text for result in found]
    assert found[2].value == 0.0


def test_primitive_cell_without_a_corner_dummy_fails(split_cell, tmp_path):
    layout = db.Layout()
    layout.read(str(split_cell))
    top = layout.top_cell()
    corner = min(top.each_inst(), key=lambda instance: (instance.dcplx_trans.disp.x, instance.dcplx_trans.disp.y))
    corner.delete()
    path = tmp_path / "cut.gds"
    layout.write(str(path))
    dummies = named(check_cap(path))["cap.dummies"]
    assert not dummies.passed
    assert "no unit" in dummies.text


BARE = [
    "CCC",
    "CCC",
    "CCC",
]


def test_bare_array_passes_as_bare_only(tmp_path):
    path = draw(tmp_path / "a.gds", BARE)
    found = check_cap(path, bare=True)
    assert [result.name for result in found] == ["cap.pitch", "cap.bare"]
    assert all(result.passed for result in found), [result.text for result in found]
    assert "all 9 positions of the 3x3 grid hold units of a capacitor" in found[1].text
    assert not named(check_cap(path))["cap.dummies"].passed


@pytest.mark.parametrize("row, pattern, reason", [
    (0, "CDC", "a unit with a plate on no capacitor's net"),
    (2, "CCt", "a unit with a plate on no capacitor's net"),
    (1, "fCC", "a unit with a plate on no capacitor's net"),
])
def test_bare_array_with_a_dummy_fails(tmp_path, row, pattern, reason):
    rows = list(BARE)
    rows[row] = pattern
    bare = named(check_cap(draw(tmp_path / "a.gds", rows), bare=True))["cap.bare"]
    assert not bare.passed
    assert "1 of 9 positions of the 3x3 grid hold no unit of a capacitor" in bare.text
    assert reason in bare.text


def test_array_with_its_ring_fails_as_bare(tmp_path):
    bare = named(check_cap(draw(tmp_path / "a.gds", SINGLE), bare=True))["cap.bare"]
    assert not bare.passed
    assert "20 of 36 positions of the 6x6 grid" in bare.text


def test_bare_option_of_the_command(tmp_path, capsys):
    path = draw(tmp_path / "a.gds", BARE)
    assert main([str(path), "--bare"]) == 0
    assert main([str(path)]) != 0
    assert main([str(tmp_path / "missing.gds"), "--bare"]) != 0
    capsys.readouterr()
