import math
import shutil
from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "designs" / "bandgap" / "offsets_report.py"
CASES = Path(__file__).resolve().parent / "cases" / "offsets_report"
KIT = CASES / "kit"

offsets_report = load_script(SCRIPT, "offsets_report")

# Figures that give hand estimates just inside each target with the kit fixture's parameters:
# A1 347.13 uV, A2 785.46 uV and the ratio 0.19558 % (see the tests by hand below).
ROUND = {
    "id_mp4": 1e-6, "gm_mp4": 1e-5, "degeneration_mp4": 1.0, "area_mp4_um2": 200.0,
    "a1_id": 1.25e-6, "a1_gm_input": 25e-6, "a1_gm_load": 25e-6, "a1_area_input_um2": 512.0, "a1_area_load_um2": 160.0,
    "a2_id": 1.25e-6, "a2_gm_input": 25e-6, "a2_gm_load": 25e-6, "a2_area_input_um2": 100.0, "a2_area_load_um2": 31.25,
}


@pytest.fixture(scope="module")
def mismatch():
    return offsets_report.read_kit(KIT)


def write_bench(folder, a1=340.0, a2=780.0, ratio=0.19, figures=None):
    """Three samples at -1, 0 and +1 times each sigma, so that the sample sigma (n - 1) is the one given; ratio in %."""
    for sample, step in enumerate((-1, 0, 1), start=1):
        values = {"offset_a1_uv": step * a1, "offset_a2_uv": step * a2, "ratio_mp5_mp4": 1 + step * ratio / 100,
                  **ROUND, **(figures or {})}
        log = folder / f"tt_sample_{sample}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("No. of Data Rows : 1\n" + "".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    return folder


def run(capsys, bench, samples=3, netlist=CASES / "round.spice", kit=KIT):
    status = offsets_report.main(["--bench", str(bench), "--samples", str(samples), "--netlist", str(netlist), "--kit", str(kit)])
    output = capsys.readouterr()
    return status, output.out, output.err


def test_kit_fixture_is_read(mismatch):
    assert (mismatch.avt_n, mismatch.af_n, mismatch.avt_p, mismatch.af_p) == (0.0039, 0.005, 0.0022, 0.0033)
    assert (mismatch.rppd_sheet, mismatch.rppd_width, mismatch.rppd_length) == (1.5, 0.01, 0.01)


def test_kit_parameters_are_read(kit):
    table = offsets_report.read_kit(kit.root / "libs.tech" / "ngspice" / "models")
    assert all(value > 0 for value in vars(table).values())


# A1 at 128 um2 a side on the input pair and 40 um2 on the load, equal gm, I/gm = 50 mV:
# pair 3.9 mV um / sqrt(128 um2) = 0.3447 mV a side, sqrt(2) times that is 0.4875 mV;
# load 2.2 mV um / sqrt(40 um2) = 0.3479 mV a side, 0.4919 mV for the pair of loads;
# beta 50 mV * sqrt(2 * (0.005^2 / 128 + 0.0033^2 / 40)) = 48.35 uV;
# total sqrt(0.4875^2 + 0.4919^2 + 0.04835^2) = 0.6943 mV.
def test_amplifier_by_hand(mismatch):
    terms = offsets_report.amplifier_terms(mismatch, 1.25e-6, 25e-6, 25e-6, 128.0, 40.0)
    assert math.sqrt(terms["pair"] / 2) == pytest.approx(0.3447e-3, rel=1e-4)
    assert math.sqrt(terms["pair"]) == pytest.approx(0.4875e-3, rel=1e-9)
    assert math.sqrt(terms["load"]) == pytest.approx(0.49193e-3, rel=1e-4)
    assert math.sqrt(terms["beta"]) == pytest.approx(48.351e-6, rel=1e-4)
    assert math.sqrt(sum(terms.values())) == pytest.approx(0.69426e-3, rel=1e-4)
    # four times the area halves every term
    quarter = offsets_report.amplifier_terms(mismatch, 1.25e-6, 25e-6, 25e-6, 512.0, 160.0)
    assert math.sqrt(sum(quarter.values())) == pytest.approx(347.13e-6, rel=1e-4)


