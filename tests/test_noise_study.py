import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "designs" / "bandgap" / "noise_study.py"
CASES = Path(__file__).resolve().parent / "cases" / "noise_study"

noise_study = load_script(SCRIPT, "noise_study")


def run_groups(*arguments, environment=None):
    variables = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    variables.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), "groups", *map(str, arguments)], cwd=ROOT, env=variables,
                          capture_output=True, text=True, timeout=60)


def test_groups_split_sources_and_leave_out_device_totals():
    figures = noise_study.groups(CASES / "split")
    expected = {"a1_input": (5.0, 4.0), "vbp_output": (10.0, 8.0), "r2": (1.0, 1.0), "npn": (2.0, 2.0)}
    for group, _ in noise_study.GROUPS:
        noise, white = expected.get(group, (0.0, 0.0))
        assert figures[f"{group}_uvrms"] == pytest.approx(noise)
        assert figures[f"{group}_white_uvrms"] == pytest.approx(white)
    assert figures["white_uvrms"] == pytest.approx(math.sqrt(85))
    assert figures["flicker_uvrms"] == pytest.approx(math.sqrt(45))
    assert figures["total_uvrms"] == pytest.approx(math.sqrt(130))


@pytest.mark.parametrize("device, group", [
    ("n.xdut.xsrc.xmp2_2.nsg13_lv_pmos", "vbp_core"),
    ("n.xdut.xsrc.xmp7_1.nsg13_lv_pmos", "vbp_copies"),
    ("n.xdut.xcopy.xmp5_3.nsg13_lv_pmos", "vbp4_sources"),
    ("n.xdut.xres.xrs4_17.nr1", "vbp4_degeneration"),
    ("n.xdut.xres.xr1b_2.nr1", "r1"),
    ("n.xdut.xres.xrt0_48.nr1", "r1"),
    ("n.xdut.xres.xmt2.nsg13_lv_nmos", "r1"),
    ("n.xdut.xres.xr4_38.nr1", "r4"),
    ("q.xdut.xnpn.xq1_25.qnpn13g2", "npn"),
    ("n.xdut.xmn1_1.nsg13_lv_nmos", "other"),
])
def test_devices_of_the_group_cells_find_their_group(device, group):
    assert noise_study.group_of(device) == group


@pytest.mark.parametrize("case", ["larger_first", "larger_last"])
def test_table_puts_the_larger_contributor_first(case):
    figures = noise_study.groups(CASES / case)
    assert figures["vbp_output_uvrms"] == pytest.approx(4.0)
    assert figures["a1_input_uvrms"] == pytest.approx(3.0)
    rows = [line.split() for line in noise_study.table(figures)]
    assert [row[0] for row in rows] == ["group", "vbp_output", "a1_input", "total"]
    assert [float(row[4]) for row in rows[1:]] == [64.0, 36.0, 100.0]


def test_groups_prints_figures_of_a_named_folder():
    run = run_groups(CASES / "split")
    assert run.returncode == 0, run.stderr
    assert "vbp_output_uvrms = 10.000" in run.stdout.splitlines()
    assert "total_uvrms = 11.402" in run.stdout.splitlines()


@pytest.mark.parametrize("case, problem", [
    ("missing", "cannot read"),
    ("garbled", "holds 3 values for 5 names"),
    ("unsummed", "the sources sum to 5.000 uV, onoise_total is 7.000 uV"),
])
def test_groups_fails_on_a_bad_raw_file(case, problem):
    with pytest.raises(noise_study.StudyError, match=problem):
        noise_study.groups(CASES / case)
    run = run_groups(CASES / case)
    assert run.returncode != 0
    assert run.stdout == ""
    assert problem in run.stderr


def test_groups_fails_without_a_folder():
    run = run_groups()
    assert run.returncode != 0
    assert "SIGNOFF_DIR is not set" in run.stderr


def test_figures_are_read_at_every_corner():
    figures = noise_study.read_figures(CASES / "runs", "noise")
    assert figures["vn_uvrms"] == {"tt": 146.1999865, "slow_cold_low": 130.09, "fast_hot_high": 173.17}


def replace_noise(runs, corner, printed):
    log = runs / corner / "run.log"
    lines = [line for line in log.read_text().splitlines() if not line.startswith("vn_uvrms")]
    log.write_text("\n".join(lines + printed) + "\n")


@pytest.mark.parametrize("printed", [
    ["vn_uvrms = 157.9", "vn_uvrms = 173.2"],
    ["vn_uvrms = 173.2", "vn_uvrms = 157.9"],
])
def test_the_larger_load_figure_is_kept_in_either_order(tmp_path, printed):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    replace_noise(runs, "fast_hot_high", printed)
    assert noise_study.read_figures(runs, "noise")["vn_uvrms"]["fast_hot_high"] == 173.2


@pytest.mark.parametrize("printed, problem", [
    (["vn_uvrms = 157.9", "vn_uvrms = 15.79.0"], "printed vn_uvrms at fast_hot_high as 157.9 and 15.79.0"),
    (["vn_uvrms = nan", "vn_uvrms = 157.9"], "printed vn_uvrms at fast_hot_high as nan and 157.9"),
    (["vn_uvrms = 157.9"], "printed vn_uvrms at fast_hot_high as 157.9; see"),
    (["vn_uvrms = 157.9"] * 3, "as 157.9 and 157.9 and 157.9"),
    ([], "printed no vn_uvrms at fast_hot_high"),
])
def test_a_garbled_or_missing_figure_fails(tmp_path, printed, problem):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    replace_noise(runs, "fast_hot_high", printed)
    with pytest.raises(noise_study.StudyError, match=problem):
        noise_study.read_figures(runs, "noise")


