import math

import klayout.db as db
import pytest

from lucprim.checks.rules import RulesError, check, main, summary
from lucprim.kit import Kit

from helpers import broken_gds

WIDE_M1 = 0.4  # um, above M1_e_w
WIDE_MN = 0.4  # um, above Mn_e_w
NARROW = 0.2


def write(path, shapes):
    """shapes: (layer, box in um) pairs; a layer is a name, or a (name, purpose) pair."""
    kit = Kit()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rules_case")
    for layer, box in shapes:
        name, purpose = (layer, "drawing") if isinstance(layer, str) else layer
        cell.shapes(layout.layer(*kit.layer(name, purpose))).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def results(path):
    return {result.name: result for result in check(path)}


def beside(layer, width, space, run, y=0.0):
    """A line along x, 3 um longer than the run, with a narrow neighbour above it, centred on the line's length."""
    length = run + 3.0
    middle = length / 2
    return [
        (layer, (0, y, length, y + width)),
        (layer, (middle - run / 2, y + width + space, middle + run / 2, y + width + space + NARROW)),
    ]


def place(x, y):
    return f"({x:.3f}, {y:.3f})"


def tie(x, y):
    """A 1 um substrate tie with one Cont, lower left corner at (x, y)."""
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.1, y - 0.1, x + 1.1, y + 1.1)), ("Cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x, y, size=0.5):
    """An N+ area whose upper right corner is at (x, y)."""
    return [("Activ", (x - size, y - size, x, y))]


@pytest.mark.parametrize("space, passed", [(0.23, True), (0.21, False)])
def test_m1e_space_beside_wide_line(tmp_path, space, passed):
    found = results(write(tmp_path / "a.gds", beside("Metal1", WIDE_M1, space, run=2.0)))
    result = found["M1.e"]
    assert result.passed is passed, result.line()
    assert result.value == pytest.approx(space)
    assert result.margin == pytest.approx(space - 0.22)
    assert result.where == place(2.5, WIDE_M1 + space / 2)
    assert result.line().startswith(f"{'PASS' if passed else 'FAIL'} M1.e: margin {space - 0.22:.3f} um, space {space:.3f} um")
    assert found["M1.f"].margin is None


@pytest.mark.parametrize("run, counted", [(0.9, False), (1.0, False), (1.01, True)])
def test_m1e_run_above_one_micron_counts(tmp_path, run, counted):
    result = results(write(tmp_path / "a.gds", beside("Metal1", WIDE_M1, 0.21, run=run)))["M1.e"]
    if counted:
        assert not result.passed
        assert result.value == pytest.approx(0.21)
    else:
        assert result.passed, result.line()
        assert result.bound and result.margin == pytest.approx(2.0)
        assert "margin at least 2.000 um" in result.text


@pytest.mark.parametrize("width, wide", [(0.3, False), (0.31, True)])
def test_m1e_only_lines_wider_than_limit_count(tmp_path, width, wide):
    result = results(write(tmp_path / "a.gds", beside("Metal1", width, 0.21, run=2.0)))["M1.e"]
    if wide:
        assert not result.passed
        assert result.value == pytest.approx(0.21)
    else:
        assert result.passed and result.margin is None
        assert result.text == "n/a: no Metal1 line wider than 0.3 um"


@pytest.mark.parametrize("space, passed", [(0.23, True), (0.21, False)])
def test_m1e_between_two_wide_lines(tmp_path, space, passed):
    shapes = [("Metal1", (0, 0, 5, WIDE_M1)), ("Metal1", (0, WIDE_M1 + space, 5, 2 * WIDE_M1 + space))]
    result = results(write(tmp_path / "a.gds", shapes))["M1.e"]
    assert result.passed is passed, result.line()
    assert result.value == pytest.approx(space)


@pytest.mark.parametrize("layer, name", [("Metal2", "M2.e"), ("Metal5", "M5.e")])
@pytest.mark.parametrize("space, passed", [(0.25, True), (0.23, False)])
def test_mn_e(tmp_path, layer, name, space, passed):
    found = results(write(tmp_path / "a.gds", beside(layer, WIDE_MN, space, run=2.0)))
    assert found[name].passed is passed, found[name].line()
    assert found[name].margin == pytest.approx(space - 0.24)
    assert found["M1.e"].margin is None


def test_mn_e_narrow_line_does_not_count(tmp_path):
    result = results(write(tmp_path / "a.gds", beside("Metal2", 0.39, 0.21, run=2.0)))["M2.e"]
    assert result.passed and result.margin is None


@pytest.mark.parametrize("layer, name", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
@pytest.mark.parametrize("space, passed", [(0.61, True), (0.59, False)])
def test_ten_micron_rule(tmp_path, layer, name, space, passed):
    found = results(write(tmp_path / "a.gds", beside(layer, 10.4, space, run=12.0)))
    assert found[name].passed is passed, found[name].line()
    assert found[name].value == pytest.approx(space)
    assert found[name].margin == pytest.approx(space - 0.6)


def test_ten_micron_rule_needs_run_above_ten(tmp_path):
    found = results(write(tmp_path / "a.gds", beside("Metal1", 10.4, 0.59, run=10.0)))
    assert found["M1.f"].passed and found["M1.f"].bound
    assert found["M1.e"].value == pytest.approx(0.59)


def test_ten_micron_rule_needs_width_above_ten(tmp_path):
    found = results(write(tmp_path / "a.gds", beside("Metal1", 10.0, 0.59, run=12.0)))
    assert found["M1.f"].passed and found["M1.f"].margin is None


@pytest.mark.parametrize("space, passed", [(5.01, True), (4.99, False)])
def test_tm2_br(tmp_path, space, passed):
    result = results(write(tmp_path / "a.gds", beside("TopMetal2", 5.2, space, run=55.0)))["TM2.bR"]
    assert result.passed is passed, result.line()
    assert result.value == pytest.approx(space)
    assert result.margin == pytest.approx(space - 5.0)


def test_tm2_br_names_where_its_values_come_from(tmp_path):
    result = results(write(tmp_path / "a.gds", beside("TopMetal2", 5.2, 5.01, run=55.0)))["TM2.bR"]
    assert "values from the deck's sg13g2_tech_default.json" in result.text


def test_tm2_br_short_run_does_not_count(tmp_path):
    result = results(write(tmp_path / "a.gds", beside("TopMetal2", 5.2, 4.99, run=50.0)))["TM2.bR"]
    assert result.passed and result.bound


def test_tm2_br_skips_inductor(tmp_path):
    shapes = beside("TopMetal2", 5.2, 4.99, run=55.0) + [("IND", (-1, -1, 60, 7))]
    result = results(write(tmp_path / "a.gds", shapes))["TM2.bR"]
    assert result.passed and result.margin is None


@pytest.mark.parametrize("spaces", [(0.23, 0.25), (0.25, 0.23)])
def test_worst_space_is_reported_in_either_order(tmp_path, spaces):
    shapes = []
    for index, space in enumerate(spaces):
        shapes += beside("Metal1", WIDE_M1, space, run=2.0, y=10.0 * index)
    result = results(write(tmp_path / "a.gds", shapes))["M1.e"]
    worst = spaces.index(0.23)
    assert result.value == pytest.approx(0.23)
    assert result.where == place(2.5, 10.0 * worst + WIDE_M1 + 0.23 / 2)


@pytest.mark.parametrize("metal1, metal2, worst", [(0.25, 0.26, "M2.e"), (0.23, 0.28, "M1.e")])
def test_summary_takes_worst_layer(tmp_path, metal1, metal2, worst):
    shapes = beside("Metal1", WIDE_M1, metal1, run=2.0) + beside("Metal2", WIDE_MN, metal2, run=2.0, y=10.0)
    found = check(write(tmp_path / "a.gds", shapes))
    margin = {"M1.e": metal1 - 0.22, "M2.e": metal2 - 0.24}[worst]
    assert summary(found) == f"worst margin: M1.e to M5.e {margin:.3f} um ({worst}), M1.f to M5.f n/a, TM2.bR n/a"


@pytest.mark.parametrize("distance, passed", [(19.9, True), (20.1, False)])
@pytest.mark.parametrize("direction", [(1.0, 0.0), (0.6, 0.8)])
def test_lub_distance(tmp_path, distance, passed, direction):
    x, y = 1 + direction[0] * distance, 1 + direction[1] * distance
    result = results(write(tmp_path / "a.gds", tie(0, 0) + nplus(x, y)))["LU.b"]
    assert result.passed is passed, result.line()
    assert distance <= result.value <= distance + 0.01
    assert result.margin == pytest.approx(20 - result.value)
    assert result.where.startswith("(")


@pytest.mark.parametrize("order", [(15.0, 19.9), (19.9, 15.0)])
def test_lub_farthest_area_in_either_order(tmp_path, order):
    right, left = order
    shapes = tie(0, 0) + nplus(1 + right, 1.0) + nplus(0.5 - left, 1.0)
    result = results(write(tmp_path / "a.gds", shapes))["LU.b"]
    assert 19.9 <= result.value <= 19.91
    x = float(result.where.strip("()").split(",")[0])
    assert (x > 0) is (order[0] == 19.9)


def test_lub_every_part_of_an_area_counts(tmp_path):
    result = results(write(tmp_path / "a.gds", tie(0, 0) + [("Activ", (18, 0, 25, 1))]))["LU.b"]
    assert not result.passed
    assert 24.0 <= result.value <= 24.01


def test_lub_tie_ring_around_nplus(tmp_path):
    shapes = []
    for box in ((-30, -30, 30, -29), (-30, 29, 30, 30), (-30, -30, -29, 30), (29, -30, 30, 30)):
        shapes += [("Activ", box), ("pSD", box)]
    shapes += [("Cont", (-0.08, -29.58, 0.08, -29.42)), ("Activ", (-0.25, -0.25, 0.25, 0.25))]
    result = results(write(tmp_path / "a.gds", shapes))["LU.b"]
    assert not result.passed
    assert 29.0 <= result.value <= 29.01
    assert result.where == place(0, 0)


@pytest.mark.parametrize("case", ["no Cont", "tie in NWell"])
def test_lub_without_tie_fails(tmp_path, case):
    shapes = tie(0, 0) + nplus(5, 1)
    if case == "no Cont":
        shapes = [shape for shape in shapes if shape[0] != "Cont"]
    else:
        shapes.append(("NWell", (-1, -1, 2, 2)))
    result = results(write(tmp_path / "a.gds", shapes))["LU.b"]
    assert not result.passed
    assert result.margin == -math.inf
    assert result.text.startswith("no tie: ")


@pytest.mark.parametrize("cover", [("NWell", "drawing"), ("nSD", "block"), ("pSD", "drawing")])
def test_lub_without_nplus_is_not_applicable(tmp_path, cover):
    shapes = tie(0, 0) + nplus(40, 1) + [(cover, (38, -1, 41, 2))]
    result = results(write(tmp_path / "a.gds", shapes))["LU.b"]
    assert result.passed and result.margin is None
    assert result.text == "n/a: no N+ area outside NWell"


def test_unreadable_files_raise(tmp_path):
    for path in broken_gds(tmp_path, Kit().layer("Metal1")):
        with pytest.raises(RulesError):
            check(path)


def test_main_exit_codes(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", beside("Metal1", WIDE_M1, 0.23, run=2.0) + tie(0, 10) + nplus(20.9, 11))
    bad = write(tmp_path / "bad.gds", beside("Metal1", WIDE_M1, 0.21, run=2.0))
    assert main([str(clean)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == f"{clean}:" and out[-1] == "RULES PASS"
    assert len(out) == 1 + 12 + 1 + 1
    assert main([str(bad)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "RULES FAIL"
    for path in broken_gds(tmp_path, Kit().layer("Metal1")):
        assert main([str(path)]) == 2
        captured = capsys.readouterr()
        assert captured.err.startswith("rules: error: ") and captured.err.count("\n") == 1
        assert captured.out.splitlines() == ["RULES FAIL"]
    assert main([str(clean), str(tmp_path / "missing.gds")]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "RULES FAIL"
    assert main([]) == 2
    assert capsys.readouterr().err.startswith("rules: error: ")


@pytest.mark.parametrize("order", [("pass", "fail"), ("fail", "pass")])
def test_two_files_in_either_order(tmp_path, capsys, order):
    files = {
        "pass": write(tmp_path / "pass.gds", beside("Metal1", WIDE_M1, 0.23, run=2.0)),
        "fail": write(tmp_path / "fail.gds", beside("Metal1", WIDE_M1, 0.21, run=2.0)),
    }
    assert main([str(files[name]) for name in order]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "RULES FAIL"
    lines = {line.rstrip(":"): out[index + 2] for index, line in enumerate(out) if line.endswith(".gds:")}
    assert lines[str(files["pass"])].startswith("PASS M1.e: margin 0.010 um")
    assert lines[str(files["fail"])].startswith("FAIL M1.e: margin -0.010 um")


def test_kit_error_exits_2(tmp_path, capsys, monkeypatch):
    path = write(tmp_path / "a.gds", beside("Metal1", WIDE_M1, 0.23, run=2.0))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main([str(path)]) == 2
    assert "not found under PDK_ROOT" in capsys.readouterr().err
