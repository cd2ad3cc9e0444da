import math
import shutil
import statistics
from pathlib import Path

import pytest

from lucprim.figures import FigureError

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "designs" / "mos" / "mirror_mc_report.py"
CASES = Path(__file__).resolve().parent / "cases" / "mirror_mc"

mirror_mc_report = load_script(SCRIPT, "mirror_mc_report")

ROUND_PARAMETERS = """\
.param sg13g2_lv_nmos_delvto_mm = 0.003
.param sg13g2_lv_nmos_factuo_mm = 0.004
.param sg13g2_lv_nmos_dw_mm = 0
.param sg13g2_lv_nmos_dl_mm = 0
.param sg13g2_lv_pmos_delvto_mm = 0.002
.param sg13g2_lv_pmos_factuo_mm = 0.004
.param sg13g2_lv_pmos_dw_mm = 4e-9
.param sg13g2_lv_pmos_dl_mm = 2e-9
"""


@pytest.fixture
def parameters(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(ROUND_PARAMETERS)
    return mirror_mc_report.mismatch_parameters(path)


def test_kit_parameters_are_read(kit):
    path = kit.root / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    table = mirror_mc_report.mismatch_parameters(path)
    assert len(table) == 8
    assert all(value > 0 for value in table.values())


def test_hand_sigma_by_hand(parameters):
    # 4/1 um units, 2 against 2: threshold 13.7 * 2 mV / 2 um, mobility 0.4 % / 2 um, W 4 nm / 4 um, L 2 nm / 1 um
    unit = (13.7 * 0.002 / 2) ** 2 + (0.004 / 2) ** 2 + (0.004 / 4) ** 2 + (0.002 / 1) ** 2
    expected = math.sqrt((1 / 2 + 1 / 2) * unit)
    assert mirror_mc_report.hand_sigma(parameters, "pmos", 4, 1, 13.7, 2, 2) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.01402, rel=1e-3)


def test_hand_sigma_falls_with_units(parameters):
    one = mirror_mc_report.hand_sigma(parameters, "nmos", 2, 2, 15, 1, 1)
    four = mirror_mc_report.hand_sigma(parameters, "nmos", 2, 2, 15, 4, 4)
    assert four == pytest.approx(one / 2, rel=1e-12)


def test_cell_units():
    device, width, length, units = mirror_mc_report.cell_units(CASES / "cells" / "mirror_pmos_1_1_2_w4_l1.spice")
    assert (device, width, length) == ("pmos", 4, 1)
    assert units == {"VDD": 2, "D0": 2, "D1": 2, "D2": 4}


def test_report_on_three_samples(parameters):
    rows = mirror_mc_report.report(CASES / "bench", 3, CASES / "cells", parameters)
    table = {(row["cell"], row["output"]): row for row in rows}
    row = table[("mirror_pmos_1_1_2_w4_l1", "D1")]
    assert row["sigma"] == pytest.approx(statistics.stdev([1.02, 0.98, 1.00]), rel=1e-12)
    assert row["hand"] == pytest.approx(mirror_mc_report.hand_sigma(parameters, "pmos", 4, 1, 13.7, 2, 2), rel=1e-12)
    short = table[("mirror_nmos_2_1_1_w0p5_l0p13", "D2")]
    assert (short["units"], short["reference_units"], short["gm_over_i"]) == (2, 4, 16)
    assert short["ratio"] == pytest.approx(short["sigma"] / short["hand"], rel=1e-12)


def case_copy(tmp_path):
    target = tmp_path / "case"
    shutil.copytree(CASES, target)
    return target


def test_missing_sample(tmp_path, parameters):
    case = case_copy(tmp_path)
    shutil.rmtree(case / "bench" / "tt_sample_2")
    with pytest.raises(FigureError, match="holds 2 samples, not 3"):
        mirror_mc_report.report(case / "bench", 3, case / "cells", parameters)


def test_garbled_value(tmp_path, parameters):
    case = case_copy(tmp_path)
    log = case / "bench" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("short_d1 = 1.2000000000e+00", "short_d1 = 1.2e+0x"))
    with pytest.raises(FigureError, match="not a number"):
        mirror_mc_report.report(case / "bench", 3, case / "cells", parameters)


def test_figure_printed_twice(tmp_path, parameters):
    case = case_copy(tmp_path)
    log = case / "bench" / "tt" / "run.log"
    log.write_text(log.read_text() + "pmos_gm_over_i = 1.3700000000e+01\n")
    with pytest.raises(FigureError, match="printed 2 times"):
        mirror_mc_report.report(case / "bench", 3, case / "cells", parameters)


def test_two_unit_sizes(tmp_path, parameters):
    case = case_copy(tmp_path)
    netlist = case / "cells" / "mirror_nmos_1_4_w2_l2.spice"
    netlist.write_text(netlist.read_text().replace("XD1_4 D1 G S VSS sg13_lv_nmos w=2u", "XD1_4 D1 G S VSS sg13_lv_nmos w=3u"))
    with pytest.raises(FigureError, match="2 unit sizes"):
        mirror_mc_report.report(case / "bench", 3, case / "cells", parameters)


def test_missing_netlist(tmp_path, parameters):
    case = case_copy(tmp_path)
    (case / "cells" / "mirror_nmos_1_4_w2_l2.spice").unlink()
    with pytest.raises(FigureError, match="cannot read the netlist"):
        mirror_mc_report.report(case / "bench", 3, case / "cells", parameters)


def test_missing_parameter(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(ROUND_PARAMETERS.replace(".param sg13g2_lv_pmos_dl_mm = 2e-9\n", ""))
    with pytest.raises(FigureError, match="no parameter sg13g2_lv_pmos_dl_mm"):
        mirror_mc_report.mismatch_parameters(path)


@pytest.mark.parametrize("arguments, problem", [
    (["--samples", "1"], "give no standard deviation"),
    (["--samples", "3", "--mismatch", "nowhere.lib"], "cannot read the kit's mismatch parameters"),
])
def test_main_fails_with_one_line(capsys, arguments, problem):
    status = mirror_mc_report.main(["--bench", str(CASES / "bench"), "--cells", str(CASES / "cells"), *arguments])
    lines = capsys.readouterr().err.splitlines()
    assert status == 1
    assert len(lines) == 1 and problem in lines[0]


def test_main_prints_every_output(capsys, tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(ROUND_PARAMETERS)
    status = mirror_mc_report.main(["--bench", str(CASES / "bench"), "--cells", str(CASES / "cells"),
                                    "--samples", "3", "--mismatch", str(path)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert len(lines) == 1 + len(mirror_mc_report.OUTPUTS)