# one unit of 1 x 19 um: sqrt(0.015^2 / 19 + 0.01^2 / 19 + (0.01 / 19)^2) = 0.4169 %;
# one of 2 x 5 um: sqrt(0.015^2 / 10 + (0.01 / 2)^2 / 5 + (0.01 / 5)^2 / 2) = 0.5431 %
def test_unit_by_hand(mismatch):
    assert offsets_report.unit_sigma(mismatch, 1, 19) == pytest.approx(0.004169, rel=1e-3)
    assert offsets_report.unit_sigma(mismatch, 2, 5) == pytest.approx(0.005431, rel=1e-3)


# gm/I 10 /V, k = 1, 200 um2 a side, four units of 1 x 16 um (one unit 0.4550 %):
# pair 2 * (10 * 2.2 mV)^2 / 200 / 4 = 1.21e-6, 0.1100 %; beta 2 * 0.0033^2 / 200 / 4 = 2.72e-8, 0.0165 %;
# degeneration 2 * (1/2)^2 * 0.004550^2 / 4 = 2.588e-6, 0.1609 %; total 0.1956 %
def test_ratio_by_hand(mismatch):
    network = offsets_report.Degeneration(4, 1.0, 16.0)
    terms = offsets_report.ratio_terms(mismatch, 10.0, 1.0, 200.0, network)
    assert terms["pair"] == pytest.approx(1.21e-6, rel=1e-9)
    assert terms["beta"] == pytest.approx(2.7225e-8, rel=1e-9)
    assert terms["degeneration"] == pytest.approx(2.5879e-6, rel=1e-4)
    assert 100 * math.sqrt(sum(terms.values())) == pytest.approx(0.19558, rel=1e-4)
    # a uniform network of four times the units has half the relative sigma
    more = offsets_report.ratio_terms(mismatch, 10.0, 1.0, 200.0, offsets_report.Degeneration(16, 1.0, 16.0))
    assert more["degeneration"] == pytest.approx(terms["degeneration"] / 4, rel=1e-12)


def test_degeneration_of_the_round_netlist():
    network = offsets_report.read_degeneration(CASES / "round.spice")
    assert network == offsets_report.Degeneration(4, 1.0, 16.0)


def grouped(folder, beside=True):
    """The round netlist with its degeneration moved into a bandgap_res cell, beside it or in the same file."""
    lines = (CASES / "round.spice").read_text().splitlines(True)
    end = lines.index(".ends bandgap\n")
    units = [line for line in lines[:end] if line.startswith(("XRS", "+"))]
    top = [line for line in lines if line not in units]
    top.insert(top.index(".ends bandgap\n"), "XRES VDD VS4 VS5 VSS bandgap_res\n")
    group = [".subckt bandgap_res VDD VS4 VS5 VSS\n", *units, ".ends bandgap_res\n"]
    netlist = folder / "bandgap.spice"
    if beside:
        netlist.write_text("".join(top))
        (folder / "bandgap_res.spice").write_text("".join(group))
    else:
        netlist.write_text("".join(top + group))
    return netlist


@pytest.mark.parametrize("beside", [True, False])
def test_degeneration_in_a_group_cell(tmp_path, beside):
    netlist = grouped(tmp_path, beside)
    assert "XRS4_1" not in netlist.read_text().split(".subckt bandgap_res")[0]
    assert offsets_report.read_degeneration(netlist) == offsets_report.Degeneration(4, 1.0, 16.0)


def test_degeneration_of_the_design():
    network = offsets_report.read_degeneration(ROOT / "designs" / "bandgap" / "bandgap.spice")
    assert network == offsets_report.Degeneration(32, 1.0, 19.0)


def test_a_missing_group_cell_fails(tmp_path):
    (grouped(tmp_path).parent / "bandgap_res.spice").unlink()
    with pytest.raises(offsets_report.FigureError, match=r"cannot read the group cell bandgap_res .*bandgap_res\.spice"):
        offsets_report.read_degeneration(tmp_path / "bandgap.spice")


def test_a_group_file_without_its_cell_fails(tmp_path):
    edit(grouped(tmp_path).parent / "bandgap_res.spice", "bandgap_res VDD", "bandgap_other VDD")
    with pytest.raises(offsets_report.FigureError, match=r"bandgap_res\.spice: no '\.subckt bandgap_res'"):
        offsets_report.read_degeneration(tmp_path / "bandgap.spice")


