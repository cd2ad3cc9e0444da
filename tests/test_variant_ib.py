import re
import subprocess
import sys
from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "bandgap"

variant_ib = load_script(DESIGN / "variant_ib.py", "variant_ib")
hand = load_script(ROOT / "src" / "lucprim" / "model" / "hand.py", "hand")


def instances(text, pattern):
    return [line for line in text.splitlines() if re.match(pattern, line)]


def plain():
    return (DESIGN / "bandgap.spice").read_text()


def npn():
    return (DESIGN / "bandgap_npn.spice").read_text()


def test_committed_netlist_is_the_generators_output():
    generated = variant_ib.variant(plain(), npn())
    assert (DESIGN / "bandgap_ib.spice").read_text() == generated


def test_every_base_goes_through_its_resistor():
    text = variant_ib.variant(plain(), npn())
    assert not instances(text, r"X\S+ .* bandgap_npn$")
    assert len(instances(text, r"XQ1_\d+ VX1 VB1 VSS VSS npn13G2")) == 25
    assert len(instances(text, r"XQ2_\d+ VX2 VB2 VE2 VSS npn13G2")) == 200
    assert not instances(text, r"XQ[12]_\d+ (VX1 VX1|VX2 VX2)")
    assert len(instances(text, r"XRB1_\d+ ")) == variant_ib.RB1_UNITS
    assert len(instances(text, r"XRB2_\d+ ")) == variant_ib.RB2_UNITS


def test_resistor_chains_run_from_collector_to_base():
    text = variant_ib.variant(plain(), npn(), rb1_units=3, rb2_units=2)
    assert instances(text, r"XRB1_\d+ ") == [
        "XRB1_1 VX1 RB1_1 VSS rhigh w=0.5u l=17u",
        "XRB1_2 RB1_1 RB1_2 VSS rhigh w=0.5u l=17u",
        "XRB1_3 RB1_2 VB1 VSS rhigh w=0.5u l=17u",
    ]
    assert instances(text, r"XRB2_\d+ ") == [
        "XRB2_1 VX2 RB2_1 VSS rhigh w=0.5u l=17u",
        "XRB2_2 RB2_1 VB2 VSS rhigh w=0.5u l=17u",
    ]


def test_r1_and_r2_gain_their_units():
    text = variant_ib.variant(plain(), npn())
    # R1's port of the resistor group moves to R1S and R2's bottom port to the foot
    assert instances(text, r"XRES ") == ["XRES R1S VSS VREF R2_FOOT VR4 VDD VS4 VS5 TRIM0 TRIM1 TRIM2 VSS bandgap_res"]
    assert len(instances(text, r"XR1S_\d+ VE2 R1S VSS rppd")) == variant_ib.R1_SERIES_UNITS
    assert instances(text, r"XR2_\w+ ") == [f"XR2_FOOT_{unit} R2_FOOT VSS VSS rppd w=1u l=19u"
                                            for unit in range(1, variant_ib.R2_FOOT_UNITS + 1)]


@pytest.fixture
def flat(tmp_path):
    netlist = tmp_path / "bandgap_ib.spice"
    netlist.write_text(variant_ib.variant(plain(), npn()))
    cell, _ = hand.netlist_cell(netlist, "bandgap")
    return hand.flatten(cell, DESIGN, str(netlist))


def test_r2_is_the_plain_one_and_its_foot(flat):
    # the plain block's 21 + 1 * 4 / (1 + 4) = 109/5 units, then 3 in parallel: 109/5 + 1/3 = 332/15
    assert hand.unit_resistance(flat, "VREF", "VSS", "XR2_") == hand.sp.Rational(332, 15)


def test_r1_is_the_plain_one_and_its_series_units(flat):
    # at code 4 the plain block's 33/7 units, then 3 in parallel: 33/7 + 1/3 = 106/21
    prefixes = (*hand.R1_PREFIXES, "XR1S_")
    assert hand.unit_resistance(flat, "VE2", "VSS", prefixes, hand.trim_nets(4)) == hand.sp.Rational(106, 21)


@pytest.mark.parametrize("netlist, old, new", [
    ("npn", "XQ2_200 VX2 VX2 VE2 VSS npn13G2 Nx=1\n", ""),
    ("npn", "XQ1_1 VX1 VX1 VSS_Q1", "XQ1_1 VX1 VB VSS_Q1"),
    ("npn", "XQ1_2 VX1 VX1 VSS_Q1 VSS npn13G2", "XQ1_2 VX1 VX1 VSS_Q1 VSS sg13_lv_nmos"),
    ("plain", "XRES VE2 ", "XRES VX2 "),
    ("plain", "XNPN VX1 VSS VX2 VE2 VSS bandgap_npn\n", ""),
    ("plain", "* amplifiers\n", "XQ3 VX1 VX1 VSS VSS npn13G2 Nx=1\n"),
])
def test_a_plain_netlist_missing_a_device_fails(netlist, old, new):
    texts = {"plain": plain(), "npn": npn()}
    assert old in texts[netlist]
    texts[netlist] = texts[netlist].replace(old, new)
    with pytest.raises(ValueError, match="expected devices"):
        variant_ib.variant(texts["plain"], texts["npn"])


def test_an_npn_instance_of_the_wrong_width_fails():
    text = plain().replace("XNPN VX1 VSS VX2 VE2 VSS bandgap_npn", "XNPN VX1 VSS VX2 VE2 bandgap_npn")
    with pytest.raises(ValueError, match="connects 4 nodes to bandgap_npn, which has 5 ports"):
        variant_ib.variant(text, npn())


def test_an_npn_cell_without_its_end_fails():
    with pytest.raises(ValueError, match="no single .subckt bandgap_npn"):
        variant_ib.variant(plain(), npn().replace(".ends bandgap_npn", ""))


def test_command_line_refuses_an_empty_chain(tmp_path):
    result = subprocess.run([sys.executable, str(DESIGN / "variant_ib.py"), "--out", str(tmp_path / "x.spice"),
                             "--rb2-units", "0"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "x.spice").exists()
