import re
import subprocess
import sys
from pathlib import Path

import pytest
from matplotlib import pyplot
from PIL import Image

from helpers import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "designs" / "bandgap" / "plot_vref_temp.py"
CASES = Path(__file__).resolve().parent / "cases" / "vref_temp"
FIGURE = ROOT / "doc" / "figures" / "bandgap_vref_temp.png"

plot_vref_temp = load_script(SCRIPT, "plot_vref_temp")


def test_reads_a_sweep():
    sweep = plot_vref_temp.read_sweep(CASES / "rising.dat", "tt")
    assert sweep.corner == "tt"
    assert sweep.code == 4
    assert sweep.temperatures == [-40.0, 27.0, 125.0]
    assert sweep.vrefs == [0.599, 0.6, 0.6005]


# three temperatures and code 7 are the last that are read
@pytest.mark.parametrize("case, code", [("rising.dat", 4), ("falling.dat", 1), ("code_seven.dat", 7)])
def test_reads_the_code(case, code):
    assert plot_vref_temp.read_sweep(CASES / case, "tt").code == code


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
    ("short.dat", "runs from -40 to 60 C, not from -40 to 125 C"),
    ("starts_late.dat", "runs from -39.99 to 125 C, not from -40 to 125 C"),
    ("two_temperatures.dat", "holds 2 temperatures, fewer than 3"),
    ("repeated_temperature.dat", "do not rise"),
    ("zero_vref.dat", "holds a VREF of 0 V"),
    ("not_finite.dat", "line 3, holds a number that is not finite"),
    ("two_codes.dat", "one trim code"),
    ("code_eight.dat", "one trim code"),
])
def test_bad_file_fails(case, says):
    with pytest.raises(plot_vref_temp.SweepError, match=says):
        plot_vref_temp.read_sweep(CASES / case, "tt")


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("case, says", [
    ("absent.dat", "slow_cold_low: there is no"),
    ("garbled.dat", "slow_cold_low: .*garbled.dat, line 3, is not a row of numbers"),
])
def test_bad_file_fails_the_script(tmp_path, case, says):
    out = tmp_path / "vref_temp.png"
    run = run_script("--out", str(out), "--corner", "tt", str(CASES / "rising.dat"),
                     "--corner", "slow_cold_low", str(CASES / case))
    assert run.returncode != 0
    assert re.search(says, run.stderr)
    assert not out.exists()


def test_corner_given_twice_fails_the_script(tmp_path):
    out = tmp_path / "vref_temp.png"
    run = run_script("--out", str(out), "--corner", "tt", str(CASES / "rising.dat"),
                     "--corner", "tt", str(CASES / "falling.dat"))
    assert run.returncode != 0
    assert "a corner is given more than once" in run.stderr
    assert not out.exists()


def three_corners(out):
    return ["--out", str(out), "--corner", "tt", str(CASES / "rising.dat"),
            "--corner", "slow_cold_low", str(CASES / "falling.dat"),
            "--corner", "fast_hot_high", str(CASES / "interpolated.dat")]


def test_figure_holds_a_curve_per_corner():
    sweeps = [plot_vref_temp.read_sweep(CASES / case, corner) for case, corner in
              [("rising.dat", "tt"), ("falling.dat", "slow_cold_low"), ("interpolated.dat", "fast_hot_high")]]
    figure = plot_vref_temp.draw(sweeps)
    axes = figure.axes[0]
    assert axes.get_xlabel() == "temperature (°C)"
    assert axes.get_ylabel() == "VREF (mV)"
    assert len(axes.get_lines()) == 3
    legend = [text.get_text() for text in axes.get_legend().get_texts()]
    assert legend == ["tt, code 4, 15.2 ppm/°C", "slow_cold_low, code 1, 15.2 ppm/°C",
                      "fast_hot_high, code 5, 30.3 ppm/°C"]
    assert axes.get_lines()[0].get_ydata()[0] == pytest.approx(599.0)
    pyplot.close(figure)


def test_script_writes_a_small_png_that_names_its_generator(tmp_path):
    out = tmp_path / "vref_temp.png"
    run = run_script(*three_corners(out))
    assert run.returncode == 0, run.stderr
    assert "tt: code 4, VREF 599.000 mV at -40 C, 600.000 mV at 27 C, 600.500 mV at 125 C, box TC 15.15 ppm/C" \
        in run.stdout
    assert out.stat().st_size < plot_vref_temp.LARGEST_BYTES
    with Image.open(out) as image:
        assert image.format == "PNG"
        assert image.info["Software"] == plot_vref_temp.GENERATOR


# the figure's size is known only once it is drawn, so the limit is moved to either side of it
def test_figure_just_past_the_size_limit_fails(tmp_path, monkeypatch, capsys):
    out = tmp_path / "vref_temp.png"
    assert plot_vref_temp.main(three_corners(out)) == 0
    size = out.stat().st_size
    out.unlink()
    monkeypatch.setattr(plot_vref_temp, "LARGEST_BYTES", size)
    assert plot_vref_temp.main(three_corners(out)) == 1
    assert f"the figure is {size} bytes, not below {size}" in capsys.readouterr().err
    assert not out.exists()
    monkeypatch.setattr(plot_vref_temp, "LARGEST_BYTES", size + 1)
    assert plot_vref_temp.main(three_corners(out)) == 0
    assert out.stat().st_size == size


def test_datasheet_figure_is_small_and_names_its_generator():
    with Image.open(FIGURE) as image:
        assert image.format == "PNG"
        assert image.info["Software"] == plot_vref_temp.GENERATOR
    assert FIGURE.stat().st_size < plot_vref_temp.LARGEST_BYTES


def test_matplotlib_is_imported_only_to_plot():
    check = ("import importlib.util, sys\n"
             f"specification = importlib.util.spec_from_file_location('plot_vref_temp', {str(SCRIPT)!r})\n"
             "module = importlib.util.module_from_spec(specification)\n"
             "specification.loader.exec_module(module)\n"
             "print('matplotlib' in sys.modules)\n")
    run = subprocess.run([sys.executable, "-c", check], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "False"
