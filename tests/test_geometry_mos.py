
import klayout.db as db
import pytest

from lucprim.checks.geometry import GeometryError, check_mirror, check_pair, layers, main

from helpers import broken_gds

PITCH = 1200  # dbu between unit centres in a row
ROW_OFFSET = 3000  # dbu from the first row's channels down to the mirrored second row's
TRACK_BASE = 900
TRACK_PITCH = 300
TRACK_ORDER = ("VSS", "S", "D0", "D1", "D2", "DA", "DB")
CHANNEL_AREA = 130 * 1000

# source net, drain net and gate strap of each unit kind; a dummy's gate is tied to its own bars
KINDS = {
    "-": ("VSS", "VSS", None),
    "0": ("VSS", "D0", 0),
    "1": ("VSS", "D1", 0),
    "2": ("VSS", "D2", 0),
    "x": ("D0", "D1", 0),
    "A": ("S", "DA", 0),
    "B": ("S", "DB", 1),
}
STRAPS = ((-950, -650), (-1370, -1070))

MIRROR_112 = ["-20122102-"]
PAIR_ABBA = ["-ABBA-"]
PAIR_ABAB = ["-ABAB-"]
CROSS_QUAD = ["-AB-", "-BA-"]


def track_y(net):
    return TRACK_BASE + TRACK_PITCH * TRACK_ORDER.index(net)


