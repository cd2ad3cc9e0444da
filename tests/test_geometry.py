
import klayout.db as db
import pytest

from lucprim.checks.geometry import GeometryError, layers, check_npn, check_ring, main

from helpers import broken_gds

PITCH = 1000  # dbu, units 1 um apart
RING_GAP = 1300  # from the outermost emitter centres to the ring's inner edge
RING_WIDTH = 300
BUS_GAP = 2000

CENTROID_3X3 = ["DDDDD", "D222D", "D212D", "D222D", "DDDDD"]
TILES_6X6 = ["DDDDDDDD"] + ["D" + tile * 2 + "D" for tile in ("222", "212", "222")] * 2 + ["DDDDDDDD"]


def shape(layout, cell, name, geometry, datatype=None):
    number, purpose = layers()[name]
    cell.shapes(layout.layer(number, purpose if datatype is None else datatype)).insert(geometry)


def label(layout, cell, metal, text, x, y):
    shape(layout, cell, metal, db.Text(text, db.Trans(db.Point(x, y))), datatype=25)


def loop(x1, y1, x2, y2, width, gap=None):
    region = db.Region(db.Box(x1, y1, x2, y2)) - db.Region(db.Box(x1 + width, y1 + width, x2 - width, y2 - width))
    if gap is not None:
        region -= db.Region(gap)
    return region


