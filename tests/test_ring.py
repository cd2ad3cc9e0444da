import klayout.db as db
import pytest

from lucprim import CellError, Ring
from lucprim.prims.ring import check_ring_options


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
