from pathlib import Path

import pytest

from lucprim import CellError
from lucprim.model.hand import GROUP_CELLS

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
groups = load_script(ROOT / "designs" / "bandgap" / "groups.py", "bandgap_groups")


@pytest.fixture(scope="module")
def npn(kit):
    return groups.build("bandgap_npn", kit)


@pytest.fixture(scope="module")
def copy(kit):
    return groups.build("bandgap_copy", kit)


def touches_edge(pin, box):
    left, bottom, right, top = box
    x1, y1, x2, y2 = pin.box
    return abs(x1 - left) < 1e-6 or abs(x2 - right) < 1e-6 or abs(y1 - bottom) < 1e-6 or abs(y2 - top) < 1e-6


@pytest.mark.parametrize("name", sorted(groups.GROUPS))
def test_every_group_has_its_schematic_subcircuit(name):
    ports = groups.schematic_ports(name)
    assert ports and len(set(ports)) == len(ports)
    instance = next(line for line in (ROOT / "designs" / "bandgap" / "bandgap.spice").read_text().splitlines()
                    if line.split()[-1:] == [name])
    assert len(instance.split()) - 2 == len(ports)


def test_npn_pins_carry_the_schematic_ports_in_order(npn):
    names = [pin.name for pin in npn.pins]
    assert names == groups.schematic_ports("bandgap_npn")


def test_npn_netlist_connects_the_array_by_port_names(npn):
    lines = npn.spice.splitlines()
    start = lines.index(".subckt bandgap_npn VX1 VSS_Q1 VX2 VE2 VSS")
    assert lines[start + 1] == "Xnpn_25x200_cb VX1 VSS_Q1 VX2 VE2 VSS npn_25x200_cb"
    assert lines[start + 2] == ".ends bandgap_npn"


def test_schematic_without_the_subcircuit_is_an_error(tmp_path, monkeypatch):
    (tmp_path / "bandgap_npn.spice").write_text(".subckt other A B\n.ends other\n")
    monkeypatch.setattr(groups, "HERE", tmp_path)
    with pytest.raises(CellError, match="holds no .subckt bandgap_npn"):
        groups.schematic_ports("bandgap_npn")


def test_unknown_group_fails_with_one_line(capsys):
    assert groups.main(["bandgap_unknown", "--out", "build"]) == 1
    assert capsys.readouterr().err == "groups.py: error: unknown group bandgap_unknown: use bandgap_npn, bandgap_res, bandgap_src, bandgap_copy\n"


def test_copy_pins_carry_the_schematic_ports_in_order(copy):
    assert [pin.name for pin in copy.pins] == groups.schematic_ports("bandgap_copy")


@pytest.mark.parametrize("group", ["npn", "copy"])
def test_every_pin_but_the_ring_lies_at_the_edge(group, request):
    cell = request.getfixturevalue(group)
    box = cell.bbox()
    rings = {"npn": "VSS", "copy": "VDD"}
    for pin in cell.pins:
        if pin.name != rings[group]:
            assert touches_edge(pin, box), pin


def test_gate_strap_leaves_on_metal2(copy):
    gate = next(pin for pin in copy.pins if pin.name == "VBP4")
    assert gate.layer == "Metal2"
    assert abs(gate.box[3] - copy.bbox()[3]) < 1e-6


def test_the_hand_model_knows_every_group():
    assert sorted(groups.GROUPS) == sorted(GROUP_CELLS)