def test_a_unit_in_a_group_cell_is_checked(tmp_path):
    edit(grouped(tmp_path).parent / "bandgap_res.spice", "XRS5_1 VDD RS5_1 VSS rppd w=1u l=16u",
         "XRS5_1 VDD RS5_1 VSS rppd w=1u l=16um")
    with pytest.raises(offsets_report.FigureError, match=r"bandgap_res\.spice, XRS5_1 l: '16um' is not a length"):
        offsets_report.read_degeneration(tmp_path / "bandgap.spice")


# three samples of the present design (build/scratch/runs/base/off_tt); the hand figures follow from the
# means of the printed figures, worked out apart from the script
def test_present_design(capsys):
    status, output, error = run(capsys, CASES / "present", netlist=CASES / "present.spice")
    rows = {line.split(" sigma")[0]: line.split() for line in output.splitlines() if " sigma (" in line}
    assert rows["A1 offset"][5] == "710.0"
    assert rows["A2 offset"][5] == "1860.3"
    assert rows["MP5/MP4 ratio"][5] == "0.1703"
    assert "8 rppd units of 1 x 19 um" in output
    assert status == 1 and "misses its target" in error


def test_round_case_passes(tmp_path, capsys):
    status, output, error = run(capsys, write_bench(tmp_path / "bench"))
    assert (status, error) == (0, "")
    assert "MISSED" not in output and " NO" not in output


@pytest.mark.parametrize("quantity, inside, past", [("a1", 349.9, 350.1), ("a2", 799.9, 800.1), ("ratio", 0.1999, 0.2001)])
def test_targets(tmp_path, capsys, quantity, inside, past):
    status, _, error = run(capsys, write_bench(tmp_path / "inside", **{quantity: inside}))
    assert (status, error) == (0, "")
    status, output, error = run(capsys, write_bench(tmp_path / "past", **{quantity: past}))
    assert status == 1
    assert error.count("\n") == 1 and "misses its target" in error
    assert output.count("MISSED") == 1


# A1 at 1024 and 320 um2 has a hand estimate of 694.26 / sqrt(8) = 245.46 uV.
# 204.4 and 204.7 uV put the hand estimate 20.09 % and 19.91 % above the simulation,
# 307.0 and 306.6 uV put it 20.05 % and 19.94 % below.
@pytest.mark.parametrize("simulated, agrees", [(204.4, False), (204.7, True), (307.0, False), (306.6, True)])
def test_agreement(tmp_path, capsys, simulated, agrees):
    figures = {"a1_area_input_um2": 1024.0, "a1_area_load_um2": 320.0}
    status, output, error = run(capsys, write_bench(tmp_path / "bench", a1=simulated, figures=figures))
    assert "MISSED" not in output
    if agrees:
        assert (status, error) == (0, "")
    else:
        assert status == 1 and error.count("\n") == 1 and "differs from the simulated" in error


def case_copy(tmp_path):
    target = tmp_path / "case"
    shutil.copytree(CASES, target)
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def missing_folder(case):
    shutil.rmtree(case / "present")


def missing_log(case):
    (case / "present" / "tt_sample_2" / "run.log").unlink()


def missing_sample(case):
    shutil.rmtree(case / "present" / "tt_sample_3")


def figure_missing(case):
    path = case / "present" / "tt_sample_3" / "run.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("a2_gm_load")))


def figure_garbled(case):
    edit(case / "present" / "tt_sample_1" / "run.log", "a1_gm_input = 2.5289647469e-05", "a1_gm_input = 2.5289647469e-0S")


def figure_twice(case):
    path = case / "present" / "tt_sample_2" / "run.log"
    path.write_text(path.read_text() + "id_mp4 = 3.2e-06\n")


def figure_negative(case):
    for sample in (1, 2, 3):
        path = case / "present" / f"tt_sample_{sample}" / "run.log"
        path.write_text("\n".join(line.replace("a2_id = ", "a2_id = -") for line in path.read_text().splitlines()))


def mos_parameter_missing(case):
    edit(case / "kit" / "sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_pmos_factuo_mm  = 0.0033\n", "")


