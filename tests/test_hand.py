import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
import sympy as sp

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]

# the working tree's module, whether or not the environment's copy of lucprim has been reinstalled since
hand = load_script(ROOT / "src" / "lucprim" / "model" / "hand.py", "hand")

CASES = Path(__file__).resolve().parent / "cases" / "hand"
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19


# reference document

def test_eq_2_4_adds_the_base_current_term_to_eq_2_1():
    difference = sp.expand(hand.eq_2_4() - hand.eq_2_1())
    assert sp.simplify(difference - (hand.R2 - hand.R3) * hand.BASE_CURRENT) == 0
    assert sp.simplify(hand.eq_2_4().subs(hand.BASE_CURRENT, 0) - hand.eq_2_1()) == 0


def test_eq_3_1_gains_and_eq_3_2():
    assert hand.eq_3_1_gains() == (hand.A, hand.B)
    assert float(hand.eq_3_2_error()) == pytest.approx(40e-3, rel=1e-12)


def test_eq_3_12_gives_61_3_mv():
    scaled, factor, added, total = hand.eq_3_12()
    assert round(1e3 * float(total), 1) == 61.3
    values = dict(scaled)
    assert float(values["A1 offset, A VOS1 (eq. 3.1)"]) == pytest.approx(36e-3, rel=1e-12)
    assert float(values["A2 offset, B VOS2 (eq. 3.1)"]) == pytest.approx(4e-3, rel=1e-12)
    assert float(values["area ratio error, A VT dArea / 20 (eq. 3.8)"]) == pytest.approx(585e-6, rel=1e-12)
    # the document rounds this term to 13 mV
    assert float(values["IS1 spread, B VT dIS1 / IS1 (eq. 3.9)"]) == pytest.approx(13e-3, abs=0.05e-3)
    assert float(factor) == 1.0023
    assert len(scaled) == 7 and len(added) == 4


def test_slope_for_ratio_20():
    assert float(hand.slope_plain(20)) == pytest.approx(2.58154e-4, rel=1e-5)


def test_slope_for_ratio_8():
    slope = float(hand.slope_plain(8))
    assert slope == pytest.approx(BOLTZMANN_OVER_CHARGE * math.log(8), rel=1e-12)
    assert round(1e3 * slope, 3) == 0.179


# model card

def test_card_is_read_from_the_corner_section():
    card = hand.read_model_card(CASES / "good")
    assert card.model == "card_vbic"
    assert card.path == CASES / "good" / "card.lib"
    assert card["nf"] == 1.02
    assert card["tnf"] == 2.0e-4
    assert card["tnom"] == 25
    assert card["ver"] == 4.0
    # 3.0e-17 * (Nx * 0.5) * vbic_is, with Nx = 1 and the section's vbic_is = 2
    assert card["is"] == pytest.approx(3.0e-17, rel=1e-12)


def test_card_follows_nx():
    assert hand.read_model_card(CASES / "good", nx=4)["is"] == pytest.approx(1.2e-16, rel=1e-12)


def test_card_missing_folder(tmp_path):
    with pytest.raises(hand.ModelCardError, match="cornerHBT.lib"):
        hand.read_model_card(tmp_path)


def test_card_missing_include():
    with pytest.raises(hand.ModelCardError, match="card.lib"):
        hand.read_model_card(CASES / "missing_include")


def test_card_without_nf():
    with pytest.raises(hand.ModelCardError, match="has no nf"):
        hand.read_model_card(CASES / "no_nf")


def test_card_with_garbled_nf():
    with pytest.raises(hand.ModelCardError, match="1.0.2"):
        hand.read_model_card(CASES / "garbled")


def test_card_missing_section():
    with pytest.raises(hand.ModelCardError, match="hbt_fast"):
        hand.read_model_card(CASES / "good", corner="hbt_fast")


def test_card_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(hand.ModelCardError, match="PDK_ROOT"):
        hand.read_model_card()


def test_kit_card():
    card = hand.read_model_card()
    assert card["nf"] == pytest.approx(1.018, abs=0.005)
    assert card["tnf"] == pytest.approx(1.5e-4, rel=0.2)


# temperature forms

def test_emission_coefficient_follows_tnf():
    card = hand.read_model_card(CASES / "good")
    nominal = 273.15 + 25
    form = hand.emission_coefficient(card)
    assert float(form.subs(hand.T, nominal)) == pytest.approx(1.02, rel=1e-12)
    assert float(form.subs(hand.T, nominal + 100)) == pytest.approx(1.02 * (1 + 100 * 2.0e-4), rel=1e-12)


