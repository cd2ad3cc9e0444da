import os
import subprocess
import sys
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "src"


def luc(folder, *arguments, environment=None):
    variables = dict(os.environ if environment is None else environment, PYTHONPATH=str(SOURCE))
    return subprocess.run([sys.executable, "-m", "lucprim.cli", *arguments], cwd=folder, env=variables,
                          capture_output=True, text=True, timeout=300)


def assert_one_line_error(run, problem):
    assert run.returncode != 0
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith("luc: error:")
    assert problem in lines[0]


@pytest.mark.parametrize("arguments, problem", [
    (["prim", "npn", "--ratio", "1:7", "--centroid"], "1:7"),
    (["prim", "npn", "--units", "0"], "units"),
    (["prim", "npn", "--units", "-2"], "-2"),
    (["prim", "npn", "--units", "x"], "whole number"),
    (["prim", "npn", "--dev", "foo"], "foo"),
    (["prim", "npn", "--ratio", "abc"], "abc"),
    (["prim", "npn", "--colour", "red"], "--colour"),
    (["prim", "ring", "--net", "FOO"], "FOO"),
    (["prim", "ring", "--net", "VSS", "--width", "0.1"], "0.1"),
    (["prim", "ring", "--net", "VSS", "--box", "1,2,3"], "1,2,3"),
    (["prim", "ring", "--net", "VSS", "--kit", "nokit"], "nokit"),
    (["prim", "npn", "--kit", "nokit"], "unknown kit nokit"),
])
def test_bad_input(tmp_path, arguments, problem):
    run = luc(tmp_path, *arguments, "--out", str(tmp_path / "out"))
    assert_one_line_error(run, problem)
    assert list(tmp_path.iterdir()) == []


def without_klayout(folder):
    """The environment with a PATH that holds no klayout, so a cell that reaches the PCells fails there."""
    empty = folder / "bin"
    empty.mkdir()
    return dict(os.environ, PATH=str(empty))


@pytest.mark.parametrize("arguments, problem", [
    (["prim", "npn", "--ratio", "1:10000"], "ratio 1:10000 with units 1 gives 10001 devices in Q1 and Q2, more than 10000"),
    (["prim", "npn", "--ratio", "1:1", "--units", "5001"], "units 5001 gives 10002 devices"),
    (["prim", "npn", "--ratio", "1:8", "--centroid", "--units", "1156"], "units 1156 gives 10404 devices"),
    (["prim", "npn", "--units", "1000000000000"], "units 1000000000000 gives"),
    (["prim", "npn", "--ratio", "1:" + "9" * 5000], "ratio has a count of more than 4300 digits"),
    (["prim", "ring", "--net", "VSS", "--width", "10.005"], "ring width 10.005 um is above the maximum of 10 um"),
    (["prim", "ring", "--net", "VDD", "--width", "inf"], "ring width inf is not a finite number"),
    (["prim", "ring", "--net", "VSS", "--width", "nan"], "ring width nan is not a finite number"),
    (["prim", "ring", "--net", "VSS", "--box", "0,0,960.005,20"], "side 960.005 um is above the maximum of 960 um"),
    (["prim", "ring", "--net", "VSS", "--box", "0,0,20,1000.005"], "coordinate 1000.005 um lies outside -1000 to 1000 um"),
    (["prim", "ring", "--net", "VSS", "--box", "0,0,20,inf"], "coordinate inf is not a finite number"),
    (["prim", "ring", "--net", "VSS", "--box", "nan,0,20,20"], "coordinate nan is not a finite number"),
    (["prim", "ring", "--net", "VSS", "--box", "0,0,20,1e400"], "coordinate inf is not a finite number"),
    (["prim", "mirror", "--ratio", "32:33"], "ratio 32:33 needs 65 units in all, more than 64"),
    (["prim", "mirror", "--w", "10.005"], "w 10.005 um is outside the kit's range"),
    (["prim", "mirror", "--l", "10.005"], "l 10.005 um is outside the kit's range"),
    (["prim", "mirror", "--dummies", "9"], "dummies 9 is outside 0 to 8"),
    (["prim", "pair", "--fingers", "33"], "fingers 33 is outside 1 to 32"),
    (["prim", "pair", "--dummies", "9"], "dummies 9 is outside 0 to 8"),
    (["prim", "pair", "--w", "10.005"], "w 10.005 um is outside the kit's range"),
    (["prim", "mirror", "--w", "2.003"], "w 2.003 um is not a multiple of the kit's 0.005 um grid"),
    (["prim", "mirror", "--l", "1.0025"], "l 1.0025 um is not a multiple of the kit's 0.005 um grid"),
    (["prim", "pair", "--w", "3.001"], "w 3.001 um is not a multiple of the kit's 0.005 um grid"),
    (["prim", "pair", "--l", "0.513"], "l 0.513 um is not a multiple of the kit's 0.005 um grid"),
    (["prim", "pair", "--w", "0.155"], "w 0.155 um is not a multiple of 0.01 um"),
    (["prim", "ring", "--net", "VSS", "--width", "1.003"], "ring width 1.003 um is not a multiple of the kit's 0.005 um grid"),
    (["prim", "ring", "--net", "VSS", "--box", "0,0,20.002,15"], "ring box x2 20.002 um is not a multiple of the kit's 0.005 um grid"),
    (["prim", "ring", "--net", "VSS", "--box=-0.0025,0,20,15"], "ring box x1 -0.0025 um is not a multiple of the kit's 0.005 um grid"),
    (["prim", "ring", "--net", "VDD", "--box", "0,0.001,20,15"], "ring box y1 0.001 um is not a multiple of the kit's 0.005 um grid"),
    (["prim", "res", "--w", "1.002"], "w 1.002 um is not a multiple of the kit's 0.005 um grid"),
])
def test_bound_refused_before_klayout(tmp_path, arguments, problem):
    environment = without_klayout(tmp_path)
    run = luc(tmp_path, *arguments, "--out", str(tmp_path / "out"), environment=environment)
    assert_one_line_error(run, problem)
    assert list(tmp_path.iterdir()) == [tmp_path / "bin"]


