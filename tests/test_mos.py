import json
import os
import re
from collections import Counter
from fractions import Fraction

import klayout.db as db
import pytest

from lucprim import CellError, Mirror, Mos, Pair
from lucprim.checks.geometry import _channels, _Design, _Nets
from lucprim.prims import mirror, mos, pair
from lucprim.prims.mos import DUMMY, MAX_DUMMIES, count, size

from test_cli import assert_one_line_error, luc

from helpers import KLayoutStarted, refuse_klayout


def centroid(roles, name):
    places = [index for index, role in enumerate(roles) if role == name]
    return Fraction(sum(places), len(places))


@pytest.mark.parametrize("ratio, factor", [
    ("1:1", 2), ("1:2", 1), ("1:1:2", 2), ("2:1:1", 2), ("1:4", 1), ("3:2:2", 1), ("1:2:3:4", 2), ("5:3", 2),
])
def test_mirror_rows_share_one_centroid(ratio, factor):
    counts = mirror.parse_ratio(ratio)
    order, multiplier = mirror.arrangement(counts)
    assert multiplier == factor
    assert [order.count(branch) for branch in range(len(counts))] == [value * factor for value in counts]
    middle = Fraction(len(order) - 1, 2)
    for branch in range(len(counts)):
        assert centroid(order, branch) == middle


def test_mirror_branches_interleaved():
    order, _ = mirror.arrangement([1, 1, 2])
    assert order == [2, 0, 1, 2, 2, 1, 0, 2]


@pytest.mark.parametrize("ratio, problem", [
    ("1:0:2", "at least 1"), ("0:1", "at least 1"), ("1", "R:N1"), ("1-2", "R:N1"), ("a:b", "R:N1"),
    ("1:1:1:1:1:1:1:1:1", "at most 8"),
])
def test_mirror_bad_ratio(ratio, problem):
    with pytest.raises(CellError, match=problem):
        mirror.arrangement(mirror.parse_ratio(ratio))


def test_mirror_too_many_units():
    with pytest.raises(CellError, match="more than 64"):
        mirror.arrangement(mirror.parse_ratio("16:16:16:18"))


@pytest.mark.parametrize("ratio, units", [("32:32", 64), ("2:2:2:2:2:2:2:50", 64), ("1:1:1:1:1:1:1:1", 16), ("31:1", 64)])
def test_mirror_ratio_at_bound(ratio, units):
    order, _ = mirror.arrangement(mirror.parse_ratio(ratio))
    assert len(order) == units


@pytest.mark.parametrize("ratio, problem", [
    ("32:33", "ratio 32:33 needs 65 units in all, more than 64"),
    ("31:1:1", "ratio 31:1:1 needs 66 units in all, more than 64"),
    ("1:" + "9" * 5000, "more than 4300 digits, above the bound of 64 units"),
])
def test_mirror_ratio_past_bound(ratio, problem):
    with pytest.raises(CellError, match=problem):
        mirror.arrangement(mirror.parse_ratio(ratio))