def test_emission_slope_against_closed_form():
    # the secant of nf (1 + tnf (T - Tn)) k/q T ln N from Tc to Th is k/q ln N nf (1 + tnf (Tc + Th - Tn))
    card = hand.read_model_card(CASES / "good")
    cold, hot, nominal = 273.15 - 40, 273.15 + 125, 273.15 + 25
    expected = BOLTZMANN_OVER_CHARGE * math.log(8) * 1.02 * (1 + 2.0e-4 * (cold + hot - nominal))
    assert float(hand.secant(hand.dvbe_nf(card, 8))) == pytest.approx(expected, rel=1e-9)


def test_early_factor_raises_dvbe():
    card = hand.read_model_card(CASES / "good")
    with_early = hand.dvbe_early(card, 27, 2e-6, 16, 128)
    ideal = (hand.junction_voltage(card, 27, 2e-6, 16, early=False)
             - hand.junction_voltage(card, 27, 2e-6, 128, early=False))
    assert ideal == pytest.approx(float(hand.dvbe_nf(card, 8).subs(hand.T, 273.15 + 27)), rel=1e-9)
    assert 0 < with_early - ideal < 0.02 * ideal


# design values

@pytest.fixture(scope="module")
def design():
    return hand.read_design(ROOT)


def test_resistors_from_the_netlists(design):
    # R2: 21 in series, then 1 in parallel with 4 in series, 21 + 1 * 4 / (1 + 4) = 109/5
    assert design.r2_units == sp.Rational(109, 5)
    assert design.r4_units == 38
    # R1 at code 4: 3 + 2 / (1 + 4/24) = 3 + 12/7 = 33/7
    assert design.r1_units == sp.Rational(33, 7)
    # A = (109/5) / (33/7) = 763/165, B = (109/5) / 38 = 109/190
    assert design.a == sp.Rational(763, 165)
    assert design.b == sp.Rational(109, 190)
    assert (design.q1_units, design.q2_units) == (25, 200)
    assert design.a1_input == pytest.approx((64e-6, 10e-6))
    assert design.a2_input == pytest.approx((16e-6, 10e-6))


def test_r1_against_the_trim_formula():
    # R1(k) = Ru (3 + 2 / (1 + k/24)) with ideal switches: R1B's 2 units against 48, 24 and 12 units
    # that add k/48 of a unit's conductance, so 1 / (1/2 + k/48) = 48 / (24 + k)
    resistors, _ = hand.netlist_cell(ROOT / "designs" / "bandgap" / "bandgap_res.spice", "bandgap_res")
    for code in range(8):
        units = hand.unit_resistance(resistors, "VE2", "VSS_R1", hand.R1_PREFIXES, hand.trim_nets(code))
        assert units == 3 + sp.Rational(48, 24 + code), code


GROUP = ".subckt bandgap_res TOP BOTTOM VSS\nXR1_1 TOP MID VSS rppd w=1u l=19u\nXR1_2 MID BOTTOM VSS rppd\n+ w=1u l=19u\n.ends bandgap_res\n"


def test_flatten_gives_a_group_the_instances_nets(tmp_path):
    (tmp_path / "bandgap_res.spice").write_text(GROUP)
    top = [["XRES", "VE2", "VSS", "VSS", "bandgap_res"], ["XA1", "VX2", "VX1", "VBP", "ota_a1"]]
    assert hand.flatten(top, tmp_path, "top") == [["XR1_1", "VE2", "XRES.MID", "VSS", "rppd", "w=1u", "l=19u"],
                                                  ["XR1_2", "XRES.MID", "VSS", "VSS", "rppd", "w=1u", "l=19u"],
                                                  ["XA1", "VX2", "VX1", "VBP", "ota_a1"]]


def test_flatten_refuses_an_instance_of_the_wrong_width(tmp_path):
    (tmp_path / "bandgap_res.spice").write_text(GROUP)
    with pytest.raises(hand.HandModelError, match="top: XRES has 2 nodes, but bandgap_res has 3 ports"):
        hand.flatten([["XRES", "VE2", "VSS", "bandgap_res"]], tmp_path, "top")


def test_flatten_needs_the_group_file(tmp_path):
    with pytest.raises(hand.ModelCardError, match=r"cannot read .*bandgap_npn\.spice"):
        hand.flatten([["XNPN", "VX1", "VSS", "VX2", "VE2", "VSS", "bandgap_npn"]], tmp_path, "top")