def test_klayout_missing_is_reported(tmp_path):
    run = luc(tmp_path, "prim", "ring", "--net", "VSS", "--out", str(tmp_path / "out"), environment=without_klayout(tmp_path))
    assert_one_line_error(run, "klayout is not on PATH")
    assert list(tmp_path.iterdir()) == [tmp_path / "bin"]


def test_pdk_root_unset(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = luc(tmp_path, "prim", "ring", "--net", "VSS", "--out", str(tmp_path / "out"), environment=environment)
    assert_one_line_error(run, "PDK_ROOT")
    assert list(tmp_path.iterdir()) == []


def test_output_folder_is_regular_file(tmp_path):
    blocker = tmp_path / "out"
    blocker.write_text("")
    run = luc(tmp_path, "prim", "ring", "--net", "VSS", "--out", str(blocker))
    assert_one_line_error(run, "output folder")
    assert list(tmp_path.iterdir()) == [blocker]
    assert blocker.read_text() == ""


def test_output_under_a_file_refused_before_klayout(tmp_path):
    blocker = tmp_path / "out"
    blocker.write_text("")
    for out, problem in ((blocker, "output folder"), (blocker / "cells", f"lies under {blocker}, which is not a folder")):
        run = luc(tmp_path, "prim", "mirror", "--out", str(out), environment=without_klayout(tmp_path))
        assert_one_line_error(run, problem)
        (tmp_path / "bin").rmdir()
    assert list(tmp_path.iterdir()) == [blocker]
    assert blocker.read_text() == ""


def test_output_not_writable_refused_before_klayout(tmp_path):
    # root may write to a folder of any permission bits, but the kernel's /sys refuses new files to everyone
    run = luc(tmp_path, "prim", "pair", "--out", "/sys/lucprim-cells", environment=without_klayout(tmp_path))
    assert_one_line_error(run, "output folder /sys/lucprim-cells cannot be written")
    assert list(tmp_path.iterdir()) == [tmp_path / "bin"]


def test_output_folder_made_when_missing(tmp_path):
    run = luc(tmp_path, "prim", "ring", "--net", "VSS", "--out", str(tmp_path / "new" / "deeper"))
    assert run.returncode == 0, run.stderr
    assert sorted(os.listdir(tmp_path / "new" / "deeper")) == ["ring_vss.gds", "ring_vss.pins.json", "ring_vss.spice"]


def test_ring_writes_three_files(tmp_path):
    run = luc(tmp_path, "prim", "ring", "--net", "VSS", "--out", str(tmp_path / "out"))
    assert run.returncode == 0, run.stderr
    assert sorted(os.listdir(tmp_path / "out")) == ["ring_vss.gds", "ring_vss.pins.json", "ring_vss.spice"]
    assert list(tmp_path.iterdir()) == [tmp_path / "out"]
