import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from .geometry import ArgumentParser, GeometryError, Result, layer_table, rectangles, run, _Design, _Nets

LAYER_NAMES = ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5")
STACK = ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5")  # each joined to the next; MIM is the top plate
METALS = ("Metal5", "TopMetal1")
LABEL_PURPOSES = ("text", "pin")
PLATE = re.compile(r"(TOP|BOTTOM)([0-9]*)")
GROUND = "VSS"


def layers():
    return layer_table(LAYER_NAMES, METALS, LABEL_PURPOSES)


def _plates(design):
    """Nets of the plate stack, MIM through Vmim to TopMetal1 and TopVia1 to Metal5, with the labels of each net."""
    return _Nets(design, chain=[(name, design.region(name).dup()) for name in STACK], metals=METALS)


@dataclass
class _Unit:
    box: db.Box
    x2: int  # MIM centre, in half dbu
    y2: int
    shape: tuple  # MIM size and the Vmim boxes relative to the MIM's lower left corner
    top: int | None
    bottom: int | None
    top_labels: frozenset
    bottom_labels: frozenset

    @property
    def area(self):
        return self.box.width() * self.box.height()


def _units(design, plates):
    vias = design.region("Vmim")
    units = []
    for box in rectangles(design, "MIM"):
        inside = (vias & db.Region(box)).merged()
        offsets = tuple(sorted((piece.bbox().moved(-box.left, -box.bottom).to_s() for piece in inside.each())))
        centre = box.center()
        top, top_labels = plates.net("MIM", centre)
        bottom, bottom_labels = plates.net("Metal5", centre)
        units.append(_Unit(box, box.left + box.right, box.bottom + box.top, (box.width(), box.height(), offsets),
                           top, bottom, top_labels, bottom_labels))
    return units


@dataclass
class _Axis:
    lines: list  # grid line coordinates in half dbu, in order
    index: dict  # a unit's coordinate to its line's index

    @property
    def steps(self):
        return [high - low for low, high in zip(self.lines, self.lines[1:])]


def _axis(values, size):
    """Grid lines along one axis, from coordinates in half dbu and a unit's size in dbu.

    Coordinates closer than half a unit's size share a line, placed at the most common one, so that a unit a
    little off its place is reported as off the grid rather than as a column of its own.
    """
    counts = Counter(values)
    groups = []
    for value in sorted(counts):
        if groups and value - groups[-1][-1] < size:
            groups[-1].append(value)
        else:
            groups.append([value])
    lines = [max(group, key=lambda value: (counts[value], -value)) for group in groups]
    index = {value: number for number, group in enumerate(groups) for value in group}
    return _Axis(lines, index)


def _grid(design, units):
    width = min(unit.box.width() for unit in units)
    height = min(unit.box.height() for unit in units)
    columns = _axis([unit.x2 for unit in units], width)
    rows = _axis([unit.y2 for unit in units], height)
    if len(columns.lines) < 3 or len(rows.lines) < 3:
        raise GeometryError(f"{design.path}: the units form a {len(columns.lines)}x{len(rows.lines)} grid, "
                            "too small for a dummy ring around a capacitor")
    places = {}
    for unit in units:
        places.setdefault((columns.index[unit.x2], rows.index[unit.y2]), []).append(unit)
    return columns, rows, places


def _half(design, value):
    return f"{float(value) * design.dbu / 2:.3f}"