def test_unit_in_parallel_with_a_string():
    # 2 in series, then 1 in parallel with 3 in series: 2 + 1 * 3 / (1 + 3) = 11/4
    cell = [["XR1", "a", "b", "0", "rppd", "w=1u", "l=19u"], ["XR2", "b", "c", "0", "rppd", "w=1u", "l=19u"],
            ["XR3", "c", "d", "0", "rppd", "w=1u", "l=19u"], ["XR4", "c", "d_1", "0", "rppd", "w=1u", "l=19u"],
            ["XR5", "d_1", "d_2", "0", "rppd", "w=1u", "l=19u"], ["XR6", "d_2", "d", "0", "rppd", "w=1u", "l=19u"]]
    assert hand.unit_resistance(cell, "a", "d") == sp.Rational(11, 4)


def test_resistor_geometry_must_match(tmp_path):
    cell = [["XR1", "a", "b", "0", "rppd", "w=1u", "l=19u"], ["XR2", "b", "c", "0", "rppd", "w=1u", "l=9u"]]
    with pytest.raises(hand.HandModelError, match="XR2"):
        hand.unit_resistance(cell, "a", "c")


def test_resistor_path_must_exist():
    cell = [["XR1", "a", "b", "0", "rppd", "w=1u", "l=19u"]]
    with pytest.raises(hand.HandModelError, match="no path"):
        hand.unit_resistance(cell, "a", "c")


# offset gains

def test_a1_offset_gain_is_a_plus_b_over_ln_n():
    assert sp.simplify(hand.a1_offset_gain() - (hand.A + hand.B / sp.log(hand.RATIO))) == 0


def test_a2_offset_gain_is_b():
    assert sp.simplify(hand.a2_offset_gain() - hand.B) == 0


def test_a1_offset_gain_of_this_design(design):
    gain = float(hand.a1_offset_gain().subs({hand.A: design.a, hand.B: design.b, hand.RATIO: design.ratio}))
    # 763/165 + (109/190) / ln 8 = 4.6242 + 0.5737 / 2.0794 = 4.6242 + 0.2759
    assert gain == pytest.approx(763 / 165 + 109 / 190 / math.log(8), rel=1e-12)
    assert gain == pytest.approx(4.900, abs=0.001)


def test_mirror_and_area_gains_agree():
    # a current ratio error and an area ratio error move dVBE alike
    gains, _ = hand.core_gains()
    assert sp.simplify(gains["mp1_over_mp2"] + gains["q1_area"]) == 0
    assert sp.simplify(gains["q2_area"] - hand.THERMAL_VOLTAGE * gains["a1_offset"]) == 0


def test_spread_budget(design):
    budget, total, point = hand.spread_budget(hand.read_model_card(), design)
    rows = {row[0]: row for row in budget}
    # the input pairs alone: sqrt(2) 3.9 mV um / sqrt(64 um 10 um) = 218 uV for A1, within the plan's
    # 350 uV target for pair and load, and sqrt(2) 3.9 mV um / sqrt(16 um 10 um) = 436 uV for A2,
    # within its 0.8 mV target
    assert rows["A1 offset"][1] == pytest.approx(math.sqrt(2) * 3.9e-3 / math.sqrt(64 * 10), rel=1e-9)
    assert rows["A2 offset"][1] == pytest.approx(math.sqrt(2) * 3.9e-3 / math.sqrt(16 * 10), rel=1e-9)
    assert rows["A1 offset"][1] < 350e-6 and rows["A2 offset"][1] < 0.8e-3
    # 10 % for each unit over sqrt(25) and sqrt(200)
    assert rows["Q1 area, 25 units"][1] == pytest.approx(0.10 / 5, rel=1e-12)
    assert rows["Q2 area, 200 units"][1] == pytest.approx(0.10 / math.sqrt(200), rel=1e-12)
    assert total == pytest.approx(math.sqrt(sum(row[4] ** 2 for row in budget)), rel=1e-12)
    assert 0.58 < point.vref < 0.62


# netlist surgery for the offset bench

def test_break_input():
    text = (ROOT / "designs" / "bandgap" / "bandgap.spice").read_text()
    cell = hand.break_input(text)
    lines = cell.splitlines()
    assert lines[0] == ".subckt bandgap_offset VDD VSS VREF IPTAT TRIM0 TRIM1 TRIM2 VX2 A1_INP"
    assert lines[-1] == ".ends bandgap_offset"
    assert "XA1 A1_INP VX1 VBP NB DET VDD VSS ota_a1" in lines
    assert "XA2 VR4 VX1 VBP4 NB DET VDD VSS ota_a2" in lines
    assert sum(line.split()[:1] == ["XA1"] for line in lines) == 1


