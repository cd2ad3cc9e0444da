from pathlib import Path

import klayout.db as db


def read_one_top(path, error):
    """A GDS file's layout and its one top cell, which must hold shapes. Each problem raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no such file: {path}")
    if path.stat().st_size == 0:
        raise error(f"empty file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        message = str(problem).splitlines()[0] if str(problem) else "unknown reason"
        raise error(f"cannot read {path}: {message}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path}: {len(tops)} top cells, expected exactly one")
    if tops[0].bbox().empty():
        raise error(f"{path}: top cell {tops[0].name} has no shapes")
    return layout, tops[0]
