import importlib.util
import random
import sys

import klayout.db as db


def load_script(path, name):
    """A script of the project that is not in the package, imported as the module name."""
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    sys.modules[name] = module
    specification.loader.exec_module(module)
    return module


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
