import json
import os
import re
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path


DIRECTIONS = ("input", "output", "inout", "supply")


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: tuple  # x1, y1, x2, y2 in um
    direction: str = "inout"

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise CellError(f"pin {self.name}: unknown direction {self.direction}")


def check_name(name):
    """A cell name that GDS, SPICE and file names all accept; primitives call it before KLayout starts."""
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise CellError(f"cell name {name!r} is not a plain identifier")
    return name


def check_folder(folder):
    """An output folder that is, or can be made, a writable folder; the command calls it before KLayout starts.

    Writability is tried with a file that is removed again, since the permission bits say nothing to root
    or on a read-only file system. Nothing is created.
    """
    path = Path(folder)
    existing = path
    while not os.path.lexists(existing):
        existing = existing.parent
    if not existing.is_dir():
        where = "is" if existing == path else f"lies under {existing}, which is"
        raise CellError(f"output folder {folder} {where} not a folder")
    try:
        descriptor, probe = tempfile.mkstemp(prefix=".lucprim-", dir=existing)
    except OSError as error:
        raise CellError(f"output folder {folder} cannot be written ({existing}: {error.strerror})") from None
    os.close(descriptor)
    os.unlink(probe)
    return path


class Cell:
    """One top cell in a klayout.db.Layout, its SPICE subcircuit and its pins."""

    def __init__(self, name, layout, spice, pins):
        check_name(name)
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CellError(f"cell {name}: the layout has {len(tops)} top cells, not one")
        if tops[0].name != name:
            raise CellError(f"cell {name}: the layout's top cell is {tops[0].name}")
        self.name = name
        self.layout = layout
        self.spice = spice
        self.pins = list(pins)

    @property
    def top(self):
        return self.layout.top_cell()

    def bbox(self):
        box = self.top.dbbox()
        return (box.left, box.bottom, box.right, box.top)

    def write(self, folder):
        """Write NAME.gds, NAME.spice and NAME.pins.json into folder, all three or none."""
        folder = check_folder(folder)
        try:
            folder.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise CellError(f"cannot create output folder {folder}: {error.strerror}") from None
        pins = [dict(asdict(pin), box=list(pin.box)) for pin in self.pins]
        staged = []
        try:
            with tempfile.TemporaryDirectory(prefix=f".{self.name}-", dir=folder) as stage:
                stage = Path(stage)
                self.layout.write(str(stage / f"{self.name}.gds"))
                (stage / f"{self.name}.spice").write_text(self.spice)
                (stage / f"{self.name}.pins.json").write_text(json.dumps({"cell": self.name, "pins": pins}, indent=1) + "\n")
                for suffix in (".gds", ".spice", ".pins.json"):
                    target = folder / f"{self.name}{suffix}"
                    os.replace(stage / target.name, target)
                    staged.append(target)
        except OSError as error:
            for path in staged:
                path.unlink(missing_ok=True)
            raise CellError(f"cannot write cell {self.name} to {folder}: {error.strerror}") from None
        return [folder / f"{self.name}{suffix}" for suffix in (".gds", ".spice", ".pins.json")]
