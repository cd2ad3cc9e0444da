import json
import os
import re
from fractions import Fraction

import klayout.db as db
import pytest

import lucprim.prims.cap as cap_module
from lucprim import Cap, CellError
from lucprim.prims.cap import DUMMY, arrangement, connected, farads, unit_side

from test_cli import assert_one_line_error, luc

from helpers import KLayoutStarted, refuse_klayout


def tiles(rows, role):
    return {(column, row) for row, line in enumerate(rows) for column, value in enumerate(line) if value == role}


def centroid(places):
    return (Fraction(sum(column for column, _ in places), len(places)), Fraction(sum(row for _, row in places), len(places)))


def ring(rows):
    return set(rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows])


def groups(places):
    """Side-by-side groups by union-find, apart from the primitive's own search."""
    parent = {place: place for place in places}

    def root(place):
        while parent[place] != place:
            place = parent[place]
        return place

    for column, row in places:
        for neighbour in ((column + 1, row), (column, row + 1)):
            if neighbour in parent:
                parent[root(neighbour)] = root((column, row))
    return len({root(place) for place in places})


def instances(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("units, ratio, counts, inner", [
    (16, "1:3", (4, 12), "C1"),
    (9, "1:8", (1, 8), "C1"),
    (36, "4:5", (16, 20), "C1"),
    (49, "3:4", (21, 28), "C1"),
    (64, "3:5", (24, 40), "C1"),
    (100, "3:2", (60, 40), "C2"),
    (256, "1:1", (128, 128), "C1"),
])
def test_split_shares_one_centroid(units, ratio, counts, inner):
    rows = arrangement(units, ratio)
    side = len(rows)
    assert side == int(units ** 0.5) + 2 and all(len(row) == side for row in rows)
    assert ring(rows) == {DUMMY}
    first, second = tiles(rows, "C1"), tiles(rows, "C2")
    assert (len(first), len(second)) == counts
    assert centroid(first) == centroid(second) == (Fraction(side - 1, 2), Fraction(side - 1, 2))
    assert groups(first) == groups(second) == 1
    # the inner capacitor holds the centre and is closed under a half turn
    middle = tiles(rows, inner)
    assert middle == {(side - 1 - column, side - 1 - row) for column, row in middle}
    assert rows[side // 2][side // 2] == inner


@pytest.mark.parametrize("places, joined", [
    ({(0, 0), (1, 0), (1, 1)}, True),
    ({(0, 0), (1, 1)}, False),
    ({(0, 0), (2, 0)}, False),
    ({(3, 4)}, True),
    (set(), False),
])
def test_connected(places, joined):
    assert connected(places) is joined


@pytest.mark.parametrize("units", [1, 4, 16, 256])
def test_one_capacitor_fills_the_grid(units):
    rows = arrangement(units)
    assert len(tiles(rows, "C")) == units
    assert len(tiles(rows, DUMMY)) == 4 * (int(units ** 0.5) + 1)
    assert ring(rows) == {DUMMY}


@pytest.mark.parametrize("units, ratio, reason", [
    (16, "1:2", "the two counts would not be whole"),
    (1, "1:1", "the two counts would not be whole"),
    (16, "1:15", "on an even grid both counts (1 and 15) must be even"),
    (16, "1:7", "the units of each capacitor cannot all be joined side by side"),
    (16, "1:1", "the units of each capacitor cannot all be joined side by side"),
    (9, "2:1", "the units of each capacitor cannot all be joined side by side"),
    (25, "3:2", "the units of each capacitor cannot all be joined side by side"),
])
def test_split_refused(units, ratio, reason):
    with pytest.raises(CellError, match=re.escape(f"ratio {ratio} cannot form a common centroid on {units} units: {reason}")):
        arrangement(units, ratio)


@pytest.mark.parametrize("ratio, problem", [
    ("0:3", "ratio 0:3: both counts must be at least 1"),
    ("1-3", "ratio '1-3' is not of the form A:B"),
    ("1:3:5", "ratio '1:3:5' is not of the form A:B"),
    ("1" * 5000 + ":1", "ratio has a count of more than 4300 digits"),
])
def test_ratio_refused(ratio, problem):
    with pytest.raises(CellError, match=re.escape(problem)):
        arrangement(16, ratio)


@pytest.mark.parametrize("units, problem", [
    (0, "units 0 must be at least 1"),
    (-4, "units -4 must be at least 1"),
    (15, "units 15 is not a square count"),
    (289, "units 289 is above the bound of 256"),
    (True, "not a whole number"),
    (4.0, "not a whole number"),
])
def test_units_refused(units, problem):
    with pytest.raises(CellError, match=problem):
        arrangement(units)


def test_unit_side_from_the_kit_densities(kit):
    side, value = unit_side(kit, 100e-15)
    assert side == 8.11
    assert value == pytest.approx(1.5e-3 * (8.11e-6) ** 2 + 40e-12 * 4 * 8.11e-6, rel=1e-12)
    assert value == pytest.approx(99.956e-15, abs=0.001e-15)


@pytest.mark.parametrize("text, value", [("100f", 1e-13), ("0.36p", 3.6e-13), ("2e-13", 2e-13), (" 1.5p ", 1.5e-12)])
def test_unit_values(text, value):
    assert farads(text, "unit") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, problem", [
    ("abc", "not a capacitance"),
    ("100fF", "not a capacitance"),
    ("0", "must be above zero"),
    ("-100f", "must be above zero"),
    ("1e400", "not a finite number"),
])
def test_unit_values_refused(text, problem):
    with pytest.raises(CellError, match=problem):
        farads(text, "unit")