def draw(path, pattern, moves=None, ring="closed", name="VSS", mesh=False, extra=()):
    """An npn array: pattern rows from top to bottom, 1 and 2 for Q1 and Q2 units, D for dummies, . for nothing.

    moves shifts single units by (dx, dy) dbu, keyed by (column, row from the bottom). ring is "closed",
    "tap gap", "metal gap" or None; name is the ring's label, None for no label.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("npn_array")
    unit = layout.create_cell("npn_unit")
    shape(layout, unit, "EmWind", db.Box(-100, -100, 100, 100))
    shape(layout, unit, "Metal2", db.Box(-150, -150, 150, 150))
    rows, columns = len(pattern), len(pattern[0])
    right = (columns - 1) * PITCH
    high = (rows - 1) * PITCH
    for row, line in enumerate(pattern):
        j = rows - 1 - row
        y = j * PITCH
        for i, kind in enumerate(line):
            x = i * PITCH
            if kind == ".":
                continue
            dx, dy = (moves or {}).get((i, j), (0, 0))
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x + dx, y + dy)))
            if kind == "D":
                shape(layout, top, "Via1", db.Box(x - 50, y - 50, x + 50, y + 50))
                shape(layout, top, "Metal1", db.Box(-RING_GAP - 100, y - 50, x + 50, y + 50))
            else:
                track = y + 100 if kind == "1" else y + 250
                shape(layout, top, "Metal2", db.Box(x - 150, y, x + 150, track + 50))
                shape(layout, top, "Via2", db.Box(x - 50, track - 50, x + 50, track + 50))
        shape(layout, top, "Metal3", db.Box(-BUS_GAP - 100, y + 50, right + 150, y + 150))
        shape(layout, top, "Via3", db.Box(-BUS_GAP - 50, y + 50, -BUS_GAP + 50, y + 150))
        shape(layout, top, "Metal3", db.Box(-150, y + 200, right + BUS_GAP + 100, y + 300))
        shape(layout, top, "Via3", db.Box(right + BUS_GAP - 50, y + 200, right + BUS_GAP + 50, y + 300))
    for x, net in ((-BUS_GAP, "E1"), (right + BUS_GAP, "E2")):
        shape(layout, top, "Metal4", db.Box(x - 100, -PITCH, x + 100, high + PITCH))
        label(layout, top, "Metal4", net, x, 0)
    if mesh:
        # each unit's own tap ring, shared with its neighbours
        half = PITCH // 2
        for i in range(columns + 1):
            x = i * PITCH - half
            shape(layout, top, "Activ", db.Box(x - 50, -half - 50, x + 50, high + half + 50))
        for j in range(rows + 1):
            y = j * PITCH - half
            shape(layout, top, "Activ", db.Box(-half - 50, y - 50, right + half + 50, y + 50))
        shape(layout, top, "pSD", db.Box(-half - 150, -half - 150, right + half + 150, high + half + 150))
    if ring:
        x1, y1, x2, y2 = -RING_GAP - RING_WIDTH, -RING_GAP - RING_WIDTH, right + RING_GAP + RING_WIDTH, high + RING_GAP + RING_WIDTH
        middle = (y1 + y2) // 2
        gap = db.Box(x2 - RING_WIDTH - 10, middle - 100, x2 + 10, middle + 100)
        top.shapes(layout.layer(*layers()["Activ"])).insert(loop(x1, y1, x2, y2, RING_WIDTH, gap if ring == "tap gap" else None))
        top.shapes(layout.layer(*layers()["pSD"])).insert(loop(x1 - 100, y1 - 100, x2 + 100, y2 + 100, RING_WIDTH + 200))
        top.shapes(layout.layer(*layers()["Metal1"])).insert(loop(x1, y1, x2, y2, RING_WIDTH, gap if ring == "metal gap" else None))
        for x, y in (((x1 + x2) // 2, y1), ((x1 + x2) // 2, y2 - RING_WIDTH), (x1, middle), (x2 - RING_WIDTH, middle + 400)):
            shape(layout, top, "Cont", db.Box(x + 70, y + 70, x + 230, y + 230))
        if name:
            label(layout, top, "Metal1", name, (x1 + x2) // 2, y1 + RING_WIDTH // 2)
    for layer, box in extra:
        shape(layout, top, layer, box)
    layout.write(str(path))
    return path


def results(path, **options):
    return {result.name.split(".")[-1]: result for result in check_npn(path, **options)}


def test_clean_3x3_passes(tmp_path):
    found = results(draw(tmp_path / "a.gds", CENTROID_3X3))
    assert all(result.passed for result in found.values()), [result.line() for result in found.values()]
    assert found["centroid"].value == 0
    assert found["centroid"].line().startswith("PASS npn.centroid: Q1 and Q2 emitter centroids 0.0 dbu apart (limit 1 dbu)")


def test_tiled_6x6_passes(tmp_path):
    found = results(draw(tmp_path / "a.gds", TILES_6X6))
    assert all(result.passed for result in found.values()), [result.line() for result in found.values()]


def test_centroid_one_dbu_off_passes(tmp_path):
    found = results(draw(tmp_path / "a.gds", CENTROID_3X3, moves={(1, 1): (8, 0)}))
    assert found["centroid"].passed
    assert found["centroid"].value == 1


def test_centroid_two_dbu_off_fails(tmp_path):
    found = results(draw(tmp_path / "a.gds", CENTROID_3X3, moves={(1, 1): (16, 0)}))
    assert not found["centroid"].passed
    assert found["centroid"].value == 2


@pytest.mark.parametrize("move, axis", [((24, 8), "x"), ((8, 24), "y")])
def test_centroid_worst_axis(tmp_path, move, axis):
    found = results(draw(tmp_path / "a.gds", CENTROID_3X3, moves={(3, 3): move}))
    centroid = found["centroid"]
    assert not centroid.passed
    assert centroid.value == pytest.approx(10**0.5)
    assert f"worst axis {axis}" in centroid.text


@pytest.mark.parametrize("where", [(0, 0), (2, 0)])
def test_missing_dummy_fails(tmp_path, where):
    rows = [list(line) for line in CENTROID_3X3]
    rows[len(rows) - 1 - where[1]][where[0]] = "."
    found = results(draw(tmp_path / "a.gds", ["".join(line) for line in rows]))
    assert not found["dummies"].passed
    assert found["dummies"].value == 1
    assert found["dummies"].where == f"({where[0]:.3f}, {where[1]:.3f})"


def test_dummy_taken_by_q2_fails(tmp_path):
    pattern = ["DD2DD"] + CENTROID_3X3[1:]
    found = results(draw(tmp_path / "a.gds", pattern))
    assert not found["dummies"].passed
    assert "a unit on E2" in found["dummies"].text


@pytest.mark.parametrize("ring, problem", [("tap gap", "not closed"), ("metal gap", "Metal1 over the ring is not a closed loop")])
def test_ring_gap_fails(tmp_path, ring, problem):
    path = draw(tmp_path / "a.gds", CENTROID_3X3, ring=ring)
    for result in (results(path)["guard_ring"], check_ring(path, net="VSS")):
        assert not result.passed
        assert problem in result.text


def test_ring_label(tmp_path):
    assert check_ring(draw(tmp_path / "a.gds", CENTROID_3X3), net="VSS").passed
    unlabelled = check_ring(draw(tmp_path / "b.gds", CENTROID_3X3, name=None))
    assert not unlabelled.passed
    assert "no Metal1 label" in unlabelled.text
    wrong = check_ring(draw(tmp_path / "c.gds", CENTROID_3X3, name="VDD"), net="VSS")
    assert not wrong.passed
    assert "label VDD, expected VSS" in wrong.text


def test_ring_with_explicit_box(tmp_path):
    path = draw(tmp_path / "a.gds", CENTROID_3X3)
    assert check_ring(path, box=(-1.0, -1.0, 5.0, 5.0), net="VSS").passed
    assert not check_ring(path, box=(-2.0, -1.0, 5.0, 5.0), net="VSS").passed


def test_missing_ring_fails(tmp_path):
    path = draw(tmp_path / "a.gds", CENTROID_3X3, ring=None)
    assert not results(path)["guard_ring"].passed
    assert not check_ring(path).passed


def test_tap_mesh_is_not_a_guard_ring(tmp_path):
    path = draw(tmp_path / "a.gds", CENTROID_3X3, ring=None, mesh=True)
    assert not results(path)["guard_ring"].passed
    assert not check_ring(path).passed
    inside_one_hole = check_ring(path, box=(1.8, 1.8, 2.2, 2.2))
    assert not inside_one_hole.passed
    assert "25 holes" in inside_one_hole.text


def test_tap_mesh_beside_guard_ring_passes(tmp_path):
    found = results(draw(tmp_path / "a.gds", CENTROID_3X3, mesh=True))
    assert found["guard_ring"].passed, found["guard_ring"].line()


def test_short_between_e1_and_e2_fails(tmp_path):
    bridge = ("Metal3", db.Box(450, 100, 550, 250))
    found = results(draw(tmp_path / "a.gds", CENTROID_3X3, extra=[bridge]))
    assert not found["centroid"].passed
    assert "shorted" in found["centroid"].text


def test_unknown_net_raises(tmp_path):
    with pytest.raises(GeometryError, match="no emitter on net E7"):
        check_npn(draw(tmp_path / "a.gds", CENTROID_3X3), q1="E7")


def test_no_emitters_raises(tmp_path):
    layout = db.Layout()
    shape(layout, layout.create_cell("ring_only"), "Metal1", db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "a.gds"))
    with pytest.raises(GeometryError, match="no EmWind shapes"):
        check_npn(tmp_path / "a.gds")


def test_uneven_grid_raises(tmp_path):
    with pytest.raises(GeometryError, match="regular grid"):
        check_npn(draw(tmp_path / "a.gds", ["DD.DD", "D1.2D", "D2.1D", "DD.DD"]))


def test_unreadable_files_raise(tmp_path):
    for path in broken_gds(tmp_path, layers()["Metal1"]):
        with pytest.raises(GeometryError):
            check_npn(path)
        with pytest.raises(GeometryError):
            check_ring(path)


def test_main_exit_codes(tmp_path, capsys):
    for path in broken_gds(tmp_path, layers()["Metal1"]):
        assert main(["npn", str(path)]) == 2
        error = capsys.readouterr().err
        assert error.startswith("geometry: error: ") and error.count("\n") == 1
    assert main(["npn", str(draw(tmp_path / "clean.gds", CENTROID_3X3))]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "GEOMETRY PASS"
    assert main(["npn", str(draw(tmp_path / "bad.gds", CENTROID_3X3, ring=None))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "GEOMETRY FAIL"
    assert main(["ring", str(tmp_path / "clean.gds"), "--box=-1,-1,5,5", "--net", "VSS"]) == 0
    capsys.readouterr()


@pytest.mark.parametrize("argv", [[], ["drc", "a.gds"], ["ring", "a.gds", "--box", "1,2,3"]])
def test_main_bad_arguments(tmp_path, capsys, argv):
    assert main(argv) == 2
    error = capsys.readouterr().err
    assert error.startswith("geometry: error: ") and error.count("\n") == 1