def _pitch_result(design, units, grid, tolerance):
    columns, rows, places = grid
    twice = 2 * tolerance
    problems = []
    sizes = Counter(unit.shape[:2] for unit in units)
    if len(sizes) > 1:
        listed = ", ".join(f"{width * design.dbu:.3f} x {height * design.dbu:.3f}" for width, height in sorted(sizes))
        problems.append(f"units of {len(sizes)} sizes ({listed} um)")
    elif len(Counter(unit.shape for unit in units)) > 1:
        problems.append(f"units of {len(Counter(unit.shape for unit in units))} orientations (Vmim arrangements)")
    off = [unit for unit in units
           if abs(unit.x2 - columns.lines[columns.index[unit.x2]]) > twice or abs(unit.y2 - rows.lines[rows.index[unit.y2]]) > twice]
    if off:
        first = off[0]
        problems.append(f"{_units_text(len(off))} off the grid, first at {design.um(Fraction(first.x2, 2), Fraction(first.y2, 2))} um")
    for name, axis in (("x", columns), ("y", rows)):
        if max(axis.steps) - min(axis.steps) > twice:
            listed = ", ".join(_half(design, step) for step in sorted(set(axis.steps)))
            problems.append(f"uneven pitch in {name} ({listed} um)")
    pitch_x, pitch_y = Fraction(sum(columns.steps), len(columns.steps)), Fraction(sum(rows.steps), len(rows.steps))
    if abs(pitch_x - pitch_y) > twice:
        problems.append(f"pitch {_half(design, pitch_x)} um in x and {_half(design, pitch_y)} um in y")
    inner = [(i, j) for i in range(1, len(columns.lines) - 1) for j in range(1, len(rows.lines) - 1)]
    empty = [place for place in inner if place not in places]
    if empty:
        i, j = empty[0]
        problems.append(f"{_count_text(len(empty), 'inner grid position')} without a unit, first at {design.um(Fraction(columns.lines[i], 2), Fraction(rows.lines[j], 2))} um")
    crowded = [place for place, members in places.items() if len(members) > 1]
    if crowded:
        problems.append(f"{_count_text(len(crowded), 'grid position')} with more than one unit")
    size = f"{len(columns.lines)}x{len(rows.lines)} grid"
    where = design.um(Fraction(columns.lines[0], 2), Fraction(rows.lines[0], 2))
    if problems:
        return Result("cap.pitch", False, len(problems), 0, where, f"{len(units)} units on a {size}: {'; '.join(problems)}")
    text = (f"{len(units)} units of one size and orientation on a {size}, pitch {_half(design, pitch_x)} um in x and y "
            f"(limit {tolerance} dbu)")
    return Result("cap.pitch", True, 0, 0, where, text)


def _plate_labels(labels):
    return sorted(label for label in labels if PLATE.fullmatch(label))


def _positions_result(design, grid, name, count, wrong, passed, failed):
    """One result over the grid's positions: passed when nothing is wrong, else the count and the first place."""
    columns, rows, _ = grid
    if not wrong:
        where = design.um(Fraction(columns.lines[0], 2), Fraction(rows.lines[0], 2))
        return Result(name, True, 0, 0, where, passed)
    i, j, reason = wrong[0]
    where = design.um(Fraction(columns.lines[i], 2), Fraction(rows.lines[j], 2))
    return Result(name, False, len(wrong), 0, where, f"{len(wrong)} of {count} {failed}; first at {where} um: {reason}")


def _dummies_result(design, grid):
    columns, rows, places = grid
    count_x, count_y = len(columns.lines), len(rows.lines)
    outer = [(i, j) for j in range(count_y) for i in range(count_x) if i in (0, count_x - 1) or j in (0, count_y - 1)]
    wrong = []
    for i, j in outer:
        members = places.get((i, j))
        if not members:
            wrong.append((i, j, "no unit"))
            continue
        unit = members[0]
        plate = _plate_labels(unit.top_labels | unit.bottom_labels)
        if plate:
            wrong.append((i, j, f"a unit on {' and '.join(plate)}"))
        elif GROUND not in unit.top_labels or GROUND not in unit.bottom_labels:
            missing = " and ".join(side for side, labels in (("top", unit.top_labels), ("bottom", unit.bottom_labels)) if GROUND not in labels)
            wrong.append((i, j, f"a unit whose {missing} plate is not on {GROUND}"))
    size = f"{count_x}x{count_y} grid"
    return _positions_result(design, grid, "cap.dummies", len(outer), wrong,
                             f"all {len(outer)} outer positions of the {size} hold dummy units on {GROUND}",
                             f"outer positions of the {size} lack a dummy unit on {GROUND}")


def _bare_result(design, grid):
    """Every position of the grid holds a unit of a capacitor, none a dummy, for an array drawn without its ring."""
    columns, rows, places = grid
    count_x, count_y = len(columns.lines), len(rows.lines)
    wrong = []
    for j in range(count_y):
        for i in range(count_x):
            members = places.get((i, j))
            if not members:
                wrong.append((i, j, "no unit"))
            elif not _plate_labels(members[0].top_labels) or not _plate_labels(members[0].bottom_labels):
                wrong.append((i, j, "a unit with a plate on no capacitor's net"))
    size = f"{count_x}x{count_y} grid"
    return _positions_result(design, grid, "cap.bare", count_x * count_y, wrong,
                             f"all {count_x * count_y} positions of the {size} hold units of a capacitor",
                             f"positions of the {size} hold no unit of a capacitor")