@pytest.mark.parametrize("value, passed", [
    (4.3e-15, True),  # side 1.64 um, TM1_a
    (4.2e-15, False),  # side 1.62 um
    (8.0e-12, True),  # side 72.975 um, 7.9997 pF
    (8.001e-12, False),  # side 72.98 um, 8.0008 pF above cmim_maxC
])
def test_unit_bounds(kit, value, passed):
    if passed:
        unit_side(kit, value)
    else:
        with pytest.raises(CellError, match="unit "):
            unit_side(kit, value)


@pytest.fixture
def no_klayout(monkeypatch):
    refuse_klayout(monkeypatch, cap_module)


@pytest.mark.parametrize("options, problem", [
    ({"dev": "cap_rfcmim"}, "unknown device cap_rfcmim"),
    ({"units": 0}, "units 0"),
    ({"units": 12}, "units 12"),
    ({"unit": "1f"}, "unit 1f needs a side of 0.765 um, below the smallest unit side of 1.64 um"),
    ({"unit": "9p"}, "unit 9p needs a side"),
    ({"unit": "x"}, "unit 'x'"),
    ({"ratio": "1:2"}, "ratio 1:2 cannot form a common centroid on 16 units"),
    ({"units": 144, "unit": "8p"}, "units 144 of 8p give a cell side of 1048.85 um, above the bound of 1000 um"),
    ({"name": "cap-1"}, "cell name 'cap-1'"),
])
def test_refused_before_klayout(kit, no_klayout, options, problem):
    with pytest.raises(CellError, match=re.escape(problem)):
        Cap(**{"kit": kit, **options})


@pytest.mark.parametrize("options", [{}, {"units": 121, "unit": "8p"}, {"unit": "4.3f", "ratio": "1:8", "units": 9}])
def test_good_parameters_reach_klayout(kit, no_klayout, options):
    with pytest.raises(KLayoutStarted):
        Cap(**{"kit": kit, **options})


@pytest.mark.parametrize("arguments, problem", [
    (["--dev", "nokit_cmim"], "unknown device nokit_cmim"),
    (["--unit", "0"], "unit '0' must be above zero"),
    (["--unit=-5f"], "unit '-5f' must be above zero"),
    (["--unit", "5q"], "unit '5q'"),
    (["--unit", "2f"], "unit 2f needs a side"),
    (["--unit", "10p"], "unit 10p needs a side"),
    (["--units", "0"], "units 0"),
    (["--units=-16"], "units -16 must be at least 1"),
    (["--units", "20"], "units 20 is not a square count"),
    (["--units", "324"], "units 324 is above the bound"),
    (["--units", "4x"], "whole number"),
    (["--ratio", "2:3"], "ratio 2:3 cannot form a common centroid on 16 units"),
    (["--ratio", "1:15"], "ratio 1:15 cannot form a common centroid on 16 units"),
    (["--ratio", "0:4"], "ratio 0:4"),
    (["--ratio", "one:three"], "one:three"),
    (["--units", "144", "--unit", "8p"], "cell side"),
    (["--kit", "nokit"], "nokit"),
])
def test_bad_input(tmp_path, tmp_path_factory, arguments, problem):
    # no klayout on PATH, so a parameter that got past the checks would fail on the PCells instead
    environment = dict(os.environ, PATH=str(tmp_path_factory.mktemp("bin")))
    run = luc(tmp_path, "prim", "cap", *arguments, "--out", str(tmp_path / "out"), environment=environment)
    assert_one_line_error(run, problem)
    assert list(tmp_path.iterdir()) == []


