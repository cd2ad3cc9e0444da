import re

import klayout.db as db
import pytest

from lucprim import CellError, Ring
from lucprim.prims import ring
from lucprim.prims.ring import check_ring_box, check_ring_hole, check_ring_options, tile_side


def layers(kit, path):
    layout = db.Layout()
    layout.read(str(path))
    names = {number: name for name, number in kit.layers.items()}
    top = layout.top_cell()
    return {
        names.get((info.layer, info.datatype))
        for index, info in zip(layout.layer_indexes(), layout.layer_infos())
        if not top.begin_shapes_rec(index).at_end()
    }


def test_vss_ring_is_ptap(kit, ring_vss):
    assert ring_vss.cell.tap == "ptap1"
    drawn = layers(kit, ring_vss.gds)
    assert "pSD.drawing" in drawn
    assert "NWell.drawing" not in drawn


def test_vdd_ring_is_ntap_in_nwell(kit, ring_vdd):
    assert ring_vdd.cell.tap == "ntap1"
    assert "NWell.drawing" in layers(kit, ring_vdd.gds)


@pytest.mark.parametrize("built, net", [("ring_vss", "VSS"), ("ring_vdd", "VDD")])
def test_ring_port_and_pin(request, built, net):
    ring = request.getfixturevalue(built)
    assert ring.spice.read_text().splitlines()[0].split()[2:] == [net]
    assert [(pin.name, pin.layer) for pin in ring.cell.pins] == [(net, "Metal1")]


def test_unknown_net_without_tap(kit):
    with pytest.raises(CellError, match="unknown net FOO"):
        Ring(net="FOO", kit=kit)


def test_tap_makes_unknown_net_legal(kit):
    ring = Ring(net="FOO", tap="ntap1", kit=kit)
    assert (ring.name, ring.tap) == ("ring_foo", "ntap1")


@pytest.mark.parametrize("net, width", [("VSS", 0.7), ("VDD", 0.7), ("VDD", 0.9)])
def test_width_below_minimum(kit, net, width):
    with pytest.raises(CellError, match="below the"):
        Ring(net=net, width=width, kit=kit)


def test_width_at_minimum(kit):
    assert check_ring_options(kit, "VSS", None, 0.78) == "ptap1"


@pytest.mark.parametrize("box", [(0, 0, 0, 5), (0, 0, 5, 0), (5, 5, 0, 0)])
def test_empty_box(kit, box):
    with pytest.raises(CellError, match="is empty"):
        Ring(net="VSS", box=box, kit=kit)


@pytest.mark.parametrize("net, tap", [("VSS", "ptap1"), ("VDD", "ntap1")])
def test_width_at_maximum(kit, net, tap):
    assert check_ring_options(kit, net, None, 10.0) == tap


@pytest.mark.parametrize("width, message", [
    (10.005, "ring width 10.005 um is above the maximum of 10 um"),
    (1e9, "above the maximum of 10 um"),
    (float("inf"), "ring width inf is not a finite number"),
    (float("nan"), "ring width nan is not a finite number"),
    ("1", "ring width '1' is not a finite number"),
    (None, "ring width None is not a finite number"),
    (True, "ring width True is not a finite number"),
])
def test_width_refused(kit, width, message):
    with pytest.raises(CellError, match=message):
        check_ring_options(kit, "VSS", None, width)


@pytest.mark.parametrize("box", [
    (0, 0, 960, 960),
    (-1000, -1000, -40, -40),
    (40, 40, 1000, 1000),
    (-1000, 999, -40, 1000),
])
def test_box_at_bounds(kit, box):
    assert check_ring_box(kit, box) == tuple(float(value) for value in box)


