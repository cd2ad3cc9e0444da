import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from test_cli import SOURCE, luc

README = (Path(__file__).resolve().parents[1] / "README.md").read_text()
# the primitives table: each command as written, without its optional parts in brackets
COMMANDS = [re.sub(r"\s*\[[^\]]*\]", "", command) for command in re.findall(r"^\| \w+ \| `(luc prim [^`]+)` \|", README, re.M)]
PYTHON = re.search(r"```python\n(.*?)```", README, re.S).group(1)


def test_every_primitive_has_an_example():
    assert [command.split()[2] for command in COMMANDS] == ["npn", "ring", "mirror", "pair", "mos", "res", "cap"]


@pytest.mark.parametrize("command", COMMANDS, ids=[command.split()[2] for command in COMMANDS])
def test_example_command_runs(tmp_path, command):
    run = luc(tmp_path, *shlex.split(command)[1:])
    assert run.returncode == 0, run.stderr
    gds = [path.name for path in (tmp_path / "build").glob("*.gds")]
    assert len(gds) == 1


def test_python_example_runs(tmp_path):
    run = subprocess.run([sys.executable, "-c", PYTHON], cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(SOURCE)),
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    assert len(list((tmp_path / "build").glob("*.gds"))) == 4
