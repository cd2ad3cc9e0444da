import json

import klayout.db as db
import pytest

from lucprim import Cell, CellError, Pin

PINS = [
    Pin("IN", "Metal1", (0.0, 0.0, 0.5, 0.5), "input"),
    Pin("OUT", "Metal2", (1.0, 0.0, 1.5, 0.5), "output"),
    Pin("VDD", "Metal1", (-1.0, 2.0, 3.0, 2.5), "supply"),
    Pin("BIAS", "Metal3", (0.25, 1.0, 0.75, 1.5)),
]
SPICE = ".subckt block IN OUT VDD BIAS\n.ends block\n"


def layout(*names):
    result = db.Layout()
    result.dbu = 0.001
    for name in names:
        result.create_cell(name).shapes(result.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    return result


def test_write_three_files(tmp_path):
    paths = Cell("block", layout("block"), SPICE, PINS).write(tmp_path / "out")
    names = ["block.gds", "block.spice", "block.pins.json"]
    assert [path.name for path in paths] == names
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(names)
    assert (tmp_path / "out" / "block.spice").read_text() == SPICE
    written = db.Layout()
    written.read(str(tmp_path / "out" / "block.gds"))
    assert [cell.name for cell in written.top_cells()] == ["block"]


def test_pins_round_trip(tmp_path):
    Cell("block", layout("block"), SPICE, PINS).write(tmp_path)
    data = json.loads((tmp_path / "block.pins.json").read_text())
    assert data["cell"] == "block"
    assert [Pin(**dict(entry, box=tuple(entry["box"]))) for entry in data["pins"]] == PINS


def test_folder_is_regular_file(tmp_path):
    blocker = tmp_path / "out"
    blocker.write_text("keep\n")
    with pytest.raises(CellError, match="output folder"):
        Cell("block", layout("block"), SPICE, PINS).write(blocker)
    assert list(tmp_path.iterdir()) == [blocker]
    assert blocker.read_text() == "keep\n"


def test_two_top_cells():
    with pytest.raises(CellError, match="2 top cells"):
        Cell("block", layout("block", "other"), SPICE, PINS)


def test_top_cell_named_otherwise():
    with pytest.raises(CellError, match="top cell is other"):
        Cell("block", layout("other"), SPICE, PINS)


@pytest.mark.parametrize("name", ["", "1block", "my block", "block-2", "block.gds"])
def test_bad_cell_name(name):
    with pytest.raises(CellError, match="not a plain identifier"):
        Cell(name, layout(name or "empty"), SPICE, PINS)


def test_bad_pin_direction():
    with pytest.raises(CellError, match="unknown direction"):
        Pin("IN", "Metal1", (0, 0, 1, 1), "sideways")