def draw(path, rows, moves=None, purpose="text", extra=()):
    """MOS units in rows, the first row at y = 0 and the second mirrored in y below it.

    Each character of a row is a unit of KINDS. moves shifts single units by (dx, dy) dbu, keyed by
    (column, row). The gate strap of a mirror is tied to the D0 track, as in a diode-connected reference.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mos_array")
    for index, pattern in enumerate(rows):
        place = db.Trans() if index == 0 else db.Trans(db.Trans.M0, db.Vector(0, -ROW_OFFSET))

        def put(name, box, kind="drawing"):
            top.shapes(layout.layer(*layers()[name if kind == "drawing" else (name, kind)])).insert(box.transformed(place))

        active = [column for column, kind in enumerate(pattern) if KINDS[kind][2] is not None]
        assert all(KINDS[kind][2] is not None for kind in pattern[active[0] : active[-1] + 1]), "dummies only at the row ends"
        right = (len(pattern) - 1) * PITCH
        for column, kind in enumerate(pattern):
            source, drain, strap = KINDS[kind]
            dx, dy = (moves or {}).get((column, index), (0, 0))
            x = column * PITCH + dx
            put("Activ", db.Box(x - 400, dy - 500, x + 400, dy + 500))
            put("GatPoly", db.Box(x - 65, dy - 680, x + 65, dy + 680))
            for side, net in ((-1, source), (1, drain)):
                middle = x + side * 230
                for y in (-220, 220):
                    put("Cont", db.Box(middle - 80, dy + y - 80, middle + 80, dy + y + 80))
                put("Metal1", db.Box(middle - 120, dy - 550, middle + 120, track_y(net) + 100))
                put("Via1", db.Box(middle - 50, track_y(net) - 50, middle + 50, track_y(net) + 50))
            if strap is None:
                put("GatPoly", db.Box(x - 150, dy + 680, x + 150, dy + 900))
                put("Cont", db.Box(x - 80, dy + 710, x + 80, dy + 870))
                put("Metal1", db.Box(x - 350, dy + 650, x + 350, dy + 950))
            else:
                low, high = STRAPS[strap]
                put("GatPoly", db.Box(x - 65, low + 50, x + 65, dy - 680))
                put("GatPoly", db.Box(x - 150, low + 50, x + 150, high - 50))
                put("Cont", db.Box(x - 80, low + 80, x + 80, high - 80))
        nets = {net for kind in pattern for net in KINDS[kind][:2]}
        for net in nets:
            y = track_y(net)
            put("Metal2", db.Box(-1000, y - 100, right + 500, y + 100))
            put("Metal2", db.Text(net, db.Trans(db.Point(-950, y))), purpose)
        for strap in sorted({KINDS[kind][2] for kind in pattern} - {None}):
            low, high = STRAPS[strap]
            put("Metal1", db.Box(-900, low, active[-1] * PITCH + 200, high))
        if "D0" in nets:
            put("Metal1", db.Box(-900, STRAPS[0][0], -660, track_y("D0") + 100))
            put("Via1", db.Box(-830, track_y("D0") - 50, -730, track_y("D0") + 50))
    for name, shape in extra:
        top.shapes(layout.layer(*layers()[name])).insert(shape)
    layout.write(str(path))
    return path


def figure(result):
    return result.text.split(" gate centroids ")[1].split(" dbu apart")[0]


def test_mirror_112_passes(tmp_path):
    found = check_mirror(draw(tmp_path / "a.gds", MIRROR_112))
    assert [result.name for result in found] == ["mirror.centroid", "mirror.centroid"]
    assert all(result.passed for result in found), [result.line() for result in found]
    assert [result.value for result in found] == [0, 0]
    assert found[0].line().startswith("PASS mirror.centroid: D0 and D1 gate centroids 0.0 dbu apart (limit 1 dbu); D0 (2 channels) at (5.4000, 0.0000) um")
    assert found[1].text.startswith("D0 and D2 gate centroids 0.0 dbu apart")
    assert "D2 (4 channels)" in found[1].text


def test_mirror_outputs_named(tmp_path):
    path = draw(tmp_path / "a.gds", MIRROR_112)
    found = check_mirror(path, outputs="D2")
    assert len(found) == 1 and found[0].text.startswith("D0 and D2 ")
    assert check_mirror(path, reference="D1", outputs=["D2", "D0"])[1].text.startswith("D1 and D0 ")


@pytest.mark.parametrize(
    "moves, output, value, passed",
    [
        ({(3, 0): (2, 0)}, 0, 1, True),
        ({(3, 0): (2, 1)}, 0, 1.25**0.5, False),
        ({(1, 0): (4, 0)}, 1, 1, True),
        ({(1, 0): (0, 4)}, 1, 1, True),
        ({(1, 0): (4, 1)}, 1, (1 + 1 / 16) ** 0.5, False),
    ],
)
def test_mirror_centroid_limit(tmp_path, moves, output, value, passed):
    found = check_mirror(draw(tmp_path / "a.gds", MIRROR_112, moves=moves))
    assert found[output].value == pytest.approx(value)
    assert found[output].passed is passed
    assert found[1 - output].passed and found[1 - output].value == 0


@pytest.mark.parametrize(
    "moves, values",
    [
        ({(3, 0): (6, 0), (1, 0): (4, 0)}, ("3.0", "1.0")),
        ({(3, 0): (2, 0), (1, 0): (12, 0)}, ("1.0", "3.0")),
        ({(3, 0): (6, 0), (1, 0): (8, 0)}, ("3.0", "2.0")),
        ({(3, 0): (4, 0), (1, 0): (12, 0)}, ("2.0", "3.0")),
    ],
)
def test_mirror_unequal_outputs(tmp_path, capsys, moves, values):
    path = draw(tmp_path / "a.gds", MIRROR_112, moves=moves)
    found = check_mirror(path)
    assert [figure(result) for result in found] == list(values)
    assert [result.passed for result in found] == [value == "1.0" for value in values]
    assert "worst axis x" in found[0].text and "worst axis x" in found[1].text
    assert main(["mirror", str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"{'PASS' if values[0] == '1.0' else 'FAIL'} mirror.centroid: D0 and D1 gate centroids {values[0]} dbu apart")
    assert lines[1].startswith(f"{'PASS' if values[1] == '1.0' else 'FAIL'} mirror.centroid: D0 and D2 gate centroids {values[1]} dbu apart")
    assert lines[2] == "GEOMETRY FAIL"


def test_pair_abba_passes(tmp_path):
    result = check_pair(draw(tmp_path / "a.gds", PAIR_ABBA, purpose="pin"))
    assert result.passed, result.line()
    assert result.name == "pair.centroid"
    assert result.text.startswith("DA and DB gate centroids 0.0 dbu apart (limit 1 dbu); DA (2 channels) at (3.0000, 0.0000) um")


def test_pair_abab_fails_by_a_pitch(tmp_path):
    result = check_pair(draw(tmp_path / "a.gds", PAIR_ABAB, purpose="pin"))
    assert not result.passed
    assert result.value == PITCH
    assert "worst axis x (dx 1200.0, dy 0.0 dbu)" in result.text


def test_pair_cross_quad_passes(tmp_path):
    result = check_pair(draw(tmp_path / "a.gds", CROSS_QUAD))
    assert result.passed, result.line()
    assert f"DA (2 channels) at (1.8000, {-ROW_OFFSET / 2000:.4f}) um" in result.text


def test_pair_two_rows_without_cross_fails(tmp_path):
    result = check_pair(draw(tmp_path / "a.gds", ["-AB-", "-AB-"]))
    assert not result.passed
    assert result.value == PITCH


def test_mirror_short_fails(tmp_path):
    bridge = ("Metal2", db.Box(-1000, track_y("D0"), -950, track_y("D1")))
    found = check_mirror(draw(tmp_path / "a.gds", MIRROR_112, extra=[bridge]))
    assert not any(result.passed for result in found)
    assert all("nets D0 and D1 are shorted" in result.text for result in found)


def test_pair_short_fails(tmp_path):
    bridge = ("Metal2", db.Box(-1000, track_y("DA"), -950, track_y("DB")))
    result = check_pair(draw(tmp_path / "a.gds", PAIR_ABBA, extra=[bridge]))
    assert not result.passed
    assert result.text.startswith("nets DA and DB are shorted; ")


def test_channel_between_outputs_fails(tmp_path):
    found = check_mirror(draw(tmp_path / "a.gds", ["x20122102-"]))
    assert not any(result.passed for result in found)
    assert "a channel lies between two asked nets, first at (0.000, 0.000) um between D0 and D1" in found[0].text
    assert found[0].where == "(0.000, 0.000)"
    assert "shorted" not in found[0].text


def test_missing_label_raises(tmp_path, capsys):
    path = draw(tmp_path / "a.gds", MIRROR_112)
    with pytest.raises(GeometryError, match="no channel beside net D7"):
        check_mirror(path, outputs="D1,D7")
    with pytest.raises(GeometryError, match="no channel beside net DA"):
        check_pair(path)
    assert main(["mirror", str(path), "--outputs", "D1,D7"]) == 2
    assert main(["pair", str(path)]) == 2
    assert capsys.readouterr().out == ""


def test_label_without_unit_raises(tmp_path):
    stray = [("Metal2", db.Box(0, 5000, 2000, 5200)), (("Metal2", "text"), db.Text("D3", db.Trans(db.Point(100, 5100))))]
    with pytest.raises(GeometryError, match="no channel beside net D3"):
        check_mirror(draw(tmp_path / "a.gds", MIRROR_112, extra=stray))


def test_no_output_labels_raises(tmp_path):
    with pytest.raises(GeometryError, match="no output labels"):
        check_mirror(draw(tmp_path / "a.gds", PAIR_ABBA))


def test_no_channels_raises(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("metal_only")
    cell.shapes(layout.layer(*layers()["Metal2"])).insert(db.Box(0, 0, 1000, 200))
    cell.shapes(layout.layer(*layers()[("Metal2", "text")])).insert(db.Text("D0", db.Trans(db.Point(100, 100))))
    cell.shapes(layout.layer(*layers()[("Metal2", "text")])).insert(db.Text("D1", db.Trans(db.Point(900, 100))))
    layout.write(str(tmp_path / "a.gds"))
    with pytest.raises(GeometryError, match="no channels"):
        check_mirror(tmp_path / "a.gds")


def test_non_rectangular_channel_raises(tmp_path):
    cross = db.Region(db.Box(20100, -700, 20300, 700)) + db.Region(db.Box(19800, -100, 20600, 100))
    extra = [("Activ", db.Box(19900, -500, 20500, 500))] + [("GatPoly", polygon) for polygon in cross.merged().each()]
    with pytest.raises(GeometryError, match="not a rectangle"):
        check_mirror(draw(tmp_path / "a.gds", MIRROR_112, extra=extra))


def test_unreadable_files_raise(tmp_path, capsys):
    for path in broken_gds(tmp_path, layers()["Metal1"]):
        with pytest.raises(GeometryError):
            check_mirror(path)
        with pytest.raises(GeometryError):
            check_pair(path)
        for command in ("mirror", "pair"):
            assert main([command, str(path)]) == 2
            captured = capsys.readouterr()
            assert captured.out == ""
            assert captured.err.startswith("geometry: error: ") and captured.err.count("\n") == 1


def test_main_pass(tmp_path, capsys):
    assert main(["mirror", str(draw(tmp_path / "mirror.gds", MIRROR_112)), "--reference", "D0", "--outputs", "D1,D2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and lines[-1] == "GEOMETRY PASS"
    assert main(["pair", str(draw(tmp_path / "pair.gds", CROSS_QUAD)), "--a", "DA", "--b", "DB"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("PASS pair.centroid: ") and lines[1] == "GEOMETRY PASS"
    assert main(["pair", str(draw(tmp_path / "abab.gds", PAIR_ABAB))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "GEOMETRY FAIL"


@pytest.mark.parametrize(
    "argv",
    [
        ["mirror"],
        ["mirror", "a.gds", "--outputs", ","],
        ["mirror", "a.gds", "--outputs", "D1,D1"],
        ["mirror", "a.gds", "--outputs", "D0"],
        ["pair", "a.gds", "--a", "DA", "--b", "DA"],
    ],
)
def test_main_bad_arguments(capsys, argv):
    assert main(argv) == 2
    error = capsys.readouterr().err
    assert error.startswith("geometry: error: ") and error.count("\n") == 1
