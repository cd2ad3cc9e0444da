import math
import re
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "designs" / "bandgap" / "mc_report.py"
CASES = Path(__file__).resolve().parent / "cases" / "mc_report"

mc_report = load_script(SCRIPT, "mc_report")
REPORT_TARGET_MV = mc_report.TARGET_MV
DECK_TARGET_MV = 1000 * float(re.search(r"^set target = (\S+)$", (ROOT / "designs" / "bandgap" / "tc.sp").read_text(), re.M)[1])


def test_the_target_is_the_tc_bench_target():
    assert REPORT_TARGET_MV == pytest.approx(DECK_TARGET_MV, abs=1e-9)


# The cases below were written around a target of 599.4 mV.
@pytest.fixture(autouse=True)
def case_target(monkeypatch):
    monkeypatch.setattr(mc_report, "TARGET_MV", 599.4)


def summary_of(case):
    return mc_report.summarise(mc_report.read_samples(CASES / case / "mc", CASES / case / "tc", 3))


def arguments(mc, tc, samples, figure):
    return ["--samples", str(samples), "--mc", str(CASES / mc / "mc"), "--tc", str(CASES / tc / "tc"), "--figure", str(figure)]


def composed(folder, picks):
    """A run whose sample K copies sample picks[K - 1] of the case ends, on both benches."""
    for number, source in enumerate(picks, 1):
        for bench in ("mc", "tc"):
            (folder / bench / f"tt_sample_{number}").mkdir(parents=True)
            shutil.copy(CASES / "ends" / bench / f"tt_sample_{source}" / "run.log", folder / bench / f"tt_sample_{number}")
    return folder / "mc", folder / "tc"


def verdicts(output):
    """The verdict of the TC row and of the end-code target, as the report prints them."""
    lines = output.splitlines()
    return (next(line for line in lines if line.startswith("lucprim:case-tc-mismatch")).endswith(": met"),
            next(line for line in lines if line.startswith("end codes,")).endswith(": met"))


def test_reads_the_samples():
    first = mc_report.read_samples(CASES / "inside" / "mc", CASES / "inside" / "tc", 3)[0]
    assert (first.number, first.vref, first.offset_a1_uv, first.offset_a2_uv) == (1, 0.59, 100.0, 300.0)
    assert (first.trim_code, first.vref_trim_mv, first.tc_ppm) == (6, 598.8, 20.01)
    assert first.vref_by_code[4] == 0.59 and first.vref_by_code[6] == 0.5988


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


@pytest.mark.parametrize("case, codes, ends", [
    ("inside", [0, 0, 1, 1, 0, 0, 1, 0], 0),
    ("past", [0, 1, 0, 1, 0, 0, 1, 0], 0),
    ("ends", [1, 0, 0, 0, 1, 0, 0, 1], 2),
])
def test_code_histogram(case, codes, ends):
    summary = summary_of(case)
    assert summary["codes"] == codes
    assert summary["end_codes"] == ends
    assert summary["end_code_pct"] == pytest.approx(100 * ends / 3, rel=1e-12)


# One sample at an end code is 1 % of 100 samples and 1.0101 % of 99. Sample 1 of the case ends trims
# to code 4, sample 2 to code 0 and sample 3 to code 7. The TC row holds in all four runs.
@pytest.mark.parametrize("end, samples, pct, holds", [
    (2, 100, 1.0, True), (2, 99, 100 / 99, False), (3, 100, 1.0, True), (3, 99, 100 / 99, False),
])
def test_end_code_target(end, samples, pct, holds, tmp_path, capsys):
    mc, tc = composed(tmp_path / "runs", [end] + [1] * (samples - 1))
    summary = mc_report.summarise(mc_report.read_samples(mc, tc, samples))
    assert summary["end_codes"] == 1
    assert summary["end_code_pct"] == pytest.approx(pct, rel=1e-12)
    assert summary["end_codes_hold"] is holds
    assert summary["tc_holds"]
    arguments = ["--samples", str(samples), "--mc", str(mc), "--tc", str(tc), "--figure", str(tmp_path / "mc.png")]
    assert mc_report.main(arguments) == (0 if holds else 1)
    output = capsys.readouterr()
    assert verdicts(output.out) == (True, holds)
    assert mc_report.re.search(rf"samples at code 0 or 7 +1 \({pct:.2f} %\)\n", output.out)
    if holds:
        assert output.err == ""
    else:
        assert output.err.strip() == (f"mc_report: the end-code target is not met, 1 of {samples} samples "
                                      "(1.01 %) trim to code 0 or 7, more than 1 %")


def ladder(code3, code4):
    """VREF at 27 C of the eight codes, with codes 3 and 4 as given and the others 1.2 mV a step further out."""
    return {code: code3 - 0.0012 * (3 - code) if code <= 3 else code4 + 0.0012 * (code - 4) for code in mc_report.CODES}