def test_break_input_refuses_a_missing_net():
    text = (ROOT / "designs" / "bandgap" / "bandgap.spice").read_text()
    with pytest.raises(hand.HandModelError, match="XA2 has 0 nodes on VX2"):
        hand.break_input(text, instance="XA2")


def test_break_input_refuses_nodes_on_a_continuation_line():
    text = ".subckt bandgap VX1 VX2\nXA1 VX2\n+ VX1 ota w_input=16u\n.ends bandgap\n"
    with pytest.raises(hand.HandModelError, match="run past its first line"):
        hand.break_input(text)


def test_break_input_refuses_a_missing_cell():
    with pytest.raises(hand.HandModelError, match="bandgap"):
        hand.break_input("* nothing\n")


def test_offset_bench_runs_at_the_model_code():
    sources = {}
    for line in (ROOT / "designs" / "bandgap" / "offset_gain.sp").read_text().splitlines():
        tokens = line.split()
        if len(tokens) == 4 and tokens[1].lower().startswith("trim"):
            sources[tokens[1].lower()] = tokens[3]
    code = sum(1 << bit for bit in range(3) if sources[f"trim{bit}"] == "{vdd}")
    assert sorted(sources.values()) == ["0", "0", "{vdd}"]
    assert code == hand.TRIM_CODE


