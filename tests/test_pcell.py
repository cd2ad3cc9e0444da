import pytest

from lucprim import KitError, PCellError
from lucprim.pcell import run_pcells


@pytest.fixture(scope="module")
def drawn(kit):
    variants = {
        "test_npn": ("npn13G2", {"Nx": 1, "le": "0.9u", "we": "0.07u"}),
        "test_ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    }
    return run_pcells(kit, variants)


def test_cells_named_as_requested(drawn):
    assert sorted(cell.name for cell in drawn.top_cells()) == ["test_npn", "test_ptap"]


def test_cells_flat_and_drawn(drawn):
    for name in ("test_npn", "test_ptap"):
        cell = drawn.cell(name)
        assert not cell.bbox().empty()
        assert cell.child_cells() == 0


def test_unknown_pcell(kit):
    with pytest.raises(PCellError, match="has no PCell nopcell"):
        run_pcells(kit, {"bad": ("nopcell", {})})


def test_unknown_parameter(kit):
    with pytest.raises(PCellError, match="npn13G2 has no parameter colour"):
        run_pcells(kit, {"bad": ("npn13G2", {"colour": "red"})})


def test_klayout_not_on_path(kit, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="klayout is not on PATH"):
        run_pcells(kit, {"any": ("ptap1", {})})
