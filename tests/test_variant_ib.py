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


def test_committed_netlist_is_the_generators_output():
    generated = variant_ib.variant((DESIGN / "bandgap.spice").read_text())
    assert (DESIGN / "bandgap_ib.spice").read_text() == generated


def test_every_base_goes_through_its_resistor():
    text = variant_ib.variant((DESIGN / "bandgap.spice").read_text())
    assert len(instances(text, r"XQ1_\d+ VX1 VB1 VSS VSS npn13G2")) == 25
    assert len(instances(text, r"XQ2_\d+ VX2 VB2 VE2 VSS npn13G2")) == 200
    assert not instances(text, r"XQ[12]_\d+ (VX1 VX1|VX2 VX2)")
    assert len(instances(text, r"XRB1_\d+ ")) == variant_ib.RB1_UNITS
    assert len(instances(text, r"XRB2_\d+ ")) == variant_ib.RB2_UNITS


def test_resistor_chains_run_from_collector_to_base():
    text = variant_ib.variant((DESIGN / "bandgap.spice").read_text(), rb1_units=3, rb2_units=2)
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
    text = variant_ib.variant((DESIGN / "bandgap.spice").read_text())
    assert instances(text, r"XR1 ") == ["XR1 R1S VSS TRIM0 TRIM1 TRIM2 VSS bandgap_r1"]
    assert len(instances(text, r"XR1S_\d+ VE2 R1S VSS rppd")) == variant_ib.R1_SERIES_UNITS
    # both ends of the plain block's R2 on VSS, the single unit and the string of four, move to the foot
    assert instances(text, r"XR2_F[15] ") == ["XR2_F1 R2F R2_FOOT VSS rppd w=1u l=19u",
                                              "XR2_F5 R2F_4 R2_FOOT VSS rppd w=1u l=19u"]
    on_vss = [line for line in instances(text, r"XR2_\w+ ") if "VSS" in line.split()[1:3]]
    assert on_vss == [f"XR2_FOOT_{unit} R2_FOOT VSS VSS rppd w=1u l=19u"
                      for unit in range(1, variant_ib.R2_FOOT_UNITS + 1)]


def test_r2_is_the_plain_one_and_its_foot(tmp_path):
    netlist = tmp_path / "bandgap_ib.spice"
    netlist.write_text(variant_ib.variant((DESIGN / "bandgap.spice").read_text()))
    cell, _ = hand.netlist_cell(netlist, "bandgap")
    # the plain block's 21 + 1 * 4 / (1 + 4) = 109/5 units, then 3 in parallel: 109/5 + 1/3 = 332/15
    assert hand.unit_resistance(cell, "VREF", "VSS", "XR2_") == hand.sp.Rational(332, 15)


def test_a_plain_netlist_missing_a_device_fails():
    plain = (DESIGN / "bandgap.spice").read_text()
    with pytest.raises(ValueError, match="expected devices"):
        variant_ib.variant(plain.replace("XQ2_200 VX2 VX2 VE2 VSS npn13G2 Nx=1\n", ""))
    with pytest.raises(ValueError, match="expected devices"):
        variant_ib.variant(plain.replace("XR1 VE2 ", "XR1 VX2 "))
    with pytest.raises(ValueError, match="expected devices"):
        variant_ib.variant(plain.replace("XQ1_1 VX1 VX1 VSS", "XQ1_1 VX1 VB VSS"))


def test_command_line_refuses_an_empty_chain(tmp_path):
    result = subprocess.run([sys.executable, str(DESIGN / "variant_ib.py"), "--out", str(tmp_path / "x.spice"),
                             "--rb2-units", "0"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "x.spice").exists()