def _capacitors(design, plates):
    """The plate-label suffixes found: [''] for one capacitor, ['1', '2'] for two."""
    found = {label for names in plates.names.values() for label in names if PLATE.fullmatch(label)}
    suffixes = sorted({PLATE.fullmatch(label).group(2) for label in found})
    if not found:
        raise GeometryError(f"{design.path}: no TOP or BOTTOM label on Metal5 or TopMetal1")
    if suffixes not in ([""], ["1", "2"]):
        raise GeometryError(f"{design.path}: plate labels {', '.join(sorted(found))}; expected TOP and BOTTOM, "
                            "or TOP1, BOTTOM1, TOP2 and BOTTOM2")
    missing = [f"{kind}{suffix}" for suffix in suffixes for kind in ("TOP", "BOTTOM") if f"{kind}{suffix}" not in found]
    if missing:
        raise GeometryError(f"{design.path}: no {' or '.join(missing)} label on a plate net")
    return suffixes


def _centroid_result(design, plates, units, tolerance):
    nets = ["TOP1", "BOTTOM1", "TOP2", "BOTTOM2", GROUND]
    faults = []
    shorts = sorted({tuple(sorted(set(names) & set(nets))) for names in plates.names.values() if len(set(names) & set(nets)) > 1})
    faults += [f"nets {' and '.join(short)} are shorted" for short in shorts]
    members = {"1": [], "2": []}
    mixed = []
    for unit in units:
        top = _plate_labels(unit.top_labels)
        bottom = _plate_labels(unit.bottom_labels)
        if not top and not bottom:
            continue
        # a unit counts in each capacitor whose plates it carries, so that a short still gives figures
        owners = [suffix for suffix in members if f"TOP{suffix}" in top and f"BOTTOM{suffix}" in bottom]
        for suffix in owners:
            members[suffix].append(unit)
        if not owners:
            mixed.append((unit, top, bottom))
    where = None
    if mixed:
        unit, top, bottom = mixed[0]
        where = design.um(Fraction(unit.x2, 2), Fraction(unit.y2, 2))
        count = "a unit has" if len(mixed) == 1 else f"{len(mixed)} units have"
        faults.append(f"{count} plates that do not belong to one capacitor, first at {where} um: "
                      f"top on {', '.join(top) or 'no capacitor'}, bottom on {', '.join(bottom) or 'no capacitor'}")
    empty = [suffix for suffix, group in members.items() if not group]
    if empty:
        faults.append(f"no unit on {' or '.join(f'TOP{suffix} and BOTTOM{suffix}' for suffix in empty)}")
        return Result("cap.centroid", False, None, tolerance, where or design.um(0, 0), "; ".join(faults))
    centres = {}
    for suffix, group in members.items():
        area = sum(unit.area for unit in group)
        centres[suffix] = (Fraction(sum(unit.area * unit.x2 for unit in group), 2 * area),
                           Fraction(sum(unit.area * unit.y2 for unit in group), 2 * area))
    (x1, y1), (x2, y2) = centres["1"], centres["2"]
    dx, dy = x2 - x1, y2 - y1
    square = dx * dx + dy * dy
    distance = math.sqrt(square)
    places = ", ".join(f"capacitor {suffix} ({_units_text(len(members[suffix]))}) at ({float(x) * design.dbu:.4f}, {float(y) * design.dbu:.4f}) um"
                       for suffix, (x, y) in centres.items())
    text = f"MIM centroids of capacitors 1 and 2 {_dbu_text(distance)} dbu apart (limit {tolerance} dbu); {places}"
    if faults:
        text = f"{'; '.join(faults)}; {text}"
    passed = not faults and square <= Fraction(tolerance) ** 2
    return Result("cap.centroid", passed, distance, tolerance, where or design.um(x2, y2), text)


def _count_text(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def _units_text(count):
    return _count_text(count, "unit")


def _dbu_text(value):
    value = float(value)
    return f"{value:.1f}" if abs(value - round(value, 1)) < 1e-9 else f"{value:.3f}"


def check_cap(path, tolerance_dbu=1, bare=False):
    """Pitch and orientation, dummy ring (or, for a bare array, no dummies) and, for two capacitors, common
    centroid of a cap_cmim array cell."""
    design = _Design(path, layers(), LABEL_PURPOSES)
    plates = _plates(design)
    units = _units(design, plates)
    grid = _grid(design, units)
    suffixes = _capacitors(design, plates)
    ring = _bare_result(design, grid) if bare else _dummies_result(design, grid)
    results = [_pitch_result(design, units, grid, tolerance_dbu), ring]
    if suffixes == ["1", "2"]:
        results.append(_centroid_result(design, plates, units, tolerance_dbu))
    return results


def main(argv=None):
    parser = ArgumentParser(prog="cap", description="Pitch, dummy ring and common centroid of a cap_cmim array.")
    parser.add_argument("gds")
    parser.add_argument("--bare", action="store_true", help="an array drawn without its dummy ring")
    return run(parser, argv, lambda options: check_cap(options.gds, bare=options.bare))


if __name__ == "__main__":
    sys.exit(main())