def resistor_parameter_missing(case):
    edit(case / "kit" / "resistors_mod_mismatch.lib",
         "+smm_l=0.01  ; absolute standard deviation for l [um]\n.ends rppd", ".ends rppd")


def mos_file_garbled(case):
    edit(case / "kit" / "sg13g2_moslv_mismatch.lib", "delvto_mm  = 0.0039", "delvto_mm  = 0.0O39")


def resistor_file_garbled(case):
    path = case / "kit" / "resistors_mod_mismatch.lib"
    path.write_bytes(path.read_bytes()[:700])


def mos_file_missing(case):
    (case / "kit" / "sg13g2_moslv_mismatch.lib").unlink()


def unequal_units(case):
    edit(case / "present.spice", "XRS4_5 RS4_4 RS4_5 VSS rppd w=1u l=19u", "XRS4_5 RS4_4 RS4_5 VSS rppd w=1u l=18u")


def counts_differ(case):
    path = case / "present.spice"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("XRS5_8")))


def sizes_differ(case):
    path = case / "present.spice"
    path.write_text("".join(line.replace("w=1u", "w=2u") if line.startswith("XRS5_") else line
                            for line in path.read_text().splitlines(True)))


def no_units(case):
    path = case / "present.spice"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("XRS4_")))


def unit_length_garbled(case):
    edit(case / "present.spice", "XRS4_2 RS4_1 RS4_2 VSS rppd w=1u l=19u", "XRS4_2 RS4_1 RS4_2 VSS rppd w=1u l=19um")


def netlist_missing(case):
    (case / "present.spice").unlink()


@pytest.mark.parametrize("damage, samples, says", [
    (missing_folder, 3, "there is no folder"),
    (missing_log, 3, r"there is no .*tt_sample_2/run\.log"),
    (missing_sample, 3, "holds 2 samples, not 3"),
    (lambda case: None, 4, "holds 3 samples, not 4"),
    (lambda case: None, 2, "holds 3 samples, not 2"),
    (lambda case: None, 1, "1 samples give no standard deviation"),
    (figure_missing, 3, r"tt_sample_3/run\.log: a2_gm_load is printed 0 times"),
    (figure_garbled, 3, r"tt_sample_1/run\.log, a1_gm_input: '2\.5289647469e-0S' is not a number"),
    (figure_twice, 3, "id_mp4 is printed 2 times"),
    (figure_negative, 3, "a2_id has a mean of .* which must be positive"),
    (mos_parameter_missing, 3, "no parameter sg13g2_lv_pmos_factuo_mm"),
    (resistor_parameter_missing, 3, "rppd: no parameter smm_l"),
    (mos_file_garbled, 3, r"sg13g2_lv_nmos_delvto_mm: '0\.0O39' is not a number"),
    (resistor_file_garbled, 3, "no block from '.subckt rppd' to '.ends rppd'"),
    (mos_file_missing, 3, "cannot read the kit's MOS mismatch file"),
    (unequal_units, 3, "MP4's degeneration units are of 2 sizes, not one"),
    (counts_differ, 3, "MP4's degeneration has 8 units and MP5's 7"),
    (sizes_differ, 3, "MP4's degeneration units are 1 x 19 um and MP5's 2 x 19 um"),
    (no_units, 3, "has no XRS4_ units"),
    (unit_length_garbled, 3, "'19um' is not a length"),
    (netlist_missing, 3, "cannot read the netlist"),
])
def test_bad_inputs_fail(tmp_path, capsys, damage, samples, says):
    case = case_copy(tmp_path)
    damage(case)
    status, output, error = run(capsys, case / "present", samples, case / "present.spice", case / "kit")
    assert status == 1
    assert output == ""
    assert len(error.splitlines()) == 1
    assert offsets_report.re.search(says, error)


def test_unset_kit_fails(capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status = offsets_report.main(["--bench", str(CASES / "present"), "--samples", "3", "--netlist", str(CASES / "present.spice")])
    assert status == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_equal_samples_fail(tmp_path, capsys):
    status, _, error = run(capsys, write_bench(tmp_path / "bench", a2=0.0))
    assert status == 1 and "A2 offset has the same value in every sample" in error
