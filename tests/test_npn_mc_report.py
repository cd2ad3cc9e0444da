import subprocess
import sys
from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "designs" / "bandgap" / "npn_mc_report.py"
CASES = Path(__file__).resolve().parent / "cases" / "npn_mc"

npn_mc_report = load_script(SCRIPT, "npn_mc_report")


def test_reads_the_figures():
    figures = npn_mc_report.read_figures(CASES / "good.log", samples=3)
    assert len(figures) == 18
    assert (figures["sigma_vref_n1_mv"], figures["sigma_vref_n16_mv"], figures["sigma_vref_n25_mv"]) == (15.96, 3.99, 3.192)
    assert (figures["sigma_vbe1_n25_mv"], figures["mean_vref_n16_mv"]) == (0.8, 599.0)
    assert (figures["sigma_vref_n25_hot_mv"], figures["sigma_vbe1_n25_hot_mv"], figures["mean_vref_n25_hot_mv"]) == (4.2342, 1.0612, 592.0)


# every sigma(VREF) of the case is 1.2 times the plan's figure, which at 125 C is scaled by 398.15/300.15 K
def test_report_against_the_plan():
    text = npn_mc_report.report(npn_mc_report.read_figures(CASES / "good.log", samples=3))
    rows = [line.split() for line in text.splitlines()[1:7]]
    assert [row[:5] for row in rows] == [
        ["27", "1", "15.96", "13.30", "1.200"],
        ["27", "16", "3.99", "3.33", "1.200"],
        ["27", "25", "3.19", "2.66", "1.200"],
        ["125", "1", "21.17", "17.64", "1.200"],
        ["125", "16", "5.29", "4.41", "1.200"],
        ["125", "25", "4.23", "3.53", "1.200"],
    ]
    assert "n = 1 over n = 16: 4.00, against 4 for 1/sqrt(n)" in text
    assert "n = 1 over n = 25: 5.00, against 5 for 1/sqrt(n)" in text
    assert "at 125 C over 27 C: n = 1 1.327, n = 16 1.327, n = 25 1.327, against 1.327 for absolute temperature" in text


def test_plan_scales_with_absolute_temperature():
    assert npn_mc_report.expected_mv(25) == pytest.approx(2.66)
    assert npn_mc_report.expected_mv(25, 125) == pytest.approx(2.66 * 398.15 / 300.15)


@pytest.mark.parametrize("case, says", [
    ("absent.log", "there is no"),
    ("missing.log", "no line for sigma_vref_n16_mv"),
    ("garbled.log", "sigma_vref_n16_mv is '3.99000x\\+00', not a number"),
    ("not_a_number.log", "sigma_vref_n1_mv is nan, not a positive number"),
    ("twice.log", "sigma_vref_n1_mv appears twice"),
    ("failed_sample.log", "2 solved operating points, not one for each of 3 samples"),
    ("failed_sweep.log", "2 temperature sweeps of 11 points, not one for each of 3 samples"),
])
def test_bad_log_fails(case, says):
    with pytest.raises(npn_mc_report.ReportError, match=says):
        npn_mc_report.read_figures(CASES / case, samples=3)


def test_script_fails_on_a_bad_log():
    run = subprocess.run([sys.executable, str(SCRIPT), "--samples", "3", str(CASES / "missing.log")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "no line for sigma_vref_n16_mv" in run.stderr
    assert not run.stdout


def test_script_holds_the_deck_to_its_200_samples():
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "good.log")], capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "not one for each of 200 samples" in run.stderr