# The target is 0.5994 V. The nearest code lies above the chosen one in the first case and below it
# in the second, and the chosen code is accepted in neither.
@pytest.mark.parametrize("vrefs, chosen, nearest, says", [
    (ladder(0.5990, 0.5996), 3, 4, "trim_code is 3, but code 4 lies nearer 599.4 mV (0.200 mV against 0.400 mV)"),
    (ladder(0.5991, 0.5999), 4, 3, "trim_code is 4, but code 3 lies nearer 599.4 mV (0.300 mV against 0.500 mV)"),
])
def test_a_code_that_is_not_the_nearest_fails(vrefs, chosen, nearest, says):
    with pytest.raises(mc_report.ReportError, match=mc_report.re.escape(f"run.log: {says}")):
        mc_report.check_choice(vrefs, chosen, "run.log")
    mc_report.check_choice(vrefs, nearest, "run.log")


# 0.599399 and 0.599401 V lie 1 uV either side of the target, a tie in the printed digits. One more
# microvolt on code 4 breaks the tie.
def test_a_tie_in_the_printed_digits():
    for chosen in (3, 4):
        mc_report.check_choice(ladder(0.599399, 0.599401), chosen, "run.log")
    mc_report.check_choice(ladder(0.599399, 0.599402), 3, "run.log")
    with pytest.raises(mc_report.ReportError, match="trim_code is 4, but code 3 lies nearer"):
        mc_report.check_choice(ladder(0.599399, 0.599402), 4, "run.log")
    with pytest.raises(mc_report.ReportError, match="trim_code is 3, but code 4 lies nearer"):
        mc_report.check_choice(ladder(0.599398, 0.599401), 3, "run.log")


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


# the second garbled line is a per-code line of the tc_codes bench, whose log must not pass for the tc bench's
@pytest.mark.parametrize("old, new, says", [
    ("code 3: vref(27 C) 0.5856 V", "code 3: vref(27 C) 0.5856", "'code 3: vref\\(27 C\\) 0.5856' is garbled"),
    ("code 3: vref(27 C) 0.5856 V", "code 3: vref(27 C) 0.5856 V, box TC 14.6731 ppm/C, VREF(125 C) - VREF(-40 C) -0.817933 mV",
     "is garbled"),
    ("code 3: vref(27 C) 0.5856 V", "code 3: vref(27 C) nan V", "code 3: 'nan' is not a finite number"),
    ("code 3: vref(27 C) 0.5856 V", "code 8: vref(27 C) 0.5856 V", "code 8 is out of range or printed twice"),
    ("code 3: vref(27 C) 0.5856 V", "code 2: vref(27 C) 0.5856 V", "code 2 is out of range or printed twice"),
    ("code 5: vref(27 C) 0.5944 V\n", "", "no line for code 5"),
])
def test_bad_code_lines_fail(old, new, says):
    text = (CASES / "inside" / "tc" / "tt_sample_1" / "run.log").read_text()
    assert old in text
    with pytest.raises(mc_report.ReportError, match=says):
        mc_report.parse_codes(text.replace(old, new), "run.log")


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


def test_a_missing_tc_folder_fails(tmp_path, capsys):
    figure = tmp_path / "mc.png"
    assert mc_report.main(arguments("inside", "gap", 3, figure)) == 1
    assert mc_report.re.search(r"there is no folder .*gap/tc$", capsys.readouterr().err.strip())
    assert not figure.exists()


def test_a_trim_code_that_is_not_the_nearest_fails_the_report(tmp_path, capsys):
    figure = tmp_path / "mc.png"
    assert mc_report.main(arguments("inside", "not_nearest", 3, figure)) == 1
    assert capsys.readouterr().err.strip().endswith(
        "tt_sample_2/run.log: trim_code is 4, but code 3 lies nearer 599.4 mV (0.400 mV against 0.600 mV)")
    assert not figure.exists()


def test_missing_matplotlib_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    assert mc_report.main(arguments("inside", "inside", 3, tmp_path / "mc.png")) == 1
    assert "matplotlib is missing" in capsys.readouterr().err


# inside meets both, past misses the TC row alone, and ends, with two of three samples at an end code
# and TC of 12, 15 and 60 ppm/C, misses both
@pytest.mark.parametrize("case, tc_met, ends_met", [("inside", True, True), ("past", False, True), ("ends", False, False)])
def test_figure_and_verdict(case, tc_met, ends_met, tmp_path, capsys):
    import matplotlib  # noqa: F401
    figure = tmp_path / "mc.png"
    assert mc_report.main(arguments(case, case, 3, figure)) == (0 if tc_met and ends_met else 1)
    assert 0 < figure.stat().st_size < mc_report.LARGEST_FIGURE_BYTES
    output = capsys.readouterr()
    assert verdicts(output.out) == (tc_met, ends_met)
    assert ("lucprim:case-tc-mismatch is not met" in output.err) is not tc_met
    assert ("the end-code target is not met, 2 of 3 samples (66.67 %)" in output.err) is not ends_met
    assert len(output.err.splitlines()) == (not tc_met) + (not ends_met)