def test_good_input_reaches_klayout(tmp_path, tmp_path_factory):
    environment = dict(os.environ, PATH=str(tmp_path_factory.mktemp("bin")))
    run = luc(tmp_path, "prim", "cap", "--units", "9", "--ratio", "1:8", "--out", str(tmp_path / "out"), environment=environment)
    assert_one_line_error(run, "klayout is not on PATH")
    assert list(tmp_path.iterdir()) == []


def test_example_writes_three_files(tmp_path):
    run = luc(tmp_path, "prim", "cap", "--dev", "cap_cmim", "--units", "16", "--out", str(tmp_path / "out"))
    assert run.returncode == 0, run.stderr
    name = "cap_cmim_16_100f"
    assert sorted(os.listdir(tmp_path / "out")) == [f"{name}.gds", f"{name}.pins.json", f"{name}.spice"]
    assert f"{name}: unit cap_cmim 8.11 x 8.11 um, 99.96 fF (asked 100f)" in run.stdout.splitlines()


@pytest.fixture(scope="module")
def single(kit, tmp_path_factory):
    cell = Cap(dev="cap_cmim", units=16, kit=kit)
    return cell, cell.write(tmp_path_factory.mktemp("cap"))


@pytest.fixture(scope="module")
def split(kit, tmp_path_factory):
    cell = Cap(units=16, unit="100f", ratio="1:3", kit=kit)
    return cell, cell.write(tmp_path_factory.mktemp("cap_split"))


def test_single_netlist(single):
    cell, (gds, spice, pins) = single
    assert cell.name == "cap_cmim_16_100f"
    text = spice.read_text()
    assert text.splitlines()[0] == ".subckt cap_cmim_16_100f TOP BOTTOM VSS"
    lines = instances(text)
    assert len(lines) == 36
    assert sum(line[1:3] == ["TOP", "BOTTOM"] for line in lines) == 16
    assert sum(line[1:3] == ["VSS", "VSS"] for line in lines) == 20
    assert all(line[3:] == ["cap_cmim", "w=8.11u", "l=8.11u"] for line in lines)
    assert "m=" not in text


def test_split_netlist(split):
    cell, (gds, spice, pins) = split
    assert cell.name == "cap_cmim_16_1_3_100f"
    text = spice.read_text()
    assert text.splitlines()[0] == ".subckt cap_cmim_16_1_3_100f TOP1 BOTTOM1 TOP2 BOTTOM2 VSS"
    lines = instances(text)
    assert sorted(line[0].split("_")[0] for line in lines) == ["XC1"] * 4 + ["XC2"] * 12 + ["XDUMMY"] * 20
    assert all(line[1:3] == {"XC1": ["TOP1", "BOTTOM1"], "XC2": ["TOP2", "BOTTOM2"], "XDUMMY": ["VSS", "VSS"]}[line[0].split("_")[0]]
               for line in lines)
    assert "m=" not in text


def test_value_and_size(split):
    cell, _ = split
    assert (cell.side, cell.pitch) == (8.11, 10.11)
    assert cell.value == pytest.approx(99.956e-15, abs=0.001e-15)
    assert cell.capacitances["C1"] == pytest.approx(4 * cell.value)
    assert cell.capacitances["C2"] == pytest.approx(12 * cell.value)


@pytest.mark.parametrize("fixture, expected", [
    ("single", {"TOP": ("TopMetal1", "inout"), "BOTTOM": ("Metal5", "inout"), "VSS": ("Metal5", "supply")}),
    ("split", {"TOP1": ("TopMetal1", "inout"), "BOTTOM1": ("Metal5", "inout"), "TOP2": ("TopMetal1", "inout"),
               "BOTTOM2": ("Metal5", "inout"), "VSS": ("Metal5", "supply")}),
])
def test_pins(request, fixture, expected):
    cell, (gds, spice, pins) = request.getfixturevalue(fixture)
    table = json.loads(pins.read_text())["pins"]
    assert [pin["name"] for pin in table] == list(expected)
    assert {pin["name"]: (pin["layer"], pin["direction"]) for pin in table} == expected


def test_units_on_one_grid(split, kit):
    cell, (gds, spice, pins) = split
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert {instance.trans.rot for instance in top.each_inst()} == {0}
    assert not any(instance.trans.is_mirror() for instance in top.each_inst())

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))

    mims = sorted(polygon.bbox() for polygon in region("MIM").merged().each())
    assert len(mims) == 36
    assert {(box.width(), box.height()) for box in mims} == {(8110, 8110)}
    assert {box.left for box in mims} == {index * 10110 for index in range(6)}
    assert {box.bottom for box in mims} == {index * 10110 for index in range(6)}
    # the dummies' TopVia1 lie in the gaps, outside every MIM
    vias = region("TopVia1")
    assert not vias.is_empty() and (vias & region("MIM")).is_empty()