def test_bench_units_through_subcircuits(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("units\n.subckt npn_three c e sub\nX1 c c e sub npn13G2 Nx=1\nX2 c c e sub npn13G2\n"
                     "+ Nx=1\nX3 c c e sub npn13G2 Nx=1\n.ends npn_three\nXQ1 vx1 0 0 npn_three\n"
                     "XQ2_1 vx2 0 0 npn_three\nXQ2_2 vx2 0 0 npn_three\nXQ2_3 vx2 vx2 0 0 npn13G2 Nx=1\n.end\n")
    assert hand.bench_units(bench) == {"vx1": 3, "vx2": 7}


def test_bench_units_refuse_a_unit_that_is_not_a_diode(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("units\nXQ1 vx1 vb1 0 0 npn13G2 Nx=1\n.end\n")
    with pytest.raises(hand.HandModelError, match="XQ1 is not a diode-connected"):
        hand.bench_units(bench)


def test_broken_bench_fails(tmp_path):
    with pytest.raises(hand.SimulationError, match="no_such_cell"):
        hand.run_bench(CASES / "broken_bench.sp", ("figure",), folder=tmp_path)


# comparison with ngspice

@pytest.fixture(scope="module")
def comparison(design):
    return {(row.figure, row.form): row for row in hand.compare(ROOT, design=design)}


NF_ALONE_MISS = pytest.mark.xfail(strict=True, reason="expected miss: nf(T) alone gives 191.5 uV/K against ngspice's "
                                  "194.6 uV/K, 1.6 % low; the form with the card's VER of 5.3 V as well lies 0.56 % low")


@pytest.mark.parametrize("figure, form, limit", [
    ("dVBE slope (uV/K)", "k/q ln 8", 10),
    ("dVBE slope (uV/K)", "nf(T) k/q ln 8", 10),
    pytest.param("dVBE slope (uV/K)", "nf(T) k/q ln 8", 1, marks=NF_ALONE_MISS),
    ("dVBE slope (uV/K)", "nf(T) and VER", 1),
    ("A1 offset gain", "A + B/ln 8", 10),
    ("A1 offset gain", "A", 10),
])
def test_hand_form_against_ngspice(comparison, figure, form, limit):
    row = comparison[figure, form]
    assert abs(row.margin) <= limit, row


def test_full_offset_gain_is_nearer_than_a_alone(comparison):
    full = comparison["A1 offset gain", "A + B/ln 8"]
    alone = comparison["A1 offset gain", "A"]
    assert abs(full.margin) < abs(alone.margin)


# command line

def run_module(*arguments, environment=None):
    variables = dict(os.environ, PYTHONPATH=str(ROOT / "src"), **(environment or {}))
    return subprocess.run([sys.executable, "-m", "lucprim.model.hand", *arguments], cwd=ROOT, env=variables,
                          capture_output=True, text=True)


def test_command_prints_the_table():
    run = run_module()
    assert run.returncode == 0, run.stderr
    assert "eq. 3.12 total                               61.3" in run.stdout
    assert "A1 offset gain = A + B/ln(N) = 4.9001" in run.stdout


def test_command_fails_without_ngspice(tmp_path):
    run = run_module("--compare", environment={"PATH": str(tmp_path)})
    assert run.returncode == 1
    assert run.stderr == "hand: error: ngspice is not on PATH\n"


def test_command_fails_without_the_kit():
    variables = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = subprocess.run([sys.executable, "-m", "lucprim.model.hand"], cwd=ROOT,
                         env=dict(variables, PYTHONPATH=str(ROOT / "src")), capture_output=True, text=True)
    assert run.returncode == 1
    assert "PDK_ROOT is not set" in run.stderr


# amplifier input pairs

AMPLIFIER = """.subckt x INP INN OUT VDD VSS
XM1_1 D1 INN TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM2_1 OUT INP TAIL VSS sg13_lv_nmos w=8u l=10u ng=1
XM2_2 OUT INP TAIL VSS sg13_lv_nmos w=4u
+ l=10u ng=1
XM3_1 D1 INP VDD VDD sg13_lv_pmos w=10u l=10u ng=1
.ends x
"""


def amplifier_files(folder, cell=AMPLIFIER, instances="XA1 VX2 VX1 OUT VDD VSS x\n"):
    """designs/ota/x.spice and the bandgap's word list, as read_design reads it."""
    (folder / "ota").mkdir()
    (folder / "ota" / "x.spice").write_text(cell)
    bandgap_path = folder / "bandgap.spice"
    bandgap_path.write_text(f".subckt bandgap VDD VSS\n{instances}.ends bandgap\n")
    bandgap, _ = hand.netlist_cell(bandgap_path, "bandgap")
    return bandgap, bandgap_path


def test_amplifier_input_sums_the_units_on_inp(tmp_path):
    bandgap, where = amplifier_files(tmp_path)
    width, length = hand.amplifier_input(tmp_path, bandgap, "XA1", where)
    assert (width, length) == pytest.approx((12e-6, 10e-6), rel=1e-12)


@pytest.mark.parametrize("lengths", [("10u", "5u"), ("5u", "10u")])
def test_amplifier_input_of_two_lengths(tmp_path, lengths):
    first, second = lengths
    cell = AMPLIFIER.replace("w=8u l=10u ng=1\nXM2_2", f"w=8u l={first} ng=1\nXM2_2").replace("+ l=10u", f"+ l={second}")
    bandgap, where = amplifier_files(tmp_path, cell)
    with pytest.raises(hand.HandModelError, match="the units on INP are of 2 lengths, not one"):
        hand.amplifier_input(tmp_path, bandgap, "XA1", where)


@pytest.mark.parametrize("cell, problem", [
    (AMPLIFIER.replace("INP TAIL", "INN TAIL"), "no sg13_lv_nmos unit has its gate on INP"),
    (AMPLIFIER.replace("w=4u", "w=4x"), "XM2_2 has no numeric w and l"),
    (AMPLIFIER.replace("+ l=10u ng=1", "+ ng=1"), "XM2_2 has no numeric w and l"),
])
def test_amplifier_input_refused(tmp_path, cell, problem):
    bandgap, where = amplifier_files(tmp_path, cell)
    with pytest.raises(hand.HandModelError, match=problem):
        hand.amplifier_input(tmp_path, bandgap, "XA1", where)


@pytest.mark.parametrize("instances, count", [
    ("XA2 VR4 VX1 OUT VDD VSS x\n", 0),
    ("XA1 VX2 VX1 OUT VDD VSS x\nxa1 VR4 VX1 OUT VDD VSS x\n", 2),
])
def test_amplifier_instance_not_one(tmp_path, instances, count):
    bandgap, where = amplifier_files(tmp_path, instances=instances)
    with pytest.raises(hand.HandModelError, match=f"bandgap.spice has {count} instances XA1, not one"):
        hand.amplifier_input(tmp_path, bandgap, "XA1", where)


def test_amplifier_cell_file_missing(tmp_path):
    bandgap, where = amplifier_files(tmp_path, instances="XA1 VX2 VX1 OUT VDD VSS y\n")
    with pytest.raises(hand.ModelCardError, match=r"cannot read .*ota/y\.spice"):
        hand.amplifier_input(tmp_path, bandgap, "XA1", where)


def test_amplifier_cell_missing_from_its_file(tmp_path):
    bandgap, where = amplifier_files(tmp_path, AMPLIFIER.replace("x INP", "z INP").replace(".ends x", ".ends z"))
    with pytest.raises(hand.ModelCardError, match=r"x\.spice has no \.subckt x"):
        hand.amplifier_input(tmp_path, bandgap, "XA1", where)