@pytest.mark.parametrize("box, message", [
    ((0, 0, 960.005, 20), "side 960.005 um is above the maximum of 960 um"),
    ((0, 0, 20, 960.005), "side 960.005 um is above the maximum of 960 um"),
    ((0, 0, 20, 1000.005), "coordinate 1000.005 um lies outside -1000 to 1000 um"),
    ((-1000.005, 0, 20, 20), "coordinate -1000.005 um lies outside"),
    ((0, 0, 20, float("inf")), "coordinate inf is not a finite number"),
    ((float("-inf"), 0, 20, 20), "coordinate -inf is not a finite number"),
    ((float("nan"), 0, 20, 20), "coordinate nan is not a finite number"),
    ((1, 2, 3), "is not four numbers"),
    ((1, 2, 3, 4, 5), "is not four numbers"),
    (("a", 0, 20, 20), "is not four numbers"),
    ("0,0,20,20", "is not four numbers"),
    (None, "is not four numbers"),
])
def test_box_refused(kit, box, message):
    with pytest.raises(CellError, match=message):
        check_ring_box(kit, box)


@pytest.mark.parametrize("options", [
    {"width": 10.005},
    {"width": float("nan")},
    {"box": (0, 0, 960.005, 20)},
    {"box": (0, 0, 20, float("inf"))},
    {"box": (0, 0, 20, 1000.005)},
    {"box": (5, 5, 0, 0)},
    {"width": 1.003},
    {"box": (0, 0, 20.002, 20)},
    {"box": (0, 0, 0.3, 20)},
])
def test_refused_before_klayout(kit, monkeypatch, options):
    def no_klayout(*arguments):
        raise AssertionError("run_pcells was called")
    monkeypatch.setattr(ring, "run_pcells", no_klayout)
    with pytest.raises(CellError):
        Ring(net="VSS", kit=kit, **options)


@pytest.mark.parametrize("tap, box", [
    ("ntap1", (0, 0, 1.98, 5)),
    ("ntap1", (0, 0, 5, 1.98)),
    ("ptap1", (0, 0, 0.56, 0.56)),
])
def test_hole_at_smallest(kit, tap, box):
    check_ring_hole(kit, tap, box)


@pytest.mark.parametrize("tap, box, message", [
    ("ntap1", (0, 0, 1.975, 5), "side 1.975 um is below the 1.98 um that the hole of the ntap1 ring needs"),
    ("ntap1", (0, 0, 5, 1.975), "side 1.975 um is below the 1.98 um"),
    ("ptap1", (0, 0, 0.365, 5), "side 0.365 um is below the 0.37 um that the hole of the ptap1 ring needs"),
    # (0.555 - 2 x 0.03) x (0.56 - 2 x 0.03) um2 of pSD hole is just below the kit's 0.25 um2
    ("ptap1", (0, 0, 0.555, 0.56), "the hole of the ptap1 ring is below the kit's smallest enclosed area"),
    ("ptap1", (0, 0, 0.56, 0.555), "the hole of the ptap1 ring is below the kit's smallest enclosed area"),
])
def test_hole_too_small(kit, tap, box, message):
    with pytest.raises(CellError, match=re.escape(message)):
        check_ring_hole(kit, tap, box)


@pytest.mark.parametrize("width, box, message", [
    (1.003, (0, 0, 20, 20), "ring width 1.003 um is not a multiple of the kit's 0.005 um grid"),
    (1, (0, 0, 20.0025, 20), "ring box x2 20.0025 um is not a multiple of the kit's 0.005 um grid"),
    (1, (0, 0.001, 20, 20), "ring box y1 0.001 um is not a multiple of the kit's 0.005 um grid"),
])
def test_off_grid_refused(kit, width, box, message):
    with pytest.raises(CellError, match=re.escape(message)):
        Ring(net="VSS", box=box, width=width, kit=kit)


@pytest.mark.parametrize("width, side", [(1.0, 1.0), (1.005, 1.0), (0.785, 0.78), (10.0, 10.0)])
def test_tile_side_is_an_even_number_of_grid_steps(kit, width, side):
    assert tile_side(kit, width) == side
