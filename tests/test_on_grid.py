import re
import tomllib
from pathlib import Path

import pytest

from lucprim import Cap, CellError, Mirror, Npn, Pair, Res, Ring
from lucprim.checks.geometry import check_mirror, check_pair, check_ring
from lucprim.checks.grid import check_grid

SETS = tomllib.loads((Path(__file__).parent / "cases" / "grid" / "sets.toml").read_text())
PRIMITIVES = {"mirror": Mirror, "pair": Pair, "ring": Ring, "res": Res, "cap": Cap, "npn": Npn}


def cases():
    for kind, sets in SETS.items():
        for index, options in enumerate(sets):
            yield pytest.param(kind, index, options, id=f"{kind}_{index:02d}")


def draw(kit, kind, options, name, folder):
    options = dict(options, box=tuple(options["box"])) if "box" in options else options
    return PRIMITIVES[kind](name=name, kit=kit, **options).write(folder)[0]


def test_enough_sets_for_each_mos_primitive():
    assert len(SETS["mirror"]) >= 20 and len(SETS["pair"]) >= 20


@pytest.mark.parametrize("kind, index, options", list(cases()))
def test_every_vertex_on_grid(kit, tmp_path, kind, index, options):
    options = dict(options)
    refused = options.pop("refused", None)
    if refused:
        with pytest.raises(CellError, match=re.escape(refused)):
            draw(kit, kind, options, f"{kind}_{index:02d}", tmp_path)
        return
    result = check_grid(draw(kit, kind, options, f"{kind}_{index:02d}", tmp_path))
    assert result.passed, result.text


@pytest.mark.parametrize("options, check", [
    ({"dev": "sg13_lv_nmos", "w": 2, "l": 1.005, "ratio": "1:1"}, "mirror"),
    ({"dev": "sg13_lv_nmos", "w": 2, "l": 0.13, "ratio": "1:1"}, "mirror"),
    ({"dev": "sg13_lv_nmos", "w": 3.005, "l": 0.515, "fingers": 3, "style": "abab"}, "pair_abab"),
    ({"dev": "sg13_lv_nmos", "w": 2.005, "l": 2.005, "fingers": 2, "style": "quad"}, "pair"),
    ({"net": "VSS", "box": (0, 0, 20.005, 15.005)}, "ring"),
], ids=["mirror_l1p005", "mirror_l0p13", "pair_abab_w3p005_l0p515", "quad_w2p005_l2p005", "ring_20p005_15p005"])
def test_minimal_case(kit, tmp_path, options, check):
    kind = "ring" if check == "ring" else check.split("_")[0]
    gds = PRIMITIVES[kind](kit=kit, **options).write(tmp_path)[0]
    assert check_grid(gds).passed
    if check == "mirror":
        results = check_mirror(gds)
    elif check == "pair":
        results = [check_pair(gds)]
    elif check == "ring":
        results = [check_ring(gds, ",".join(map(str, options["box"])), "VSS")]
    else:
        # an abab row has no common centroid, so only the grid is judged here
        results = []
    assert all(result.passed for result in results), [result.line() for result in results]
