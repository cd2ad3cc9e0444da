from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from lucprim import Kit, Res
from lucprim.prims.res import read_network
from lucprim.checks.geometry import GeometryError
from lucprim.checks.res import check_res, layers, main

from helpers import broken_gds

BANDGAP_NETWORK = Path(__file__).resolve().parents[1] / "designs" / "bandgap" / "bandgap_res.toml"
BANDGAP_RESISTORS = ["R1=VE2,VSS_R1", "R2=VREF,VSS_R2", "R4=VR4,VSS", "RS4=VDD,VS4", "RS5=VDD,VS5"]
PITCH = 2000  # dbu between unit left edges
WIDTH = 1000
LENGTH = 5000
HEAD = 430
TRACK_GAP = 600  # from a pad to the nearest track, and from track to track
TRACK_WIDTH = 300
RING_GAP = 5000  # from the outermost tracks and units to the ring's inner edge
RING_WIDTH = 500

GROUND_TRACK = "ring"  # a dummy's pads run on Metal1 straight to the ring
SINGLE = "DRRRRD"
TWO = "D1212D"


def put(layout, cell, name, shape, purpose=None):
    key = name if purpose is None else (name, purpose)
    cell.shapes(layout.layer(*layers()[key])).insert(shape)


def unit_cell(layout, length, cells):
    """An rppd unit as the kit draws it, but with both contacts off centre in x so that a mirrored unit differs."""
    if length not in cells:
        cell = layout.create_cell(f"unit_{length}")
        put(layout, cell, "PolyRes", db.Box(0, 0, WIDTH, length))
        for low, high in ((-HEAD, 0), (length, length + HEAD)):
            put(layout, cell, "GatPoly", db.Box(0, low, WIDTH, high))
        put(layout, cell, "Cont", db.Box(70, -360, 830, -200))
        put(layout, cell, "Cont", db.Box(70, length + 200, 830, length + 360))
        put(layout, cell, "Metal1", db.Box(20, -HEAD, WIDTH - 20, -130))
        put(layout, cell, "Metal1", db.Box(20, length + 130, WIDTH - 20, length + HEAD))
        cells[length] = cell
    return cells[length]


def ends(kind, nets=None):
    """The nets of a unit's top and bottom pad: R is the one resistor, a digit one of several, and nets gives others."""
    if nets and kind in nets:
        return nets[kind]
    if kind == "R":
        return "TOP", "BOTTOM"
    if kind.isdigit():
        return f"TOP{kind}", f"BOTTOM{kind}"
    return None, None


