import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from helpers import assert_refused, figures, load_script

ROOT = Path(__file__).resolve().parents[1]
BANDGAP = ROOT / "designs" / "bandgap"
SCRIPT = BANDGAP / "group_bench.py"
CASES = Path(__file__).resolve().parent / "cases" / "group_bench"
VARIABLES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "PDK_ROOT"]
MODELS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
          ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
RES_FIGURES = [f"r2_r1_c{code}" for code in range(8)] + ["r4_r2"]
DECKS = ["npn_dvbe.sp", "res_ratio.sp", "src_copy.sp", "copy_ratio.sp"]
SCALE = {"u": 1e-6, "": 1.0}

group_bench = load_script(SCRIPT, "group_bench")


@pytest.fixture
def fake(tmp_path):
    """The variables of a run whose ngspice prints the two logs of the cases folder, with a kit of empty model files."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    ngspice.chmod(0o755)
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for model in group_bench.OSDI_MODELS:
        (osdi / f"{model}.osdi").write_text("")
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    return dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}", PDK_ROOT=str(tmp_path / "pdk"),
                SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CASES / "cell.spice"), SIGNOFF_DIR=str(folder),
                SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27",
                FAKE_EXTRACTED_LOG=str(CASES / "extracted.log"), FAKE_SCHEMATIC_LOG=str(CASES / "schematic.log"))


def run_bench(variables, *options, body=CASES / "body.sp", schematic=CASES / "cell.spice", cell="group_cell"):
    command = [sys.executable, str(SCRIPT), "--cell", cell, "--body", str(body), "--schematic", str(schematic), *options]
    return subprocess.run(command, cwd=ROOT, env=variables, capture_output=True, text=True, timeout=120)


# deviations

def test_deviation_at_a_hand_point(fake):
    # 4.3687 / 4.36 = 1.00199541..., so the extracted R2/R1 lies 0.19954 % above the schematic's
    found = figures(run_bench(fake, "--compare", "r2_r1_c0"))
    assert found["r2_r1_c0"] == 4.3687
    assert found["r2_r1_c0_dev_pct"] == pytest.approx(0.199541, abs=2e-6)
    assert set(found) == {"r2_r1_c0", "r4_r2", "mp5_ratio", "r2_r1_c0_dev_pct"}


def test_worst_is_the_largest_absolute_deviation(fake):
    # r4_r2 lies 0.19993 % below the schematic's, r2_r1_c0 0.19954 % above and mp5_ratio 0.1 % above
    found = figures(run_bench(fake, "--worst", "ratio_dev_pct=r2_r1_c0,r4_r2", "--worst", "copy_dev_pct=mp5_ratio"))
    assert found["r4_r2_dev_pct"] == pytest.approx(-0.199928, abs=2e-6)
    assert found["ratio_dev_pct"] == pytest.approx(0.199928, abs=2e-6)
    assert found["copy_dev_pct"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("members", [["low", "high"], ["high", "low"]])
def test_worst_picks_the_larger_in_either_order(members):
    extracted = {"low": 0.997, "high": 2.002, "other": 5.0}
    schematic = {"low": 1.0, "high": 2.0, "other": 4.0}
    results = dict(group_bench.deviations(extracted, schematic, [], [("worst_pct", members)]))
    assert results["low_dev_pct"] == pytest.approx(-0.3)
    assert results["high_dev_pct"] == pytest.approx(0.1)
    assert results["worst_pct"] == pytest.approx(0.3)
    assert "other_dev_pct" not in results


@pytest.mark.parametrize("members", [["low", "high"], ["high", "low"]])
def test_worst_picks_a_positive_deviation_over_a_smaller_negative_one(members):
    results = dict(group_bench.deviations({"low": 0.999, "high": 1.004}, {"low": 1.0, "high": 1.0}, [],
                                          [("worst_pct", members)]))
    assert results["worst_pct"] == pytest.approx(0.4)


def test_decks_hold_header_netlist_body_and_end(fake):
    figures(run_bench(fake, "--compare", "mp5_ratio"))
    folder = Path(fake["SIGNOFF_DIR"])
    body = (CASES / "body.sp").read_text().rstrip("\n")
    for run in ("extracted", "schematic"):
        lines = (folder / f"group_{run}.sp").read_text().splitlines()
        assert lines[0].startswith("* group_cell")
        assert lines[1] == f'.include "{Path(fake["SIGNOFF_HEADER"]).resolve()}"'
        assert lines[2] == f'.include "{(CASES / "cell.spice").resolve()}"'
        assert "\n".join(lines[3:-1]) == body
        assert lines[-1] == ".end"
    assert "osdi" in (folder / ".spiceinit").read_text()


# refusals

@pytest.mark.parametrize("name", VARIABLES)
def test_missing_variable_fails(fake, name):
    del fake[name]
    assert_refused(run_bench(fake, "--compare", "mp5_ratio"), f"{name} is not set")


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_variable_file_fails(fake, variable, tmp_path):
    fake[variable] = str(tmp_path / "absent.spice")
    assert_refused(run_bench(fake, "--compare", "mp5_ratio"), "absent.spice")


@pytest.mark.parametrize("option", ["body", "schematic"])
def test_missing_argument_file_fails(fake, option, tmp_path):
    assert_refused(run_bench(fake, "--compare", "mp5_ratio", **{option: tmp_path / "absent.sp"}), "absent.sp")


def test_netlist_without_the_cell_fails(fake):
    assert_refused(run_bench(fake, "--compare", "mp5_ratio", cell="other_cell"), "no .subckt other_cell")


def test_nothing_to_compare_fails(fake):
    assert_refused(run_bench(fake), "nothing to compare")


@pytest.mark.parametrize("run", ["EXTRACTED", "SCHEMATIC"])
def test_ngspice_error_fails(fake, run):
    fake[f"FAKE_{run}_LOG"] = str(CASES / "extracted_error.log")
    assert_refused(run_bench(fake, "--compare", "mp5_ratio"), "Too few parameters for subcircuit")


@pytest.mark.parametrize("run", ["EXTRACTED", "SCHEMATIC"])
def test_ngspice_exit_code_fails(fake, run):
    fake[f"FAKE_{run}_EXIT"] = "1"
    assert_refused(run_bench(fake, "--compare", "mp5_ratio"), "ngspice exited with 1")


def test_figure_missing_from_the_schematic_run_fails(fake):
    fake["FAKE_SCHEMATIC_LOG"] = str(CASES / "schematic_short.log")
    assert_refused(run_bench(fake, "--compare", "r4_r2"), "the schematic run prints no mp5_ratio")


def test_figure_missing_from_the_extracted_run_fails(fake):
    fake["FAKE_EXTRACTED_LOG"] = str(CASES / "schematic_short.log")
    assert_refused(run_bench(fake, "--compare", "r4_r2"), "the extracted run prints no mp5_ratio")


def test_compared_figure_printed_by_neither_run_fails(fake):
    assert_refused(run_bench(fake, "--worst", "ratio_dev_pct=r2_r1_c0,r2_r1_c1"), "neither run prints r2_r1_c1")


def test_schematic_value_of_zero_fails(fake):
    fake["FAKE_SCHEMATIC_LOG"] = str(CASES / "schematic_zero.log")
    assert_refused(run_bench(fake, "--compare", "r4_r2"), "r4_r2 is 0 in the schematic run")


@pytest.mark.parametrize("log", ["extracted_garbled.log", "extracted_nan.log"])
def test_unparsable_figure_line_fails(fake, log):
    fake["FAKE_EXTRACTED_LOG"] = str(CASES / log)
    assert_refused(run_bench(fake, "--compare", "mp5_ratio"), "line 13, is no figure")


def test_figure_printed_twice_fails():
    with pytest.raises(group_bench.BenchError, match="prints r4_r2 twice"):
        group_bench.figures("r4_r2 = 1.0\nr4_r2 = 1.1\n", "run.log")


def test_log_without_figures_fails():
    with pytest.raises(group_bench.BenchError, match="holds no figure"):
        group_bench.figures("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "run.log")


def test_measure_line_is_a_figure():
    assert group_bench.figures("tdiff = 1.5e-09 targ= 2.5e-09 trig= 1e-09\n", "run.log") == {"tdiff": 1.5e-09}


def test_deviation_named_as_a_printed_figure_fails(fake):
    assert_refused(run_bench(fake, "--worst", "mp5_ratio=r4_r2"), "prints mp5_ratio itself")


def test_garbled_worst_option_fails(fake):
    assert_refused(run_bench(fake, "--worst", "r4_r2"), "is not NAME=FIGURE,FIGURE")


# the resistor bench on the kit

@pytest.fixture
def kit_header(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = []
    for name, section in MODELS:
        assert (models / name).is_file(), f"the kit has no {models / name}"
        lines.append(f".lib {models / name} {section}")

    def write(temperature):
        header = tmp_path / "header.spice"
        header.write_text("\n".join([*lines, ".option seed=1", f".temp {temperature}", ".param vdd=1.2"]) + "\n")
        return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(BANDGAP / "bandgap_res.spice"),
                    SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP=str(temperature))
    return write


def run_res(variables):
    return run_bench(variables, "--worst", "ratio_dev_pct=" + ",".join(RES_FIGURES), body=BANDGAP / "res_ratio.sp",
                     schematic=BANDGAP / "bandgap_res.spice", cell="bandgap_res")


def test_res_bench_on_the_schematic(kit_header):
    found = figures(run_res(kit_header(27)))
    # R2 = 21 + 1 || 4 = 21.8 units, R1 = 3 + 2 = 5 units at code 0, R4 = 38 units
    assert found["r2_r1_c0"] == pytest.approx(21.8 / 5, rel=1e-3)
    assert found["r4_r2"] == pytest.approx(38 / 21.8, rel=1e-3)
    assert found["r2_r1_c7"] > found["r2_r1_c0"]
    assert found["r1_step_min_pct"] > 1.0
    assert found["ratio_dev_pct"] == 0


def test_res_bench_off_the_table_fails(kit_header):
    assert_refused(run_res(kit_header(60)), "operating-point table holds the three sign-off corners only")


# the operating-point tables of the four decks

def table(path):
    """The value of each source of each branch of a deck's .if on vdd, by the corner that the branch's comment names."""
    rows, corner, bounds = {}, None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if match := re.fullmatch(r"\.(if|elseif) \(vdd ([<>]) ([\d.]+)\)", line):
            bounds[match[2]] = float(match[3])
        elif words and words[0] == ".endif":
            break
        elif len(words) == 2 and words[0] == "*" and bounds:
            corner = words[1]
            rows[corner] = {}
        elif corner and words and words[0][0] in "VI":
            value = re.fullmatch(r"(-?[\d.]+)(u?)", words[3])
            rows[corner][words[0]] = float(value[1]) * SCALE[value[2]]
    return rows, bounds


def test_tables_hold_the_locked_corners():
    limits = tomllib.loads((ROOT / "signoff" / "bandgap.limits.toml").read_text())
    for deck in DECKS:
        rows, bounds = table(BANDGAP / deck)
        assert set(rows) == {corner["name"] for corner in limits["corner"]}, deck
        for corner in limits["corner"]:
            chosen = ("slow_cold_low" if corner["vdd"] < bounds["<"] else
                      "fast_hot_high" if corner["vdd"] > bounds[">"] else "tt")
            assert chosen == corner["name"], f"{deck} takes the {chosen} row at {corner['name']}"
            assert rows[chosen]["Vtable"] == corner["temp"], deck


def test_tables_agree_between_decks():
    npn, res, src, copy = (table(BANDGAP / deck)[0] for deck in DECKS)
    for corner in ("tt", "slow_cold_low", "fast_hot_high"):
        assert npn[corner]["I1"] == npn[corner]["I2"] == src[corner]["Isink"], corner
        assert res[corner]["Vr2"] == src[corner]["Vref"] == copy[corner]["Vref"], corner
        assert res[corner]["Vr4"] == copy[corner]["Vtarget"], corner