@pytest.mark.parametrize("dev", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("key", ["w", "l"])
def test_size_at_bound(kit, dev, key):
    assert size(kit, dev, key, "10") == 10
    with pytest.raises(CellError, match=f"{key} 10.005 um is outside the kit's range for {dev} "):
        size(kit, dev, key, "10.005")


def test_dummies_at_bound():
    assert count("dummies", MAX_DUMMIES, 0, MAX_DUMMIES) == 8
    with pytest.raises(CellError, match="dummies 9 is outside 0 to 8"):
        count("dummies", MAX_DUMMIES + 1, 0, MAX_DUMMIES)


@pytest.mark.parametrize("style, fingers, rows", [
    ("abab", 3, ["ABABAB"]),
    ("abba", 2, ["ABBA"]),
    ("abba", 4, ["ABBAABBA"]),
    ("quad", 2, ["AB", "BA"]),
    ("quad", 4, ["ABAB", "BABA"]),
])
def test_pair_arrangement(style, fingers, rows):
    assert ["".join(row) for row in pair.arrangement(style, fingers)] == rows


@pytest.mark.parametrize("style", ["abba", "quad"])
def test_pair_common_centroid(style):
    rows = pair.arrangement(style, 4)
    for name in "AB":
        xs = [Fraction(column) for row in rows for column, role in enumerate(row) if role == name]
        ys = [Fraction(index) for index, row in enumerate(rows) for role in row if role == name]
        assert sum(xs) / len(xs) == Fraction(len(rows[0]) - 1, 2)
        assert sum(ys) / len(ys) == Fraction(len(rows) - 1, 2)


@pytest.mark.parametrize("style, fingers, problem", [
    ("abba", 3, "even"), ("quad", 1, "even"), ("abcd", 2, "unknown style"), ("abab", 0, "outside 1 to 32"),
    ("abab", 33, "outside 1 to 32"),
])
def test_pair_bad_arrangement(style, fingers, problem):
    with pytest.raises(CellError, match=problem):
        pair.arrangement(style, fingers)


@pytest.mark.parametrize("style, length", [("abab", 64), ("abba", 64), ("quad", 32)])
def test_pair_fingers_at_bound(style, length):
    rows = pair.arrangement(style, 32)
    assert sum(map(len, rows)) == 64
    assert {len(row) for row in rows} == {length}


@pytest.mark.parametrize("primitive, options", [
    (Mirror, {"ratio": "32:33"}),
    (Mirror, {"w": "10.005"}),
    (Mirror, {"l": "10.005"}),
    (Mirror, {"dummies": 9}),
    (Mirror, {"ratio": "1:1:1:1:1:1:1:1:1"}),
    (Pair, {"fingers": 33}),
    (Pair, {"dummies": 9}),
    (Pair, {"w": "10.005"}),
    (Pair, {"l": "10.005"}),
])
def test_refused_before_klayout(kit, monkeypatch, primitive, options):
    def no_klayout(*arguments):
        raise AssertionError("run_pcells was called")
    monkeypatch.setattr(mos, "run_pcells", no_klayout)
    with pytest.raises(CellError):
        primitive(kit=kit, **options)


@pytest.fixture(scope="module")
def example_mirror(kit, tmp_path_factory):
    cell = Mirror(dev="sg13_lv_pmos", w=4, l=1, ratio="1:1:2", dummies=1, kit=kit)
    return cell, cell.write(tmp_path_factory.mktemp("mirror"))


@pytest.fixture(scope="module")
def quad_pair(kit, tmp_path_factory):
    cell = Pair(dev="sg13_lv_nmos", w="1u", l="0.13u", fingers=2, style="quad", dummies=0, kit=kit)
    return cell, cell.write(tmp_path_factory.mktemp("pair"))


def instances(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def test_mirror_netlist(example_mirror):
    cell, (gds, spice, pins) = example_mirror
    text = spice.read_text()
    assert text.splitlines()[0].split()[2:] == ["D0", "D1", "D2", "G", "S", "VDD"]
    lines = instances(text)
    assert len(lines) == len(cell.roles) == 10
    drains = [line[1] for line in lines]
    assert (drains.count("D0"), drains.count("D1"), drains.count("D2"), drains.count("VDD")) == (2, 2, 4, 2)
    assert all(line[5:] == ["sg13_lv_pmos", "w=4u", "l=1u", "ng=1"] for line in lines)
    assert all(line[1:5] == ["VDD"] * 4 for line in lines if line[1] == "VDD")
    assert "m=" not in text


def test_mirror_pins(example_mirror):
    cell, (gds, spice, pins) = example_mirror
    table = {pin["name"]: pin for pin in json.loads(pins.read_text())["pins"]}
    assert set(table) == {"D0", "D1", "D2", "G", "S", "VDD"}
    assert {table[name]["layer"] for name in ("D0", "D1", "D2", "S")} == {"Metal2"}
    assert table["G"]["layer"] == "Metal1"


def gate_channels(gds, kit):
    """The layout and the boxes of its gate channels, GatPoly over Activ, left to right."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    gates = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("GatPoly")))) & \
        db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    return layout, sorted(polygon.bbox() for polygon in gates.merged().each())


def test_mirror_rows_of_units(example_mirror, kit):
    cell, (gds, spice, pins) = example_mirror
    layout, channels = gate_channels(gds, kit)
    assert len(channels) == 10
    assert len({(box.width(), box.height(), box.bottom) for box in channels}) == 1
    steps = {second.left - first.left for first, second in zip(channels, channels[1:])}
    assert steps == {round(cell.pitch / layout.dbu)}
    assert [role for role in cell.roles if role == DUMMY] == [cell.roles[0], cell.roles[-1]]


# source options

@pytest.fixture(scope="module")
def separate_sources(kit, tmp_path_factory):
    cell = Mirror(dev="sg13_lv_pmos", w=6.6, l=6.6, ratio="4:4", sources="separate", kit=kit)
    return cell, cell.write(tmp_path_factory.mktemp("mirror_separate"))


@pytest.fixture(scope="module")
def bulk_sources(kit, tmp_path_factory):
    cell = Mirror(dev="sg13_lv_pmos", w=3.3, l=6.6, ratio="1:1:1:1:1:1", sources="bulk", kit=kit)
    return cell, cell.write(tmp_path_factory.mktemp("mirror_bulk"))


def pin_table(pins):
    return {pin["name"]: pin for pin in json.loads(pins.read_text())["pins"]}


def active_units(text):
    return sorted(line[1:5] for line in instances(text) if not line[0].startswith("XDUMMY"))


def beside_channels(design, nets, names):
    """For each channel, the asked names on its two sides, as a sorted tuple, counted over the row."""
    channels = _channels(design, nets, frozenset(names))
    return Counter(tuple(sorted(name for side in channel.sides for name in side)) for channel in channels)


def test_separate_sources_netlist(separate_sources):
    cell, (gds, spice, pins) = separate_sources
    assert cell.name == "mirror_pmos_4_4_w6p6_l6p6_ss"
    text = spice.read_text()
    assert text.splitlines()[0] == f".subckt {cell.name} D0 D1 G S0 S1 VDD"
    assert active_units(text) == [["D0", "G", "S0", "VDD"]] * 4 + [["D1", "G", "S1", "VDD"]] * 4
    assert [line[1:5] for line in instances(text) if line[0].startswith("XDUMMY")] == [["VDD"] * 4] * 2


def test_separate_sources_pins(separate_sources):
    cell, (gds, spice, pins) = separate_sources
    table = pin_table(pins)
    assert sorted(table) == ["D0", "D1", "G", "S0", "S1", "VDD"]
    assert {table[name]["layer"] for name in ("S0", "S1", "D0", "D1")} == {"Metal2"}


def test_separate_source_tracks_are_distinct(separate_sources):
    cell, (gds, spice, pins) = separate_sources
    table = pin_table(pins)
    design = _Design(gds)
    nets = _Nets(design, devices=True)
    found = {}
    for name in ("S0", "S1", "VDD"):
        box = db.DBox(*table[name]["box"]).to_itype(design.dbu)
        found[name] = nets.net(table[name]["layer"], box.center())
    assert {name: labels for name, (_, labels) in found.items()} == {name: {name} for name in found}
    assert len({net for net, _ in found.values()}) == 3
    beside = beside_channels(design, nets, ["D0", "D1", "S0", "S1", "VDD"])
    assert beside == Counter({("D0", "S0"): 4, ("D1", "S1"): 4, ("VDD", "VDD"): 2})


def test_bulk_sources_netlist(bulk_sources):
    cell, (gds, spice, pins) = bulk_sources
    assert cell.name == "mirror_pmos_1_1_1_1_1_1_w3p3_l6p6_sb"
    text = spice.read_text()
    drains = [f"D{index}" for index in range(6)]
    assert text.splitlines()[0] == f".subckt {cell.name} {' '.join(drains)} G VDD"
    assert active_units(text) == sorted([[drain, "G", "VDD", "VDD"] for drain in drains] * 2)


def test_bulk_sources_pins(bulk_sources, kit):
    cell, (gds, spice, pins) = bulk_sources
    names = [pin["name"] for pin in json.loads(pins.read_text())["pins"]]
    assert sorted(names) == ["D0", "D1", "D2", "D3", "D4", "D5", "G", "VDD"]
    # the ring's label is the only one of the bulk net, and the source track has none
    layout = db.Layout()
    layout.read(str(gds))
    labels = Counter()
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*kit.layer(metal, "text"))
        if index is not None:
            labels.update(text.string for text in db.Texts(layout.top_cell().begin_shapes_rec(index)).each())
    assert labels == Counter(names)


def test_bulk_source_track_and_ring_are_one_net(bulk_sources):
    cell, (gds, spice, pins) = bulk_sources
    table = pin_table(pins)
    design = _Design(gds)
    nets = _Nets(design, devices=True)
    ring = nets.net("Metal1", db.DBox(*table["VDD"]["box"]).to_itype(design.dbu).center())
    # the source track is the one nearest the row
    track_y = -(mos.TRACK_CLEARANCE + mos.TRACK_WIDTH / 2)
    track_x = db.DBox(*table["D0"]["box"]).center().x
    track = nets.net("Metal2", db.DPoint(track_x, track_y).to_itype(design.dbu))
    assert track[0] is not None and track == ring
    assert ring[1] == {"VDD"}
    drains = [f"D{index}" for index in range(6)]
    beside = beside_channels(design, nets, drains + ["VDD"])
    assert beside == Counter({**{(drain, "VDD"): 2 for drain in drains}, ("VDD", "VDD"): 2})


@pytest.mark.parametrize("sources", ["shared", "Separate", "", None, ["S0", "S1"]])
def test_mirror_unknown_sources_refused(kit, no_klayout, sources):
    with pytest.raises(CellError, match=re.escape(f"unknown sources {sources!r}: use common, separate, bulk")):
        Mirror(kit=kit, sources=sources)


@pytest.mark.parametrize("sources", ["common", "separate", "bulk"])
def test_mirror_sources_reach_klayout(kit, no_klayout, sources):
    with pytest.raises(KLayoutStarted):
        Mirror(kit=kit, sources=sources)


@pytest.mark.parametrize("rows, sources, problem", [
    ([["A", "B"], ["B", "A"]], ["S0", "S1"], "separate source tracks (S0, S1) need one row of units, not 2"),
    ([["A", "B"], ["B", "A"]], ["S0"], None),
    ([["A", "B", "B", "A"]], ["S0", "S1"], None),
])
def test_separate_source_tracks_in_one_row_only(kit, no_klayout, rows, sources, problem):
    nets = {"A": ("DA", "G", sources[0]), "B": ("DB", "G", sources[-1])}
    arguments = (kit, "rows", "sg13_lv_nmos", 1, 1, rows, nets, ["G"], sources, ["DA", "DB"])
    if problem is None:
        with pytest.raises(KLayoutStarted):
            mos.draw_units(*arguments)
    else:
        with pytest.raises(CellError, match=re.escape(problem)):
            mos.draw_units(*arguments)


@pytest.mark.parametrize("arguments, name, header, units", [
    (["--w", "2", "--l", "1", "--ratio", "1:2", "--sources", "bulk"], "mirror_nmos_1_2_w2_l1_sb", "D0 D1 G VSS",
     [["D0", "G", "VSS", "VSS"]] + [["D1", "G", "VSS", "VSS"]] * 2),
    (["--w", "0.5", "--l", "0.13", "--ratio", "2:1:1", "--dummies", "0", "--sources", "separate"],
     "mirror_nmos_2_1_1_w0p5_l0p13_ss", "D0 D1 D2 G S0 S1 S2 VSS",
     [["D0", "G", "S0", "VSS"]] * 4 + [["D1", "G", "S1", "VSS"]] * 2 + [["D2", "G", "S2", "VSS"]] * 2),
])
def test_mirror_sources_command(tmp_path, arguments, name, header, units):
    run = luc(tmp_path, "prim", "mirror", "--dev", "sg13_lv_nmos", *arguments, "--out", str(tmp_path / "out"))
    assert run.returncode == 0, run.stderr
    assert sorted(os.listdir(tmp_path / "out")) == [f"{name}.gds", f"{name}.pins.json", f"{name}.spice"]
    text = (tmp_path / "out" / f"{name}.spice").read_text()
    assert text.splitlines()[0] == f".subckt {name} {header}"
    assert active_units(text) == units


def test_quad_pair_netlist(quad_pair):
    cell, (gds, spice, pins) = quad_pair
    text = spice.read_text()
    assert text.splitlines()[0].split()[2:] == ["DA", "DB", "GA", "GB", "S", "VSS"]
    lines = instances(text)
    assert sorted(line[1:5] for line in lines) == [["DA", "GA", "S", "VSS"]] * 2 + [["DB", "GB", "S", "VSS"]] * 2
    assert [["".join(role[0] for role in row)] for row in cell.rows] == [["AB"], ["BA"]]


@pytest.mark.parametrize("arguments, problem", [
    (["prim", "mirror", "--ratio", "1:0:2"], "at least 1"),
    (["prim", "mirror", "--ratio", "1/2"], "1/2"),
    (["prim", "mirror", "--dev", "sg13_hv_nmos"], "unknown device sg13_hv_nmos"),
    (["prim", "mirror", "--w", "0.1"], "w 0.1 um is outside"),
    (["prim", "mirror", "--l", "0.12"], "l 0.12 um is outside"),
    (["prim", "mirror", "--w", "10.5"], "w 10.5 um is outside"),
    (["prim", "mirror", "--w", "0.155"], "not a multiple of 0.01"),
    (["prim", "mirror", "--l", "1.002"], "not a multiple of the kit's 0.005 um grid"),
    (["prim", "mirror", "--w", "4x"], "4x"),
    (["prim", "mirror", "--dummies", "-1"], "dummies -1"),
    (["prim", "mirror", "--dummies", "9"], "dummies 9"),
    (["prim", "mirror", "--ratio", "16:16:16:18"], "more than 64"),
    (["prim", "mirror", "--kit", "nokit"], "nokit"),
    (["prim", "mirror", "--sources", "shared"], "unknown sources 'shared': use common, separate, bulk"),
    (["prim", "pair", "--style", "abba", "--fingers", "3"], "even"),
    (["prim", "pair", "--style", "quad", "--fingers", "3"], "even"),
    (["prim", "pair", "--style", "aabb"], "aabb"),
    (["prim", "pair", "--fingers", "0"], "fingers 0"),
    (["prim", "pair", "--dev", "nokit_nmos"], "unknown device"),
    (["prim", "pair", "--l", "0.1"], "l 0.1 um is outside"),
    (["prim", "pair", "--kit", "nokit"], "unknown kit nokit"),
])
def test_bad_input(tmp_path, arguments, problem):
    run = luc(tmp_path, *arguments, "--out", str(tmp_path / "out"))
    assert_one_line_error(run, problem)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments, name", [
    (["prim", "mirror", "--dev", "sg13_lv_pmos", "--w", "4", "--l", "1", "--ratio", "1:1:2", "--dummies", "1"],
     "mirror_pmos_1_1_2_w4_l1"),
    (["prim", "pair", "--dev", "sg13_lv_nmos", "--w", "2", "--l", "1", "--fingers", "4", "--style", "abba"],
     "pair_nmos_abba_4_w2_l1"),
])
def test_examples_write_three_files(tmp_path, arguments, name):
    run = luc(tmp_path, *arguments, "--out", str(tmp_path / "out"))
    assert run.returncode == 0, run.stderr
    assert sorted(os.listdir(tmp_path / "out")) == [f"{name}.gds", f"{name}.pins.json", f"{name}.spice"]


# single device

@pytest.fixture(scope="module")
def pmos_device(kit, tmp_path_factory):
    cell = Mos(kit=kit)
    return cell, cell.write(tmp_path_factory.mktemp("mos_pmos"))


@pytest.fixture(scope="module")
def nmos_device(kit, tmp_path_factory):
    cell = Mos(dev="sg13_lv_nmos", w=1, l=0.13, fingers=3, dummies=2, kit=kit)
    return cell, cell.write(tmp_path_factory.mktemp("mos_nmos"))


@pytest.mark.parametrize("fixture, name, bulk, model, size", [
    ("pmos_device", "mos_pmos_4_w10_l2", "VDD", "sg13_lv_pmos", ["w=10u", "l=2u"]),
    ("nmos_device", "mos_nmos_3_w1_l0p13", "VSS", "sg13_lv_nmos", ["w=1u", "l=0.13u"]),
])
def test_mos_netlist(request, fixture, name, bulk, model, size):
    cell, (gds, spice, pins) = request.getfixturevalue(fixture)
    assert cell.name == name and gds.name == f"{name}.gds"
    text = spice.read_text()
    assert text == cell.spice
    assert text.splitlines()[0] == f".subckt {name} D G S {bulk}"
    assert text.splitlines()[-1] == f".ends {name}"
    lines = instances(text)
    dummies = len(cell.roles) - cell.fingers
    assert len(lines) == cell.fingers + dummies
    assert [line[0] for line in lines] == ([f"XDUMMY_{index}" for index in range(1, dummies // 2 + 1)]
                                           + [f"XM_{index}" for index in range(1, cell.fingers + 1)]
                                           + [f"XDUMMY_{index}" for index in range(dummies // 2 + 1, dummies + 1)])
    for line in lines:
        terminals = [bulk] * 4 if line[0].startswith("XDUMMY") else ["D", "G", "S", bulk]
        assert line[1:] == terminals + [model] + size + ["ng=1"]
    assert "m=" not in text


def test_mos_pins(pmos_device, kit):
    cell, (gds, spice, pins) = pmos_device
    table = {pin["name"]: pin for pin in json.loads(pins.read_text())["pins"]}
    assert set(table) == {"D", "G", "S", "VDD"}
    assert (table["D"]["layer"], table["S"]["layer"], table["G"]["layer"]) == ("Metal2", "Metal2", "Metal1")
    assert (table["G"]["direction"], table["VDD"]["layer"], table["VDD"]["direction"]) == ("input", "Metal1", "supply")
    # the bulk pin is a piece of the tap ring: on the ring's Activ, below the source and drain tracks
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    box = db.Region(db.DBox(*table["VDD"]["box"]).to_itype(layout.dbu))
    assert (box - activ).is_empty()
    assert table["VDD"]["box"][3] < min(table["D"]["box"][1], table["S"]["box"][1])


def test_mos_units_in_one_row(pmos_device, kit):
    cell, (gds, spice, pins) = pmos_device
    layout, channels = gate_channels(gds, kit)
    assert len(channels) == len(cell.roles) == 6
    assert {(box.width(), box.height(), box.bottom) for box in channels} == {(2000, 10000, channels[0].bottom)}
    assert {second.left - first.left for first, second in zip(channels, channels[1:])} == {round(cell.pitch / layout.dbu)}


@pytest.fixture
def no_klayout(monkeypatch):
    refuse_klayout(monkeypatch, mos)


@pytest.mark.parametrize("options, problem", [
    ({"fingers": 0}, "fingers 0 is outside 1 to 64"),
    ({"fingers": 65}, "fingers 65 is outside 1 to 64"),
    ({"fingers": True}, "fingers True is not a whole number"),
    ({"fingers": 4.0}, "fingers 4.0 is not a whole number"),
    ({"dummies": 9}, "dummies 9 is outside 0 to 8"),
    ({"w": "4.002"}, "w 4.002 um is not a multiple of the kit's 0.005 um grid"),
    ({"l": "1.0025"}, "l 1.0025 um is not a multiple of the kit's 0.005 um grid"),
    ({"w": "10.005"}, "w 10.005 um is outside the kit's range for sg13_lv_pmos"),
    ({"dev": "nokit_pmos"}, "unknown device nokit_pmos"),
    ({"name": "mos-1"}, "cell name 'mos-1' is not a plain identifier"),
])
def test_mos_refused_before_klayout(kit, no_klayout, options, problem):
    with pytest.raises(CellError, match=re.escape(problem)):
        Mos(kit=kit, **options)


@pytest.mark.parametrize("options", [{}, {"fingers": 64, "dummies": 8}, {"fingers": 1, "dummies": 0},
                                     {"dev": "sg13_lv_nmos", "w": "0.15", "l": "0.13"}])
def test_mos_good_parameters_reach_klayout(kit, no_klayout, options):
    with pytest.raises(KLayoutStarted):
        Mos(kit=kit, **options)


@pytest.mark.parametrize("arguments, problem", [
    (["--fingers", "0"], "fingers 0 is outside 1 to 64"),
    (["--fingers", "65"], "fingers 65 is outside 1 to 64"),
    (["--fingers", "4x"], "'4x' is not a whole number"),
    (["--dummies", "9"], "dummies 9 is outside 0 to 8"),
    (["--w", "4.002"], "w 4.002 um is not a multiple of the kit's 0.005 um grid"),
    (["--l", "0.1"], "l 0.1 um is outside the kit's range"),
    (["--dev", "nokit_pmos"], "unknown device nokit_pmos"),
    (["--name", "mos-1"], "cell name 'mos-1'"),
    (["--kit", "nokit"], "unknown kit nokit"),
])
def test_mos_bad_input(tmp_path, tmp_path_factory, arguments, problem):
    # no klayout on PATH, so a parameter that got past the checks would fail on the PCells instead
    environment = dict(os.environ, PATH=str(tmp_path_factory.mktemp("bin")))
    run = luc(tmp_path, "prim", "mos", *arguments, "--out", str(tmp_path / "out"), environment=environment)
    assert_one_line_error(run, problem)
    assert list(tmp_path.iterdir()) == []


def test_mos_example_writes_three_files(tmp_path):
    arguments = ["--dev", "sg13_lv_nmos", "--w", "2", "--l", "0.5", "--fingers", "2", "--dummies", "0"]
    run = luc(tmp_path, "prim", "mos", *arguments, "--out", str(tmp_path / "out"))
    assert run.returncode == 0, run.stderr
    name = "mos_nmos_2_w2_l0p5"
    assert sorted(os.listdir(tmp_path / "out")) == [f"{name}.gds", f"{name}.pins.json", f"{name}.spice"]
    text = (tmp_path / "out" / f"{name}.spice").read_text()
    assert text.splitlines()[0] == f".subckt {name} D G S VSS"
    assert [line[1:5] for line in instances(text)] == [["D", "G", "S", "VSS"]] * 2