def draw(path, pattern, moves=None, lengths=None, mirrored=(), tied=None, reverse=False, ring=True, extra=(), nets=None):
    """A bank of units, one per character of pattern from left to right; '.' leaves a place empty.

    D is a dummy tied to the ring, F a unit wired to nothing. moves shifts single units by (dx, dy) dbu,
    lengths gives them another length, mirrored mirrors them in x, and tied joins the top pad of a unit to
    another net's track as well, all keyed by place. reverse writes the units into the GDS from right to left.
    Each item of extra is a layer name, a shape and optionally a purpose. nets maps further kinds of unit to
    the nets of their top and bottom pads.
    """
    moves, lengths, tied = moves or {}, lengths or {}, tied or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("res_bank")
    cells = {}
    places = [place for place, kind in enumerate(pattern) if kind != "."]
    terminals = {"top": {}, "bottom": {}}
    for place in (places[::-1] if reverse else places):
        kind = pattern[place]
        dx, dy = moves.get(place, (0, 0))
        x = place * PITCH + dx
        length = lengths.get(place, LENGTH)
        cell = unit_cell(layout, length, cells)
        if place in mirrored:
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M90, db.Vector(x + WIDTH, dy))))
        else:
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, dy)))
        upper, lower = ends(kind, nets)
        for side, net in (("top", upper), ("bottom", lower), ("top", tied.get(place))):
            if net:
                terminals[side].setdefault(net, []).append((x + WIDTH // 2, dy + (length + HEAD if side == "top" else -HEAD)))
        if kind == "D":
            terminals["top"].setdefault(GROUND_TRACK, []).append((x + WIDTH // 2, dy + length + HEAD))
            terminals["bottom"].setdefault(GROUND_TRACK, []).append((x + WIDTH // 2, dy - HEAD))
    right = len(pattern) * PITCH
    high = LENGTH + HEAD + RING_GAP + 3 * TRACK_GAP
    low = -HEAD - RING_GAP - 3 * TRACK_GAP
    for side in ("top", "bottom"):
        nets = sorted(net for net in terminals[side] if net != GROUND_TRACK)
        for index, net in enumerate(nets):
            offset = (index + 1) * TRACK_GAP
            y = LENGTH + HEAD + offset if side == "top" else -HEAD - offset
            xs = [x for x, _ in terminals[side][net]]
            put(layout, top, "Metal2", db.Box(min(xs) - 300, y - TRACK_WIDTH // 2, max(xs) + 300, y + TRACK_WIDTH // 2))
            for x, pad in terminals[side][net]:
                put(layout, top, "Metal1", db.Box(x - 130, min(pad, y), x + 130, max(pad, y)))
                put(layout, top, "Via1", db.Box(x - 95, y - 95, x + 95, y + 95))
            if net.startswith("BOTTOM"):
                # a short riser on Metal3 carries the label, so that Via2 and Metal3 are traced too
                x = max(xs) + 150
                put(layout, top, "Via2", db.Box(x - 95, y - 95, x + 95, y + 95))
                put(layout, top, "Metal3", db.Box(x - 150, y - 150, x + 150, y + 150))
                put(layout, top, "Metal3", db.Text(net, db.Trans(x, y)), "text")
            elif net == "TAP":
                put(layout, top, "Metal2", db.Text(net, db.Trans(min(xs), y)), "label")
            else:
                put(layout, top, "Metal2", db.Text(net, db.Trans(min(xs), y)), "text")
        for x, pad in terminals[side].get(GROUND_TRACK, []):
            edge = high + RING_WIDTH // 2 if side == "top" else low - RING_WIDTH // 2
            put(layout, top, "Metal1", db.Box(x - 130, min(pad, edge), x + 130, max(pad, edge)))
    if ring:
        outer = db.Box(-RING_GAP - RING_WIDTH, low - RING_WIDTH, right + RING_GAP + RING_WIDTH, high + RING_WIDTH)
        band = db.Region(outer) - db.Region(outer.enlarged(-RING_WIDTH, -RING_WIDTH))
        top.shapes(layout.layer(*layers()["Activ"])).insert(band)
        implant = db.Region(outer.enlarged(100, 100)) - db.Region(outer.enlarged(-RING_WIDTH - 100, -RING_WIDTH - 100))
        top.shapes(layout.layer(*layers()["pSD"])).insert(implant)
        top.shapes(layout.layer(*layers()["Metal1"])).insert(band)
        middle = outer.center().x
        for y in (outer.bottom, outer.top - RING_WIDTH):
            put(layout, top, "Cont", db.Box(middle + 170, y + 170, middle + 330, y + 330))
        put(layout, top, "Metal1", db.Text("VSS", db.Trans(middle, outer.bottom + RING_WIDTH // 2)), "text")
    for item in extra:
        put(layout, top, *item)
    layout.write(str(path))
    return path


def named(path, **options):
    return {result.name: result for result in check_res(path, **options)}


def test_single_resistor_passes(tmp_path):
    found = check_res(draw(tmp_path / "a.gds", SINGLE))
    assert [result.name for result in found] == ["res.pitch", "res.dummies", "res.guard_ring"]
    assert all(result.passed for result in found), [result.line() for result in found]
    assert "6 units of 1.000 x 5.000 um in one row at y = 0.000 um, pitch 2.000 um" in found[0].text


def test_two_resistors_pass(tmp_path):
    found = check_res(draw(tmp_path / "a.gds", TWO))
    assert [result.name for result in found] == ["res.pitch", "res.dummies", "res.centroid", "res.guard_ring"]
    assert all(result.passed for result in found), [result.line() for result in found]


@pytest.mark.parametrize("move", [(5, 0), (-5, 0), (1, 0)])
@pytest.mark.parametrize("place", [0, 1, 4])
def test_unit_off_the_pitch_fails(tmp_path, place, move):
    pitch = named(draw(tmp_path / "a.gds", SINGLE, moves={place: move}))["res.pitch"]
    assert not pitch.passed
    assert pitch.value == 1
    assert pitch.where == f"({(place * PITCH + move[0] + WIDTH / 2) / 1000:.3f}, 2.500)"
    assert f"1 unit off the 2.000 um pitch, first at {pitch.where} um ({move[0] / 1000:+.3f} um)" in pitch.text


def test_unit_off_the_row_fails(tmp_path):
    pitch = named(draw(tmp_path / "a.gds", SINGLE, moves={2: (0, 5)}))["res.pitch"]
    assert not pitch.passed
    assert "1 unit off the row at y = 0.000 um, first at (4.500, 2.505) um (+0.005 um)" in pitch.text


@pytest.mark.parametrize("length", [LENGTH + 5, LENGTH - 5])
@pytest.mark.parametrize("place", [0, 3])
def test_unit_of_another_length_fails(tmp_path, place, length):
    pitch = named(draw(tmp_path / "a.gds", SINGLE, lengths={place: length}))["res.pitch"]
    assert not pitch.passed
    assert pitch.value == 1
    assert f"1 unit not 1.000 x 5.000 um, first at ({place * 2 + 0.5:.3f}" in pitch.text
    assert f"(1.000 x {length / 1000:.3f} um)" in pitch.text
    assert "heads or contacts" not in pitch.text


@pytest.mark.parametrize("place", [0, 2])
def test_mirrored_unit_fails(tmp_path, place):
    pitch = named(draw(tmp_path / "a.gds", SINGLE, mirrored={place}))["res.pitch"]
    assert not pitch.passed
    assert pitch.value == 1
    assert f"1 unit with heads or contacts placed otherwise than the others, first at ({place * 2 + 0.5:.3f}, 2.500) um" in pitch.text


def test_dummy_between_resistor_units_passes(tmp_path):
    found = named(draw(tmp_path / "a.gds", "DRRDRRD"))
    assert found["res.dummies"].passed, found["res.dummies"].text


# a unit on TOP is joined through the resistor's units to BOTTOM as well
@pytest.mark.parametrize("place, net, side, carried", [
    (0, "TOP", "left", "BOTTOM, TOP"),
    (5, "TOP", "right", "BOTTOM, TOP"),
    (0, "TAP", "left", "TAP"),
    (5, "TAP", "right", "TAP"),
])
def test_dummy_on_a_port_net_fails(tmp_path, place, net, side, carried):
    pattern = "".join("F" if index == place else kind for index, kind in enumerate(SINGLE))
    dummies = named(draw(tmp_path / "a.gds", pattern, tied={place: net}))["res.dummies"]
    assert not dummies.passed
    assert dummies.value == 1
    assert dummies.text == f"the {side} end unit at ({place * 2 + 0.5:.3f}, 2.500) um is not a dummy: its net carries {carried}"


def test_dummy_tied_to_both_vss_and_top_fails_at_both_ends(tmp_path):
    # the ring joins the two dummies, so TOP reaches both
    dummies = named(draw(tmp_path / "a.gds", SINGLE, tied={5: "TOP"}))["res.dummies"]
    assert not dummies.passed
    assert dummies.value == 2
    assert dummies.where == "(0.500, 2.500)"


@pytest.mark.parametrize("pattern, side, where", [(".RRRRD", "left", "(2.500, 2.500)"), ("DRRRR.", "right", "(8.500, 2.500)")])
def test_missing_dummy_fails(tmp_path, pattern, side, where):
    dummies = named(draw(tmp_path / "a.gds", pattern))["res.dummies"]
    assert not dummies.passed
    assert dummies.value == 1
    assert dummies.where == where
    assert f"the {side} end unit at {where} um is not a dummy: its net carries BOTTOM, TOP" in dummies.text


def test_both_dummies_missing_fails(tmp_path):
    dummies = named(draw(tmp_path / "a.gds", ".RRRR."))["res.dummies"]
    assert not dummies.passed
    assert dummies.value == 2


@pytest.mark.parametrize("pattern", ["FRRRRD", "DRRRRF"])
def test_floating_dummy_fails(tmp_path, pattern):
    dummies = named(draw(tmp_path / "a.gds", pattern))["res.dummies"]
    assert not dummies.passed
    assert "its net carries no VSS label" in dummies.text


def test_centroids_one_pitch_apart_pass(tmp_path):
    centroid = named(draw(tmp_path / "a.gds", TWO))["res.centroid"]
    assert centroid.passed
    assert centroid.value == pytest.approx(2.0)
    assert centroid.limit == pytest.approx(2.0)
    assert "resistor 1 (2 units) at x = 4.5000 um, resistor 2 (2 units) at x = 6.5000 um" in centroid.text


def test_centroids_just_past_one_pitch_fail(tmp_path):
    # resistor 1 at 39/8 places, resistor 2 at place 6: 9/8 pitches apart
    centroid = named(draw(tmp_path / "a.gds", "D111112111D"))["res.centroid"]
    assert not centroid.passed
    assert centroid.value == pytest.approx(2.25)
    assert "1.125 pitches (limit 1 pitch, 2.0000 um)" in centroid.text


def test_tolerance_in_pitches(tmp_path):
    path = draw(tmp_path / "a.gds", "D111112111D")
    assert named(path, tolerance_pitch=1.125)["res.centroid"].passed
    assert not named(path, tolerance_pitch=1.12)["res.centroid"].passed
    assert not named(draw(tmp_path / "b.gds", TWO), tolerance_pitch=0.99)["res.centroid"].passed


# pairs (1, 2), (1, 3), (2, 3) of the first pattern are 5/6, 1/3 and 1/2 pitch apart; the second swaps 1 and 3
@pytest.mark.parametrize("pattern, worst", [("D1231312D", ("1", "2")), ("D3213132D", ("2", "3"))])
@pytest.mark.parametrize("reverse", [False, True])
def test_farthest_pair_is_reported(tmp_path, pattern, worst, reverse):
    centroid = named(draw(tmp_path / "a.gds", pattern, reverse=reverse), tolerance_pitch=0.8)["res.centroid"]
    assert not centroid.passed
    assert centroid.value == pytest.approx(float(Fraction(5, 6) * 2))
    assert centroid.text.startswith(f"resistors {worst[0]} and {worst[1]} centroids 1.6667 um apart, 0.833 pitches")
    assert "the farthest of 3 pairs" in centroid.text
    assert named(tmp_path / "a.gds", tolerance_pitch=0.85)["res.centroid"].passed


def test_short_between_resistors_fails(tmp_path):
    # a Metal2 bridge from the TOP1 track (nearest the bank) to the TOP2 track
    bridge = ("Metal2", db.Box(5400, LENGTH + HEAD + TRACK_GAP, 5600, LENGTH + HEAD + 2 * TRACK_GAP))
    centroid = named(draw(tmp_path / "a.gds", TWO, extra=[bridge]))["res.centroid"]
    assert not centroid.passed
    assert "4 units are on the nets of several resistors, first at (2.500, 2.500) um on BOTTOM1, BOTTOM2, TOP1, TOP2" in centroid.text


def test_resistor_without_units_fails(tmp_path):
    # a TOP3 track with no unit on it
    track = [("Metal2", db.Box(0, -3000, 1000, -2700)), ("Metal2", db.Text("TOP3", db.Trans(500, -2850)), "text")]
    centroid = named(draw(tmp_path / "a.gds", TWO, extra=track))["res.centroid"]
    assert not centroid.passed
    assert centroid.value is None
    assert "no unit on resistor 3 (TOP3, BOTTOM3)" in centroid.text


def test_missing_ring_fails(tmp_path):
    ring = named(draw(tmp_path / "a.gds", SINGLE, ring=False))["res.guard_ring"]
    assert not ring.passed
    assert "no tap ring" in ring.text


def test_ring_not_around_every_unit_fails(tmp_path):
    # a unit beyond the ring's right edge
    far = ("PolyRes", db.Box(40000, 0, 41000, LENGTH))
    found = named(draw(tmp_path / "a.gds", SINGLE, extra=[far]))
    assert not found["res.guard_ring"].passed


@pytest.mark.parametrize("pattern, problem", [
    ("DR", "2 PolyRes units, too few"),
    ("", "no PolyRes shapes"),
])
def test_banks_that_cannot_be_judged_raise(tmp_path, pattern, problem):
    path = draw(tmp_path / "a.gds", pattern, extra=[("Metal1", db.Box(0, 0, 100, 100))])
    with pytest.raises(GeometryError, match=problem):
        check_res(path)


def test_units_in_two_rows_raise(tmp_path):
    with pytest.raises(GeometryError, match="units not in one row"):
        check_res(draw(tmp_path / "a.gds", SINGLE, moves={3: (0, LENGTH + 2000)}))


def test_polyres_not_a_rectangle_raises(tmp_path):
    notch = ("PolyRes", db.Box(WIDTH, 1000, WIDTH + 200, 1200))
    with pytest.raises(GeometryError, match="is not a rectangle"):
        check_res(draw(tmp_path / "a.gds", SINGLE, extra=[notch]))


def test_bank_without_port_labels_raises(tmp_path):
    with pytest.raises(GeometryError, match="no TOP or BOTTOM label"):
        check_res(draw(tmp_path / "a.gds", "DFFD"))


def test_labels_of_one_and_several_resistors_raise(tmp_path):
    with pytest.raises(GeometryError, match="mix one resistor"):
        check_res(draw(tmp_path / "a.gds", "DR1D"))


@pytest.mark.parametrize("tolerance", [-1, "x", float("nan"), float("inf"), True])
def test_bad_tolerance_raises(tmp_path, tolerance):
    with pytest.raises(GeometryError, match="tolerance"):
        check_res(draw(tmp_path / "a.gds", TWO), tolerance_pitch=tolerance)


def test_unreadable_files_exit_2(tmp_path, capsys):
    for path in broken_gds(tmp_path, layers()["Metal1"]):
        with pytest.raises(GeometryError):
            check_res(path)
        assert main([str(path)]) == 2
        captured = capsys.readouterr()
        assert captured.out == ""
        assert captured.err.startswith("geometry: error: ") and captured.err.count("\n") == 1


def test_main(tmp_path, capsys):
    assert main([str(draw(tmp_path / "two.gds", TWO))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["PASS res.pitch", "PASS res.dummies", "PASS res.centroid", "PASS res.guard_ring", "GEOMETRY PASS"]
    assert main([str(tmp_path / "two.gds"), "--tolerance", "0.5"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("FAIL res.centroid") and lines[-1] == "GEOMETRY FAIL"


@pytest.mark.parametrize("argv", [[], ["a.gds", "b.gds"], ["a.gds", "--tolerance"], ["a.gds", "--colour", "red"], ["a.gds", "--tolerance", "-1"]])
def test_main_bad_arguments(tmp_path, capsys, argv):
    path = draw(tmp_path / "a.gds", TWO)
    argv = [str(path) if argument == "a.gds" else argument for argument in argv]
    assert main(argv) == 2
    error = capsys.readouterr().err
    assert error.startswith("geometry: error: ") and error.count("\n") == 1


@pytest.fixture(scope="session")
def res_cells(tmp_path_factory):
    kit = Kit()
    cells = {"trimmed": Res(unit="5k", series=12, trim=3, kit=kit), "two": Res(unit="2k", resistors="2:5", kit=kit),
             "bandgap": Res(**read_network(BANDGAP_NETWORK), name="bandgap_res", kit=kit)}
    folder = tmp_path_factory.mktemp("res_check")
    return {name: cell.write(folder)[0] for name, cell in cells.items()}


@pytest.mark.parametrize("name, checks", [
    ("trimmed", ["res.pitch", "res.dummies", "res.guard_ring"]),
    ("two", ["res.pitch", "res.dummies", "res.centroid", "res.guard_ring"]),
])
def test_primitive_cells_pass(res_cells, name, checks):
    found = check_res(res_cells[name])
    assert [result.name for result in found] == checks
    assert all(result.passed for result in found), [result.line() for result in found]


@pytest.mark.parametrize("name", ["trimmed", "two"])
def test_primitive_cell_with_first_body_moved_fails(res_cells, tmp_path, name):
    """The first unit's PolyRes moved by one grid step in x, its heads left in place."""
    layout = db.Layout()
    layout.read(str(res_cells[name]))
    top = layout.top_cell()
    first = min((instance for instance in top.each_inst() if instance.cell.name.endswith("_unit")),
                key=lambda instance: instance.trans.disp.x)
    moved = first.cell.dup()
    body = layout.layer(*layers()["PolyRes"])
    step = round(Kit().rule("grid") / layout.dbu)
    moved.shapes(body).transform(db.Trans(step, 0))
    first.cell_index = moved.cell_index()
    path = tmp_path / "moved.gds"
    layout.write(str(path))
    pitch = {result.name: result for result in check_res(path)}["res.pitch"]
    assert not pitch.passed
    assert "1 unit off the 2.000 um pitch, first at (0.505," in pitch.text
    assert "1 unit with heads or contacts placed otherwise than the others, first at (0.505," in pitch.text


def test_network_cell_passes(res_cells):
    found = check_res(res_cells["bandgap"], resistors=BANDGAP_RESISTORS)
    assert [result.name for result in found] == ["res.pitch", "res.dummies", "res.centroid", "res.guard_ring"]
    assert all(result.passed for result in found), [result.line() for result in found]
    centroid = found[2]
    assert "resistor R1 (89 units)" in centroid.text and "resistor R2 (26 units)" in centroid.text


def test_network_cell_with_a_unit_moved_fails(res_cells, tmp_path):
    """The unit nearest the bank's centre moved by one grid step in x, heads and all."""
    layout = db.Layout()
    layout.read(str(res_cells["bandgap"]))
    top = layout.top_cell()
    units = sorted((instance for instance in top.each_inst() if instance.cell.name.endswith("_unit")), key=lambda instance: instance.trans.disp.x)
    middle = units[len(units) // 2]
    step = round(Kit().rule("grid") / layout.dbu)
    middle.trans = db.Trans(middle.trans.disp + db.Vector(step, 0))
    path = tmp_path / "moved.gds"
    layout.write(str(path))
    found = {result.name: result for result in check_res(path, resistors=BANDGAP_RESISTORS)}
    assert not found["res.pitch"].passed
    assert "1 unit off the 2.000 um pitch, first at (218.505," in found["res.pitch"].text


NETS = {"A": ("A1", "A2"), "B": ("B1", "B2"), "C": ("C1", "C2")}
RESISTORS = ["A=A1,A2", "B=B1,B2"]


def network_named(path, resistors=RESISTORS, **options):
    return {result.name: result for result in check_res(path, resistors=resistors, **options)}


def test_network_bank_passes(tmp_path):
    found = check_res(draw(tmp_path / "a.gds", "DABBAD", nets=NETS), resistors=RESISTORS)
    assert [result.name for result in found] == ["res.pitch", "res.dummies", "res.centroid", "res.guard_ring"]
    assert all(result.passed for result in found), [result.line() for result in found]
    assert found[2].value == 0
    assert "resistor A (2 units) at x = 5.5000 um, resistor B (2 units) at x = 5.5000 um" in found[2].text


def test_network_resistors_as_a_mapping(tmp_path):
    found = network_named(draw(tmp_path / "a.gds", "DABBAD", nets=NETS), resistors={"A": ("A1", "A2"), "B": ["B1", "B2"]})
    assert found["res.centroid"].passed


def test_network_centroids_one_pitch_apart_pass(tmp_path):
    centroid = network_named(draw(tmp_path / "a.gds", "DABABD", nets=NETS))["res.centroid"]
    assert centroid.passed
    assert centroid.value == pytest.approx(2.0)


def test_network_centroids_just_past_one_pitch_fail(tmp_path):
    path = draw(tmp_path / "a.gds", "DAAAAABAAAD", nets=NETS)
    centroid = network_named(path)["res.centroid"]
    assert not centroid.passed
    assert "1.125 pitches (limit 1 pitch, 2.0000 um)" in centroid.text
    assert network_named(path, tolerance_pitch=1.125)["res.centroid"].passed


@pytest.mark.parametrize("pattern, worst", [("DABCACABD", ("A", "B")), ("DCBACACBD", ("B", "C"))])
def test_network_farthest_pair_is_reported(tmp_path, pattern, worst):
    path = draw(tmp_path / "a.gds", pattern, nets=NETS)
    centroid = network_named(path, resistors=RESISTORS + ["C=C1,C2"], tolerance_pitch=0.8)["res.centroid"]
    assert not centroid.passed
    assert centroid.text.startswith(f"resistors {worst[0]} and {worst[1]} centroids 1.6667 um apart, 0.833 pitches")


def test_network_short_between_resistors_fails(tmp_path):
    centroid = network_named(draw(tmp_path / "a.gds", "DABBAD", nets=NETS, tied={1: "B1"}))["res.centroid"]
    assert not centroid.passed
    assert "4 units are on the nets of several resistors, first at (2.500, 2.500) um on A1, A2, B1" in centroid.text


def test_network_resistor_short_of_a_named_net_fails(tmp_path):
    centroid = network_named(draw(tmp_path / "a.gds", "DABBAD", nets=NETS), resistors=["A=A1,B2", "B=B1,B2"])["res.centroid"]
    assert not centroid.passed
    assert centroid.text.startswith("resistor A reaches no unit on B2; ")


def test_network_resistor_without_units_fails(tmp_path):
    tracks = [("Metal2", db.Box(0, -4000, 1000, -3700)), ("Metal2", db.Text("C1", db.Trans(500, -3850)), "text"),
              ("Metal2", db.Box(2000, -4000, 3000, -3700)), ("Metal2", db.Text("C2", db.Trans(2500, -3850)), "text")]
    centroid = network_named(draw(tmp_path / "a.gds", "DABBAD", nets=NETS, extra=tracks), resistors=RESISTORS + ["C=C1,C2"])["res.centroid"]
    assert not centroid.passed
    assert centroid.value is None
    assert centroid.text == "no unit on resistor C (C1, C2)"


@pytest.mark.parametrize("pattern, tied, side, reason", [
    ("FABBAD", {0: "A1"}, "left", "its nets carry A1"),
    ("DABBAF", {5: "B1"}, "right", "its nets carry B1"),
    ("FABBAD", {}, "left", "its top head carries no VSS label"),
    ("DABBAF", {}, "right", "its top head carries no VSS label"),
    (".ABBAD", {}, "left", "its nets carry A1, A2"),
])
def test_network_end_unit_not_a_dummy_fails(tmp_path, pattern, tied, side, reason):
    dummies = network_named(draw(tmp_path / "a.gds", pattern, nets=NETS, tied=tied))["res.dummies"]
    assert not dummies.passed
    assert dummies.value == 1
    assert f"the {side} end unit at " in dummies.text and dummies.text.endswith(f"is not a dummy: {reason}")


@pytest.mark.parametrize("resistors, problem", [
    (["A=A1,Q1", "B=B1,B2"], "resistor A: no label Q1"),
    (["A=B1,B2", "B=B1,B2"], "its units cannot be told apart"),
    (["A=A1,VSS", "B=B1,A1"], "resistor A: every one of its nets"),
    (["A=A1,A2"], "1 resistor given"),
    (["A=A1,A2", "A=B1,B2"], "resistor A is given twice"),
    (["A=A1", "B=B1,B2"], "not two or more different nets"),
    (["A=A1,A1", "B=B1,B2"], "not two or more different nets"),
    (["A", "B=B1,B2"], "is not NAME=NET,NET"),
    (["A=A1,A 2", "B=B1,B2"], "are not plain names"),
    ({"A": "A1,A2", "B": ("B1", "B2")}, "are not plain names"),
])
def test_network_resistors_that_cannot_be_judged_raise(tmp_path, resistors, problem):
    with pytest.raises(GeometryError, match=problem):
        check_res(draw(tmp_path / "a.gds", "DABBAD", nets=NETS), resistors=resistors)


def test_network_main(tmp_path, capsys):
    path = str(draw(tmp_path / "a.gds", "DABBAD", nets=NETS))
    assert main([path, "--resistor", "A=A1,A2", "--resistor", "B=B1,B2"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "GEOMETRY PASS"
    assert main([path, "--resistor", "A=A1,A2"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("geometry: error: ") and error.count("\n") == 1