# without dummies

@pytest.fixture(scope="module")
def bare(kit, tmp_path_factory):
    cell = Cap(units=4, unit="100f", dummies=False, kit=kit)
    return cell, cell.write(tmp_path_factory.mktemp("cap_bare"))


def test_bare_netlist(bare):
    cell, (gds, spice, pins) = bare
    assert cell.name == "cap_cmim_4_100f_bare"
    text = spice.read_text()
    assert text.splitlines()[0] == ".subckt cap_cmim_4_100f_bare TOP BOTTOM"
    lines = instances(text)
    assert [line[0] for line in lines] == ["XC_1", "XC_2", "XC_3", "XC_4"]
    assert all(line[1:] == ["TOP", "BOTTOM", "cap_cmim", "w=8.11u", "l=8.11u"] for line in lines)
    assert "VSS" not in text and "DUMMY" not in text
    assert cell.counts == {"C": 4}


def test_bare_pins(bare):
    cell, (gds, spice, pins) = bare
    table = json.loads(pins.read_text())["pins"]
    assert [(pin["name"], pin["layer"], pin["direction"]) for pin in table] == [
        ("TOP", "TopMetal1", "inout"), ("BOTTOM", "Metal5", "inout")]


def test_bare_array_has_no_dummy_units(bare, kit):
    cell, (gds, spice, pins) = bare
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))

    corners = sorted((polygon.bbox().left, polygon.bbox().bottom) for polygon in region("MIM").merged().each())
    assert corners == [(0, 0), (0, 10110), (10110, 0), (10110, 10110)]
    assert region("TopVia1").is_empty()


@pytest.mark.parametrize("units, ratio, ports", [
    (16, None, ["TOP", "BOTTOM"]),
    (16, "1:3", ["TOP1", "BOTTOM1", "TOP2", "BOTTOM2"]),
])
def test_bare_arrangement(units, ratio, ports):
    rows = arrangement(units, ratio, dummies=False)
    assert len(rows) == 4 and all(len(row) == 4 for row in rows)
    assert not tiles(rows, DUMMY)
    assert [row[1:-1] for row in arrangement(units, ratio)[1:-1]] == rows
    assert cap_module.ports(rows) == ports


@pytest.mark.parametrize("dummies", [1, 0, "no", None])
def test_dummies_not_a_bool_refused(kit, no_klayout, dummies):
    with pytest.raises(CellError, match=re.escape(f"dummies {dummies!r} is not true or false")):
        Cap(dummies=dummies, kit=kit)


@pytest.mark.parametrize("units, passed", [(169, True), (196, False)])
def test_bare_cell_side_bound(kit, no_klayout, units, passed):
    # with the dummy ring, 144 units of 8p are already above the bound
    if passed:
        with pytest.raises(KLayoutStarted):
            Cap(units=units, unit="8p", dummies=False, kit=kit)
    else:
        with pytest.raises(CellError, match=f"units {units} of 8p give a cell side of 1048.85 um"):
            Cap(units=units, unit="8p", dummies=False, kit=kit)


def test_bare_name_from_the_parameters(kit, monkeypatch):
    names = []

    def refuse(kit, variants):
        names.extend(variants)
        raise KLayoutStarted()
    monkeypatch.setattr(cap_module, "run_pcells", refuse)
    for options in ({"units": 9, "ratio": "1:8", "unit": "4.3f", "dummies": False}, {"units": 9, "dummies": True}):
        with pytest.raises(KLayoutStarted):
            Cap(kit=kit, **options)
    assert names == ["cap_cmim_9_1_8_4p3f_bare_unit", "cap_cmim_9_100f_unit"]


def test_no_dummies_writes_the_bare_cell(tmp_path, bare):
    cell, _ = bare
    run = luc(tmp_path, "prim", "cap", "--units", "4", "--no-dummies", "--out", str(tmp_path / "out"))
    assert run.returncode == 0, run.stderr
    name = "cap_cmim_4_100f_bare"
    assert sorted(os.listdir(tmp_path / "out")) == [f"{name}.gds", f"{name}.pins.json", f"{name}.spice"]
    assert (tmp_path / "out" / f"{name}.spice").read_text() == cell.spice