def test_a_bench_of_one_print_still_fails_on_two(tmp_path):
    runs = tmp_path / "runs"
    for corner in noise_study.CORNERS:
        (runs / corner).mkdir(parents=True)
        (runs / corner / "run.log").write_text("tc_ppm = 11.3\n")
    assert noise_study.read_figures(runs, "tc")["tc_ppm"]["tt"] == 11.3
    (runs / "tt" / "run.log").write_text("tc_ppm = 11.3\ntc_ppm = 22.1\n")
    with pytest.raises(noise_study.StudyError, match="printed tc_ppm at tt as 11.3 and 22.1"):
        noise_study.read_figures(runs, "tc")


def test_a_missing_run_log_fails(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    (runs / "tt" / "run.log").unlink()
    with pytest.raises(noise_study.StudyError, match="printed no vn_uvrms at tt"):
        noise_study.read_figures(runs, "noise")


def test_faults_are_told_from_figures():
    output = "\n".join([
        "noise tt: vn_1khz_nv=1105.6, vn_uvrms=131.58",
        "noise fast_hot_high: ngspice stopped: singular matrix; see run.log",
        "noise_study slow_cold_low: vref_mv=599.1, a1_input_uvrms=40.1 and 34 more",
        "row noise, missed on the schematic (stretch): 157.9 uV (at most 60) at fast_hot_high",
    ])
    assert noise_study.faults(output, "noise") == ["noise fast_hot_high: ngspice stopped: singular matrix; see run.log"]
    assert noise_study.faults(output, "noise_study") == []


def test_resize_changes_only_the_named_settings():
    committed = (ROOT / "designs" / "bandgap" / "bandgap_src.spice").read_text()
    resized = noise_study.resize(committed, "XMP1_1", {"w": "4.65u", "l": "9.3u"})
    changed = [(old, new) for old, new in zip(committed.splitlines(), resized.splitlines()) if old != new]
    assert changed == [("XMP1_1 VX1 VBP VDD VDD sg13_lv_pmos w=3.3u l=6.6u ng=1",
                        "XMP1_1 VX1 VBP VDD VDD sg13_lv_pmos w=4.65u l=9.3u ng=1")]
    with pytest.raises(noise_study.StudyError, match="no instance XMP9"):
        noise_study.resize(committed, "XMP9", {"w": "9u"})
    with pytest.raises(noise_study.StudyError, match="XMP1_1 holds 0 settings of nf"):
        noise_study.resize(committed, "XMP1_1", {"nf": "2"})


def test_variants_find_each_source_in_its_cell():
    cells = noise_study.committed_cells()
    assert noise_study.holder(cells, "XMP1_2") == "bandgap_src"
    assert noise_study.holder(cells, "XMP5_4") == "bandgap_copy"
    resized = noise_study.resized_cells("vbp_9um", cells)
    assert [name for name in cells if resized[name] != cells[name]] == ["bandgap_src"]
    assert "XMP8_2 DET VBP VDD VDD sg13_lv_pmos w=4.65u l=9.3u ng=1" in resized["bandgap_src"].splitlines()
    with pytest.raises(noise_study.StudyError, match="no instance XMP1$"):
        noise_study.holder(cells, "XMP1")
    with pytest.raises(noise_study.StudyError, match="XMP4_1 stands in bandgap_copy and spare"):
        noise_study.holder({**cells, "spare": "XMP4_1 A B C D sg13_lv_pmos w=1u l=1u\n"}, "XMP4_1")


@pytest.mark.parametrize("variant, area", [
    ("committed", 0.0),
    ("vbp_9um", 6 * (9.3 ** 2 - 6.6 ** 2)),
    ("sources_fourfold", 14 * (13.2 ** 2 - 6.6 ** 2)),
])
def test_added_gate_area(variant, area):
    assert noise_study.added_area(variant) == pytest.approx(area)


def test_gate_area_needs_both_sizes():
    committed = (ROOT / "designs" / "bandgap" / "bandgap_src.spice").read_text()
    with pytest.raises(noise_study.StudyError, match="XMP1_1: a variant sets w and l, not w"):
        noise_study.gate_area(committed, "XMP1_1", {"w": "9u"})


def test_limits_come_from_the_signoff_rows():
    bounds = noise_study.limits()
    assert bounds["noise.vn_uvrms"] == ("noise", None, 60)
    assert bounds["loop.pm_deg"][1] == bounds["loop.pm_a2_deg"][1] == 55
    assert bounds["tc.tc_ppm"] == ("tc", None, 40)


def test_summary_names_a_failed_bench_and_the_rows_missed():
    figures = {
        ("noise", "vn_uvrms"): {"tt": 100.6, "slow_cold_low": 88.6, "fast_hot_high": 120.0},
        ("noise_study", "white_uvrms"): {"tt": 87.2},
        ("loop", "pm_deg"): {"tt": 43.9, "slow_cold_low": 67.3},
        ("loop", "pm_a2_deg"): {"tt": 47.1, "slow_cold_low": 60.8},
        ("tc", "tc_ppm"): {"tt": 12.3, "slow_cold_low": 19.0, "fast_hot_high": 9.4},
    }
    line = noise_study.summary("vbp_9um", figures, {"loop": "loop fast_hot_high: no operating point"},
                               noise_study.limits())
    assert line.split() == ["vbp_9um", "258", "100.6", "88.6", "120.0", "87.2", "43.9", "47.1", "19.0",
                            "noise,", "phase_margin,", "phase_margin_a2;", "loop", "failed"]
