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
])
def test_bad_input(tmp_path, arguments, problem):
    run = luc(tmp_path, *arguments, "--out", str(tmp_path / "out"))
    assert_one_line_error(run, problem)
    assert list(tmp_path.iterdir()) == []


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


def test_ring_writes_three_files(tmp_path):
    run = luc(tmp_path, "prim", "ring", "--net", "VSS", "--out", str(tmp_path / "out"))
    assert run.returncode == 0, run.stderr
    assert sorted(os.listdir(tmp_path / "out")) == ["ring_vss.gds", "ring_vss.pins.json", "ring_vss.spice"]
    assert list(tmp_path.iterdir()) == [tmp_path / "out"]
