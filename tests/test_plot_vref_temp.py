import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "designs" / "bandgap" / "plot_vref_temp.py"
CASES = Path(__file__).resolve().parent / "cases" / "vref_temp"

specification = importlib.util.spec_from_file_location("plot_vref_temp", SCRIPT)
plot_vref_temp = importlib.util.module_from_spec(specification)
sys.modules["plot_vref_temp"] = plot_vref_temp
specification.loader.exec_module(plot_vref_temp)


def test_reads_a_sweep():
    sweep = plot_vref_temp.read_sweep(CASES / "rising.dat", "tt")
    assert sweep.corner == "tt"
    assert sweep.code == 4
    assert sweep.temperatures == [-40.0, 27.0, 125.0]
    assert sweep.vrefs == [0.599, 0.6, 0.6005]


# 1.5 mV over 165 C against 600 mV at 27 C is 15.15 ppm/C, whichever end holds the minimum
@pytest.mark.parametrize("case", ["rising.dat", "falling.dat"])
def test_box_tc_by_hand(case):
    sweep = plot_vref_temp.read_sweep(CASES / case, "tt")
    assert plot_vref_temp.box_tc(sweep.temperatures, sweep.vrefs) == pytest.approx(1e6 * 1.5e-3 / (0.6 * 165), rel=1e-9)


# 27 C lies a fifteenth of the way from 20 to 125 C, so VREF there is 600.1 mV
def test_box_tc_interpolates_vref_at_27_c():
    sweep = plot_vref_temp.read_sweep(CASES / "interpolated.dat", "fast_hot_high")
    assert plot_vref_temp.vref_at(sweep.temperatures, sweep.vrefs, 27) == pytest.approx(0.6001, rel=1e-12)
    assert plot_vref_temp.box_tc(sweep.temperatures, sweep.vrefs) == pytest.approx(1e6 * 3e-3 / (0.6001 * 165), rel=1e-9)


@pytest.mark.parametrize("case, says", [
    ("absent.dat", "there is no"),
    ("garbled.dat", "line 3, is not a row of numbers"),
    ("no_header.dat", "does not begin with the names"),
    ("missing_column.dat", "holds 2 numbers, not 3"),
    ("short.dat", "not from -40 to 125 C"),
    ("two_codes.dat", "one trim code"),
])
def test_bad_file_fails(case, says):
    with pytest.raises(plot_vref_temp.SweepError, match=says):
        plot_vref_temp.read_sweep(CASES / case, "tt")


def test_missing_file_fails_the_script(tmp_path):
    out = tmp_path / "vref_temp.png"
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--corner", "tt", str(CASES / "rising.dat"),
                          "--corner", "slow_cold_low", str(CASES / "absent.dat")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "slow_cold_low: there is no" in run.stderr
    assert not out.exists()


def test_matplotlib_is_imported_only_to_plot():
    check = ("import importlib.util, sys\n"
             f"specification = importlib.util.spec_from_file_location('plot_vref_temp', {str(SCRIPT)!r})\n"
             "module = importlib.util.module_from_spec(specification)\n"
             "specification.loader.exec_module(module)\n"
             "print('matplotlib' in sys.modules)\n")
    run = subprocess.run([sys.executable, "-c", check], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "False"
