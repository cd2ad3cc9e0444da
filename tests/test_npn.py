import json

import klayout.db as db
import pytest

from lucprim import CellError, Npn
from lucprim.prims import npn
from lucprim.prims.npn import MAX_DEVICES, netlist, pattern

PORTS = ["C1", "B1", "E1", "C2", "B2", "E2", "VSS"]
TIED_PORTS = ["C1", "E1", "C2", "E2", "VSS"]


def count(rows, role):
    return sum(row.count(role) for row in rows)


def dummy_ring(rows):
    edges = rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]
    return set(edges) == {"D"}


def instances(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def subckt_ports(spice):
    return spice.splitlines()[0].split()[2:]


def test_centroid_1_8():
    rows = pattern("1:8", centroid=True)
    assert (len(rows), len(rows[0])) == (5, 5)
    assert rows[2][2] == "Q1"
    assert (count(rows, "Q1"), count(rows, "Q2"), count(rows, "D")) == (1, 8, 16)
    assert dummy_ring(rows)


def test_centroid_16_units():
    rows = pattern("1:8", centroid=True, units=16)
    assert (len(rows), len(rows[0])) == (14, 14)
    assert (count(rows, "Q1"), count(rows, "Q2")) == (16, 128)
    assert dummy_ring(rows)


@pytest.mark.parametrize("units, side", [(4, 8), (9, 11), (25, 17)])
def test_centroid_square_units(units, side):
    rows = pattern("1:8", centroid=True, units=units)
    assert (len(rows), len(rows[0])) == (side, side)
    assert (count(rows, "Q1"), count(rows, "Q2")) == (units, 8 * units)
    assert dummy_ring(rows)


def test_plain_1_7():
    rows = pattern("1:7", centroid=False)
    assert (count(rows, "Q1"), count(rows, "Q2")) == (1, 7)
    assert len({len(row) for row in rows}) == 1
    assert dummy_ring(rows)


@pytest.mark.parametrize("ratio, centroid, units, message", [
    ("1:7", True, 1, "common centroid"),
    ("2:16", True, 1, "common centroid"),
    ("1:8", True, 0, "positive count"),
    ("1:8", True, -1, "positive count"),
    ("1:8", True, 5, "units 5"),
    ("1-8", True, 1, "form M:N"),
    ("0:8", True, 1, "positive"),
    ("1:0", True, 1, "positive"),
])
def test_pattern_errors(ratio, centroid, units, message):
    with pytest.raises(CellError, match=message):
        pattern(ratio, centroid=centroid, units=units)


@pytest.mark.parametrize("ratio, centroid, units, side", [
    ("1:9999", False, 1, 102),
    ("1:1", False, 5000, 102),
    ("1:8", True, 1089, 101),
    ("1:9800", True, 1, 101),
])
def test_pattern_at_bound(ratio, centroid, units, side):
    rows = pattern(ratio, centroid=centroid, units=units)
    assert (len(rows), len(rows[0])) == (side, side)
    assert count(rows, "Q1") + count(rows, "Q2") <= MAX_DEVICES
    assert dummy_ring(rows)


@pytest.mark.parametrize("ratio, centroid, units, message", [
    ("1:10000", False, 1, "ratio 1:10000 with units 1 gives 10001 devices"),
    ("1:1", False, 5001, "units 5001 gives 10002 devices"),
    ("1:8", True, 1156, "units 1156 gives 10404 devices"),
    ("1:10200", True, 1, "ratio 1:10200"),
    ("1:8", False, 10 ** 12, "more than 10000"),
    ("1:8", True, 10 ** 12, "more than 10000"),
    ("1:" + "9" * 5000, False, 1, "more than 4300 digits"),
])
def test_pattern_past_bound(ratio, centroid, units, message):
    with pytest.raises(CellError, match=message):
        pattern(ratio, centroid=centroid, units=units)


@pytest.mark.parametrize("options", [
    {"ratio": "1:10000", "centroid": False},
    {"ratio": "1:8", "centroid": True, "units": 1156},
    {"ratio": "1:8", "centroid": True, "units": 0},
    {"ratio": "1:7", "centroid": True},
    {"dev": "npn13G2_x"},
])
def test_refused_before_klayout(kit, monkeypatch, options):
    def no_klayout(*arguments):
        raise AssertionError("run_pcells was called")
    monkeypatch.setattr(npn, "run_pcells", no_klayout)
    with pytest.raises(CellError):
        Npn(kit=kit, **options)


def test_spice_one_line_per_unit(npn_centroid):
    lines = instances(npn_centroid.cell.spice)
    roles = [line[0].split("_")[0] for line in lines]
    assert (len(lines), roles.count("XQ1"), roles.count("XQ2"), roles.count("XD")) == (25, 1, 8, 16)


def test_spice_has_no_multiplier(npn_centroid, npn_centroid_tie):
    for built in (npn_centroid, npn_centroid_tie):
        assert "m=" not in built.spice.read_text().lower()


def test_spice_ports(npn_centroid):
    spice = npn_centroid.spice.read_text()
    assert subckt_ports(spice) == PORTS
    for line in instances(spice):
        role = line[0].split("_")[0][1:]
        if role != "D":
            assert line[1:5] == [f"C{role[1]}", f"B{role[1]}", f"E{role[1]}", "VSS"]


def test_dummies_on_vss(npn_centroid):
    dummies = [line for line in instances(npn_centroid.cell.spice) if line[0].startswith("XD_")]
    assert dummies and all(line[1:5] == ["VSS"] * 4 for line in dummies)


def test_tie_ports(npn_centroid_tie):
    spice = npn_centroid_tie.spice.read_text()
    assert subckt_ports(spice) == TIED_PORTS
    devices = [line for line in instances(spice) if line[0].startswith("XQ")]
    assert len(devices) == 9
    assert all(line[2] == line[1] for line in devices)


@pytest.mark.parametrize("which, ports", [("npn_centroid", PORTS), ("npn_centroid_tie", TIED_PORTS)])
def test_pins_name_every_port(request, kit, which, ports):
    built = request.getfixturevalue(which)
    pins = json.loads(built.pins.read_text())["pins"]
    assert sorted(pin["name"] for pin in pins) == sorted(ports)
    layout = db.Layout()
    layout.read(str(built.gds))
    top = layout.top_cell()
    for pin in pins:
        assert pin["layer"] in ("Metal4", "Metal1")
        x1, y1, x2, y2 = pin["box"]
        assert x1 < x2 and y1 < y2
        shapes = top.shapes(layout.find_layer(*kit.layer(pin["layer"], "pin")))
        assert db.DBox(x1, y1, x2, y2) in [shape.dbbox() for shape in shapes.each()]
        labels = top.shapes(layout.find_layer(*kit.layer(pin["layer"], "text")))
        assert pin["name"] in [shape.text_string for shape in labels.each() if shape.is_text()]


def test_gds_unit_instances(npn_centroid):
    layout = db.Layout()
    layout.read(str(npn_centroid.gds))
    top = layout.top_cell()
    unit = layout.cell(f"{top.name}_unit")
    assert sum(1 for instance in top.each_inst() if instance.cell_index == unit.cell_index()) == 25


def test_sixteen_unit_netlist_has_one_line_per_unit():
    text = netlist("npn_16x128", pattern("1:8", True, 16), tie=True)
    lines = text.splitlines()
    assert sum(line.startswith("XQ1_") for line in lines) == 16
    assert sum(line.startswith("XQ2_") for line in lines) == 128
    assert sum(line.startswith("XD_") for line in lines) == 52
    assert all(line.split()[1] == line.split()[2] for line in lines if line.startswith("XQ"))
