import importlib.util
import random
import re
import sys
from pathlib import Path

import klayout.db as db


def load_script(path, name):
    """A script of the project that is not in the package, imported as the module name.

    The script's folder is on sys.path while it loads, as it is when Python runs the script, so that the script finds
    the modules beside it."""
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    sys.modules[name] = module
    folder = str(Path(path).resolve().parent)
    sys.path.insert(0, folder)
    try:
        specification.loader.exec_module(module)
    finally:
        sys.path.remove(folder)
    return module


def figures(run):
    """The "name = number" lines that a script printed, by name; the run must have succeeded."""
    assert run.returncode == 0, run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"stdout holds a line that is no figure: {line!r}"
        found[match[1]] = float(match[2])
    return found


def assert_refused(run, problem):
    """The run failed with one line on stderr that names the problem, and printed no figure."""
    assert run.returncode != 0
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert problem in lines[0]


def broken_gds(folder, metal):
    """A missing, an empty, a garbled and a two-top GDS file; metal is the layer of the two tops' shapes."""
    garbled = folder / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    empty = folder / "empty.gds"
    empty.write_bytes(b"")
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*metal)).insert(db.Box(0, 0, 100, 100))
    two_tops = folder / "two_tops.gds"
    layout.write(str(two_tops))
    return [folder / "missing.gds", empty, garbled, two_tops]


class KLayoutStarted(Exception):
    pass


def refuse_klayout(monkeypatch, module):
    """Makes the module's PCell run raise KLayoutStarted, so that a test sees whether its parameters got past the checks."""
    def refuse(*arguments, **options):
        raise KLayoutStarted()
    monkeypatch.setattr(module, "run_pcells", refuse)
