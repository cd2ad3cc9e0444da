import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "designs" / "bandgap" / "mc_report.py"
CASES = Path(__file__).resolve().parent / "cases" / "mc_report"

mc_report = load_script(SCRIPT, "mc_report")


def summary_of(case):
    return mc_report.summarise(mc_report.read_samples(CASES / case / "mc", CASES / case / "tc", 3))


def arguments(mc, tc, samples, figure):
    return ["--samples", str(samples), "--mc", str(CASES / mc / "mc"), "--tc", str(CASES / tc / "tc"), "--figure", str(figure)]


def test_reads_the_samples():
    first = mc_report.read_samples(CASES / "inside" / "mc", CASES / "inside" / "tc", 3)[0]
    assert (first.number, first.vref, first.offset_a1_uv, first.offset_a2_uv) == (1, 0.59, 100.0, 300.0)
    assert (first.trim_code, first.vref_trim_mv, first.tc_ppm) == (7, 598.8, 20.01)
    assert first.vref_by_code[4] == 0.59 and first.vref_by_code[7] == 0.5988


# VREF of 590, 600 and 610 mV: the sample standard deviation (n - 1) is 10 mV, so sigma/mean is 1/60.
# The population form (n) would give 8.16 mV and 1/73.5.
def test_vref_spread_by_hand():
    summary = summary_of("inside")
    assert summary["vref_mean_mv"] == pytest.approx(600.0, rel=1e-12)
    assert summary["vref_sigma_mv"] == pytest.approx(10.0, rel=1e-9)
    assert summary["vref_sigma_over_mean"] == pytest.approx(1 / 60, rel=1e-9)
    assert summary["vref_three_sigma_mv"] == pytest.approx(30.0, rel=1e-9)


# TC of 25 - d, 25 and 25 + d ppm/C has a sample sigma of d, so mean + 3 sigma is 25 + 3 d.
# No sample exceeds 40 ppm/C in either case.
@pytest.mark.parametrize("case, three_sigma, holds", [("inside", 39.97, True), ("past", 40.03, False)])
def test_tc_limit_at_three_sigma(case, three_sigma, holds):
    summary = summary_of(case)
    assert summary["tc_three_sigma_ppm"] == pytest.approx(three_sigma, abs=1e-9)
    assert summary["tc_holds"] is holds
    assert summary["tc_over_limit"] == 0


# inside rises and past falls, and the residual's worst lies below the target in one and above in the other
@pytest.mark.parametrize("case, tc_worst, residual_worst", [("inside", (3, 29.99), (1, 0.6)), ("past", (1, 30.01), (3, 0.7))])
def test_worst_in_both_orders(case, tc_worst, residual_worst):
    summary = summary_of(case)
    assert summary["tc_worst"] == (tc_worst[0], pytest.approx(tc_worst[1], abs=1e-9))
    assert summary["residual_worst"] == (residual_worst[0], pytest.approx(residual_worst[1], abs=1e-9))


def test_worst_tie_goes_to_the_first_sample():
    samples = [SimpleNamespace(number=1, tc_ppm=12.0), SimpleNamespace(number=2, tc_ppm=30.0), SimpleNamespace(number=3, tc_ppm=30.0)]
    assert mc_report.worst(samples, lambda sample: sample.tc_ppm) == (2, 30.0)


@pytest.mark.parametrize("case, codes, ends", [("inside", [1, 0, 0, 1, 0, 0, 0, 1], 2), ("past", [1, 0, 0, 1, 0, 0, 1, 0], 1)])
def test_code_histogram(case, codes, ends):
    summary = summary_of(case)
    assert summary["codes"] == codes
    assert summary["end_codes"] == ends


# A2 offsets of 300, -600 and 0 uV lie 400, -500 and 100 uV from their mean
def test_offsets_and_pairing():
    summary = summary_of("inside")
    assert summary["a2_mean_uv"] == pytest.approx(-100.0, rel=1e-12)
    assert summary["a2_sigma_uv"] == pytest.approx(math.sqrt((400**2 + 500**2 + 100**2) / 2), rel=1e-9)
    assert summary["pairing_worst"][1] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("text, says", [
    ("vref = 0.6\noffset_a1_uv = nan\noffset_a2_uv = 1", "not a finite number"),
    ("vref = 0.6\nvref = 0.6\noffset_a1_uv = 1\noffset_a2_uv = 1", "vref is printed 2 times"),
    ("vref = 0.6 V\noffset_a1_uv = 1\noffset_a2_uv = 1", "'0.6 V' is not a number"),
])
def test_bad_figures_fail(text, says):
    with pytest.raises(mc_report.ReportError, match=says):
        mc_report.parse_figures(text, mc_report.MC_NAMES, "run.log")


def test_bad_code_lines_fail():
    text = (CASES / "inside" / "tc" / "tt_sample_1" / "run.log").read_text()
    with pytest.raises(mc_report.ReportError, match="is garbled"):
        mc_report.parse_codes(text.replace("code 3: vref(27 C) 0.587067 V", "code 3: vref(27 C) 0.587067"), "run.log")
    with pytest.raises(mc_report.ReportError, match="no line for code 5"):
        mc_report.parse_codes("\n".join(line for line in text.splitlines() if not line.startswith("code 5")), "run.log")


@pytest.mark.parametrize("mc, samples, says", [
    ("missing_log", 3, r"there is no .*tt_sample_2/run\.log"),
    ("gap", 3, "has no folder tt_sample_3"),
    ("garbled", 3, r"tt_sample_2/run\.log, vref: '6\.0000000e-' is not a number"),
    ("no_figure", 3, r"tt_sample_3/run\.log: offset_a2_uv is printed 0 times"),
    ("inside", 4, "holds 3 samples, not 4"),
    ("inside", 2, "holds 3 samples, not 2"),
    ("absent", 3, "there is no folder"),
])
def test_bad_runs_fail(mc, samples, says, tmp_path, capsys):
    figure = tmp_path / "mc.png"
    assert mc_report.main(arguments(mc, "inside", samples, figure)) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert mc_report.re.search(says, error)
    assert not figure.exists()


def test_missing_matplotlib_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    assert mc_report.main(arguments("inside", "inside", 3, tmp_path / "mc.png")) == 1
    assert "matplotlib is missing" in capsys.readouterr().err


@pytest.mark.parametrize("case, status", [("inside", 0), ("past", 1)])
def test_figure_and_verdict(case, status, tmp_path, capsys):
    import matplotlib  # noqa: F401
    figure = tmp_path / "mc.png"
    assert mc_report.main(arguments(case, case, 3, figure)) == status
    assert 0 < figure.stat().st_size < mc_report.LARGEST_FIGURE_BYTES
    output = capsys.readouterr()
    assert ("NOT MET" in output.out) is bool(status)
    assert ("is not met" in output.err) is bool(status)
