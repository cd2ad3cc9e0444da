import itertools
import re
import sys
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from .geometry import ArgumentParser, GeometryError, Result, layer_table, rectangles, run, _Design, _Nets, _ring_result

LAYER_NAMES = ("PolyRes", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Activ", "pSD", "NWell")
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
METALS = ("Metal1", "Metal2", "Metal3")
LABEL_PURPOSES = ("text", "label", "pin")
END = re.compile(r"(TOP|BOTTOM)([0-9]*)")
TRIM = re.compile(r"TAP|SW[0-9]+")
GROUND = "VSS"
TRIMMED = "1"  # the resistor that carries the trim nets TAP and SW0, SW1, ...


def layers():
    return layer_table(LAYER_NAMES, METALS, LABEL_PURPOSES)


def _nets(design):
    """Nets of the resistor bodies and the metal stack, with the labels of each net, and the bodies.

    PolyRes and GatPoly form one conductor, so a unit joins the nets at its two ends. Activ stays out, so
    that a trim switch does not join its source to its drain.
    """
    body = (design.region("PolyRes") + design.region("GatPoly")).merged()
    chain = [("Body", body)] + [(name, design.region(name).dup()) for name in STACK]
    return _Nets(design, chain=chain, metals=METALS), body


@dataclass
class _Unit:
    box: db.Box  # the PolyRes body
    heads: tuple  # GatPoly and Cont of the unit, relative to the body's lower left corner
    labels: frozenset

    @property
    def size(self):
        return self.box.width(), self.box.height()


def _shapes_relative(region, box):
    moved = (polygon.moved(-box.left, -box.bottom) for polygon in region.merged().each())
    return tuple(sorted(tuple((point.x, point.y) for point in polygon.each_point_hull()) for polygon in moved))


def _units(design, nets, conductor):
    """One unit per PolyRes polygon, in order along x; conductor is the merged PolyRes and GatPoly."""
    gates = design.region("GatPoly")
    contacts = design.region("Cont")
    units = []
    for box in rectangles(design, "PolyRes"):
        body = conductor.interacting(db.Region(box))
        heads = (_shapes_relative(gates & body, box), _shapes_relative(contacts & body, box))
        labels = nets.labels_at("Body", box.center())
        units.append(_Unit(box, heads, labels))
    if len(units) < 3:
        raise GeometryError(f"{design.path}: {len(units)} PolyRes units, too few for a dummy at each end of a bank")
    # rectangles that all cross one horizontal line and do not touch are disjoint in x
    upper = max(units, key=lambda unit: unit.box.bottom)
    lower = min(units, key=lambda unit: unit.box.top)
    if upper.box.bottom >= lower.box.top:
        raise GeometryError(f"{design.path}: units not in one row: PolyRes at {design.box_um(lower.box)} um "
                            f"lies wholly below PolyRes at {design.box_um(upper.box)} um")
    return sorted(units, key=lambda unit: unit.box.left)


def _mode(values):
    """The most common value; of equally common values, the first in the list."""
    return Counter(values).most_common(1)[0][0]


def _pitch(units):
    steps = Counter(high.box.left - low.box.left for low, high in zip(units, units[1:]))
    return min(steps.items(), key=lambda item: (-item[1], item[0]))[0]


def _centre(design, unit):
    return design.um(Fraction(unit.box.left + unit.box.right, 2), Fraction(unit.box.bottom + unit.box.top, 2))


def _size_text(design, size):
    return f"{size[0] * design.dbu:.3f} x {size[1] * design.dbu:.3f} um"


def _pitch_result(design, units, pitch):
    size = _mode(unit.size for unit in units)
    bottom = _mode(unit.box.bottom for unit in units)
    # the grid is anchored where most units fall on it
    residues = [unit.box.left - index * pitch for index, unit in enumerate(units)]
    anchor = min(Counter(residues).items(), key=lambda item: (-item[1], item[0]))[0]
    alike = [unit for unit in units if unit.size == size]
    heads = _mode(unit.heads for unit in alike)
    faults = {
        "size": [unit for unit in units if unit.size != size],
        "row": [unit for unit in units if unit.box.bottom != bottom],
        "pitch": [unit for unit, residue in zip(units, residues) if residue != anchor],
        "orientation": [unit for unit in alike if unit.heads != heads],
    }
    problems = []
    for kind, wrong in faults.items():
        if not wrong:
            continue
        first = wrong[0]
        count = "1 unit" if len(wrong) == 1 else f"{len(wrong)} units"
        if kind == "size":
            problems.append(f"{count} not {_size_text(design, size)}, first at {_centre(design, first)} um ({_size_text(design, first.size)})")
        elif kind == "row":
            shift = (first.box.bottom - bottom) * design.dbu
            problems.append(f"{count} off the row at y = {bottom * design.dbu:.3f} um, first at {_centre(design, first)} um ({shift:+.3f} um)")
        elif kind == "pitch":
            shift = (residues[units.index(first)] - anchor) * design.dbu
            problems.append(f"{count} off the {pitch * design.dbu:.3f} um pitch, first at {_centre(design, first)} um ({shift:+.3f} um)")
        else:
            problems.append(f"{count} with heads or contacts placed otherwise than the others, first at {_centre(design, first)} um")
    offenders = {id(unit): unit for wrong in faults.values() for unit in wrong}
    bank = f"{len(units)} units of {_size_text(design, size)}"
    if not offenders:
        text = f"{bank} in one row at y = {bottom * design.dbu:.3f} um, pitch {pitch * design.dbu:.3f} um, one orientation"
        return Result("res.pitch", True, 0, 0, _centre(design, units[0]), text)
    first = min(offenders.values(), key=lambda unit: unit.box.left)
    return Result("res.pitch", False, len(offenders), 0, _centre(design, first), f"{bank}: {'; '.join(problems)}")


def _ports(labels):
    return sorted(label for label in labels if END.fullmatch(label) or TRIM.fullmatch(label))


def _dummies_result(design, units):
    wrong = []
    for side, unit in (("left", units[0]), ("right", units[-1])):
        ports = _ports(unit.labels)
        if ports:
            wrong.append((side, unit, f"its net carries {', '.join(ports)}"))
        elif GROUND not in unit.labels:
            wrong.append((side, unit, f"its net carries no {GROUND} label"))
    if not wrong:
        text = f"the end units at {_centre(design, units[0])} and {_centre(design, units[-1])} um are dummies on {GROUND}"
        return Result("res.dummies", True, 0, 0, _centre(design, units[0]), text)
    text = "; ".join(f"the {side} end unit at {_centre(design, unit)} um is not a dummy: {reason}" for side, unit, reason in wrong)
    return Result("res.dummies", False, len(wrong), 0, _centre(design, wrong[0][1]), text)


def _suffix_key(suffix):
    return int(suffix), suffix


def _resistors(design):
    """The resistors named by the TOP and BOTTOM labels: [''] for one, ['1', '2', ...] for several."""
    found = {text.string for metal in METALS for text in design.labels(metal).each() if END.fullmatch(text.string)}
    if not found:
        raise GeometryError(f"{design.path}: no TOP or BOTTOM label on Metal1 to Metal3")
    suffixes = {END.fullmatch(label).group(2) for label in found}
    if "" in suffixes and len(suffixes) > 1:
        raise GeometryError(f"{design.path}: labels {', '.join(sorted(found))} mix one resistor (TOP, BOTTOM) with several (TOP1, BOTTOM1, ...)")
    return sorted(suffixes, key=_suffix_key) if "" not in suffixes else [""]


def _owners(labels, resistors):
    owners = set()
    for label in labels:
        match = END.fullmatch(label)
        if match and match.group(2) in resistors:
            owners.add(match.group(2))
        elif TRIM.fullmatch(label) and TRIMMED in resistors:
            owners.add(TRIMMED)
    return owners


def _centroid_result(design, units, resistors, pitch, tolerance):
    """Unit centroids in x of every resistor; the pair farthest apart is reported.

    A unit on the nets of several resistors is a short, and counts in each of them so that figures are still given.
    """
    members = {resistor: [] for resistor in resistors}
    shorted = []
    for unit in units:
        owners = _owners(unit.labels, resistors)
        if len(owners) > 1:
            shorted.append(unit)
        for owner in owners:
            members[owner].append(unit)
    faults = []
    where = None
    if shorted:
        where = _centre(design, shorted[0])
        count = "1 unit is" if len(shorted) == 1 else f"{len(shorted)} units are"
        faults.append(f"{count} on the nets of several resistors, first at {where} um on {', '.join(_ports(shorted[0].labels))}")
    empty = [resistor for resistor, group in members.items() if not group]
    if empty:
        faults.append("no unit on " + " or ".join(f"resistor {resistor} (TOP{resistor}, BOTTOM{resistor})" for resistor in empty))
        return Result("res.centroid", False, None, None, where or _centre(design, units[0]), "; ".join(faults))
    centres = {resistor: Fraction(sum(unit.box.left + unit.box.right for unit in group), 2 * len(group)) for resistor, group in members.items()}
    first, second = max(itertools.combinations(resistors, 2), key=lambda pair: abs(centres[pair[1]] - centres[pair[0]]))
    distance = abs(centres[second] - centres[first])
    limit = tolerance * pitch
    places = ", ".join(f"resistor {resistor} ({len(members[resistor])} units) at x = {float(centres[resistor]) * design.dbu:.4f} um"
                       for resistor in (first, second))
    text = (f"resistors {first} and {second} centroids {float(distance) * design.dbu:.4f} um apart, "
            f"{float(distance / pitch):.3f} pitches (limit {float(tolerance):g} {'pitch' if tolerance == 1 else 'pitches'}, "
            f"{float(limit) * design.dbu:.4f} um); {places}")
    if len(resistors) > 2:
        text += f"; the farthest of {len(resistors) * (len(resistors) - 1) // 2} pairs"
    if faults:
        text = f"{'; '.join(faults)}; {text}"
    row = units[0].box
    where = where or design.um(centres[first], Fraction(row.bottom + row.top, 2))
    passed = not faults and distance <= limit
    return Result("res.centroid", passed, float(distance) * design.dbu, float(limit) * design.dbu, where, text)


def _tolerance(value):
    try:
        if isinstance(value, bool):
            raise TypeError
        tolerance = Fraction(repr(value) if isinstance(value, float) else value)
    except (TypeError, ValueError, ZeroDivisionError):
        raise GeometryError(f"tolerance {value!r} is not a number of unit pitches") from None
    if tolerance < 0:
        raise GeometryError(f"tolerance {value!r} is negative")
    return tolerance


def check_res(path, tolerance_pitch=1.0):
    """Pitch and orientation, end dummies, common centroid of several resistors and guard ring of an rppd bank."""
    tolerance = _tolerance(tolerance_pitch)
    # the guard-ring check below reads labels through this table too, the label purpose included
    design = _Design(path, layers(), LABEL_PURPOSES)
    nets, conductor = _nets(design)
    units = _units(design, nets, conductor)
    resistors = _resistors(design)
    pitch = _pitch(units)
    results = [_pitch_result(design, units, pitch), _dummies_result(design, units)]
    if len(resistors) > 1:
        results.append(_centroid_result(design, units, resistors, pitch, tolerance))
    # the switches of a trimmed bank lie inside this box too
    box = (design.region("PolyRes") + design.region("GatPoly")).bbox()
    results.append(_ring_result(design, box, GROUND, "res.guard_ring"))
    return results


def main(argv=None):
    parser = ArgumentParser(prog="res", description="Pitch, end dummies, common centroid and guard ring of an rppd resistor bank.")
    parser.add_argument("gds")
    parser.add_argument("--tolerance", default="1", help="largest distance between two resistors' centroids, in unit pitches (default 1)")
    return run(parser, argv, lambda options: check_res(options.gds, options.tolerance))


if __name__ == "__main__":
    sys.exit(main())
