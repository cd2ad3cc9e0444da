from pathlib import Path

import pytest

from lucprim import CellError

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
layout = load_script(ROOT / "designs" / "ota" / "layout.py", "ota_layout")


@pytest.fixture(scope="module")
def a2(kit):
    return layout.build("ota_a2", layout.AMPLIFIERS["ota_a2"], kit)


def test_lane_keeps_clear_of_a_blocked_shape():
    lanes = layout.Lanes([(4.85, 0.0, 5.15, 10.0)])
    x = lanes.choose((0.0, 10.0), 2.0, 8.0)
    assert abs(x - 5.0) >= layout.LANE + 0.15
    assert lanes.free(x, 2.0, 8.0) is False


def test_lanes_beside_each_other_are_a_lane_apart():
    lanes = layout.Lanes([])
    first = lanes.choose((0.0, 10.0), 0.0, 5.0, prefer=5.0)
    second = lanes.choose((0.0, 10.0), 0.0, 5.0, prefer=5.0)
    assert first == 5.0
    assert abs(second - first) >= layout.LANE


def test_lanes_at_other_heights_may_share_an_x():
    lanes = layout.Lanes([])
    lanes.choose((0.0, 10.0), 0.0, 5.0, prefer=5.0)
    assert lanes.choose((0.0, 10.0), 7.0, 9.0, prefer=5.0) == 5.0


def test_no_free_lane_is_an_error():
    lanes = layout.Lanes([(0.0, 0.0, 3.0, 10.0)])
    with pytest.raises(CellError, match="no free Metal3 lane between x = 0 and 3 um"):
        lanes.choose((0.0, 3.0), 1.0, 2.0)


def test_snap_rounds_to_the_grid():
    assert layout.snap(1.0024) == 1.0
    assert layout.snap(1.0026) == 1.005
    assert layout.snap(-0.0026) == -0.005


def test_ports_in_the_schematic_order(a2):
    assert [pin.name for pin in a2.pins] == ["INP", "INN", "OUT", "NB", "START", "VDD", "VSS"]
    first_line = (ROOT / "designs" / "ota" / "ota_a2.spice").read_text().splitlines()[0]
    assert first_line.split()[2:] == [pin.name for pin in a2.pins]


def test_every_port_lies_at_the_edge(a2):
    left, bottom, right, top = a2.bbox()
    sides = {"INP": 1, "INN": 1, "OUT": 2, "NB": 0, "START": 3, "VDD": 0, "VSS": 1}
    for pin in a2.pins:
        edge = (left, bottom, right, top)[sides[pin.name]]
        # the guard ring's implant lies 0.03 um past its Metal1, on which the VSS pin is drawn
        reach = 0.031 if pin.name == "VSS" else 0.0005
        assert abs(pin.box[sides[pin.name]] - edge) <= reach, pin


def test_inputs_enter_side_by_side_on_one_layer(a2):
    inputs = {pin.name: pin for pin in a2.pins if pin.name in ("INP", "INN")}
    assert {pin.layer for pin in inputs.values()} == {"Metal3"}
    centres = sorted((pin.box[0] + pin.box[2]) / 2 for pin in inputs.values())
    assert centres[1] - centres[0] == pytest.approx(layout.LANE)


def test_netlist_of_the_pieces(a2):
    lines = a2.spice.splitlines()
    assert lines[-1] == ".ends ota_a2"
    top = lines[lines.index(".subckt ota_a2 INP INN OUT NB START VDD VSS"):]
    assert "Xpair D1 X INN INP TAIL VSS ota_a2_pair" in top
    assert "Xcap Z OUT ota_a2_cc" in top


def test_unknown_cell_is_refused(capsys):
    assert layout.main(["ota_nokit", "--out", "/nonexistent/folder"]) == 1
    assert "unknown cell ota_nokit" in capsys.readouterr().err
