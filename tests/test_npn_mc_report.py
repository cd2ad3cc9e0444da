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
    assert figures == {"sigma_vref_n1_mv": 15.96, "sigma_vref_n16_mv": 3.99, "sigma_vbe1_n1_mv": 4.0,
                       "sigma_vbe1_n16_mv": 1.0, "mean_vref_n16_mv": 599.0}


# 15.96 mV is 1.2 times 13.3 mV, 3.99 mV is 1.2 times 13.3/4 mV, and the two are 4 apart
def test_report_against_the_plan():
    text = npn_mc_report.report(npn_mc_report.read_figures(CASES / "good.log", samples=3))
    rows = [line.split() for line in text.splitlines()[1:3]]
    assert rows[0][:4] == ["1", "15.96", "13.30", "1.200"]
    assert rows[1][:4] == ["16", "3.99", "3.33", "1.200"]
    assert "n = 1 over n = 16: 4.00, against 4 for 1/sqrt(n)" in text


@pytest.mark.parametrize("case, says", [
    ("absent.log", "there is no"),
    ("missing.log", "no line for sigma_vref_n16_mv"),
    ("garbled.log", "sigma_vref_n16_mv is '3.99000x\\+00', not a number"),
    ("not_a_number.log", "sigma_vref_n1_mv is nan, not a positive number"),
    ("twice.log", "sigma_vref_n1_mv appears twice"),
    ("failed_sample.log", "2 solved operating points, not one for each of 3 samples"),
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
