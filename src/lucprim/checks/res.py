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


def _dummies_verdict(design, units, wrong):
    """The res.dummies result from the end units found wrong, each as its side, the unit and the reason."""
    if not wrong:
        text = f"the end units at {_centre(design, units[0])} and {_centre(design, units[-1])} um are dummies on {GROUND}"
        return Result("res.dummies", True, 0, 0, _centre(design, units[0]), text)
    text = "; ".join(f"the {side} end unit at {_centre(design, unit)} um is not a dummy: {reason}" for side, unit, reason in wrong)
    return Result("res.dummies", False, len(wrong), 0, _centre(design, wrong[0][1]), text)


def _dummies_result(design, units):
    wrong = []
    for side, unit in (("left", units[0]), ("right", units[-1])):
        ports = _ports(unit.labels)
        if ports:
            wrong.append((side, unit, f"its net carries {', '.join(ports)}"))
        elif GROUND not in unit.labels:
            wrong.append((side, unit, f"its net carries no {GROUND} label"))
    return _dummies_verdict(design, units, wrong)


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
    """Unit centroids in x of every resistor named by TOP and BOTTOM labels."""
    owners = [_owners(unit.labels, resistors) for unit in units]
    return _centroids(design, units, owners, resistors, pitch, tolerance,
                      lambda unit: ", ".join(_ports(unit.labels)),
                      lambda resistor: f"resistor {resistor} (TOP{resistor}, BOTTOM{resistor})")


def _centroids(design, units, owners, resistors, pitch, tolerance, carried, named, faults=()):
    """Unit centroids in x of every resistor, from the resistors that own each unit; the pair farthest apart is reported.

    A unit owned by several resistors is a short, and counts in each of them so that figures are still given.
    carried(unit) names the nets of a shorted unit, named(resistor) a resistor without units, and faults are
    found beforehand.
    """
    members = {resistor: [] for resistor in resistors}
    shorted = []
    for unit, found in zip(units, owners):
        if len(found) > 1:
            shorted.append(unit)
        for owner in found:
            members[owner].append(unit)
    faults = list(faults)
    where = None
    if shorted:
        where = _centre(design, shorted[0])
        count = "1 unit is" if len(shorted) == 1 else f"{len(shorted)} units are"
        faults.insert(0, f"{count} on the nets of several resistors, first at {where} um on {carried(shorted[0])}")
    empty = [resistor for resistor, group in members.items() if not group]
    if empty:
        faults.append("no unit on " + " or ".join(named(resistor) for resistor in empty))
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


def _parse_resistors(resistors):
    """NAME=NET,NET,... texts, or a mapping of names to nets, as a dict of name to a tuple of two or more nets."""
    if isinstance(resistors, dict):
        items = list(resistors.items())
    else:
        items = []
        for text in [resistors] if isinstance(resistors, str) else resistors:
            match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(.*)", str(text))
            if not match:
                raise GeometryError(f"resistor {text!r} is not NAME=NET,NET")
            items.append((match.group(1), [net.strip() for net in match.group(2).split(",")]))
    found = {}
    for name, nets in items:
        if name in found:
            raise GeometryError(f"resistor {name} is given twice")
        if isinstance(nets, str) or not all(isinstance(net, str) and re.fullmatch(r"[A-Za-z_]\w*", net) for net in nets):
            raise GeometryError(f"resistor {name}: nets {nets!r} are not plain names")
        nets = tuple(nets)
        if len(set(nets)) < 2:
            raise GeometryError(f"resistor {name}: {', '.join(nets)} are not two or more different nets")
        found[name] = nets
    if len(found) < 2:
        raise GeometryError(f"{len(found)} resistor given; the centroids of two or more are compared")
    return found


def _terminal_nets(design):
    """Nets of the metal stack down to the resistor heads, so that a unit's two terminals are two nets.

    GatPoly outside PolyRes is a unit's head, or a switch's gate. Activ stays out, so a switch joins nothing.
    """
    heads = design.region("GatPoly") - design.region("PolyRes")
    chain = [("Heads", heads)] + [(name, design.region(name).dup()) for name in STACK]
    return _Nets(design, chain=chain, metals=METALS)


def _terminals(nets, unit):
    """The net id and labels of a unit's top and bottom head."""
    middle = (unit.box.left + unit.box.right) // 2
    return (nets.net("Heads", db.Point(middle, unit.box.top + 1)), nets.net("Heads", db.Point(middle, unit.box.bottom - 1)))


def _network_owners(design, units, ends, resistors):
    """The resistors that each unit belongs to, and the named nets that each resistor's units do not reach.

    A resistor is traced from the nets that carry a label of its own, through units and unlabelled nets,
    and stops at a net that carries any resistor's label or the ground label. The ground net is never a
    start, so that the dummies and the guard ring stay out of every resistor.
    """
    named = {net for nets in resistors.values() for net in nets}
    stops = named | {GROUND}
    present = {text.string for metal in METALS for text in design.labels(metal).each()}
    for name, nets in resistors.items():
        missing = [net for net in nets if net not in present]
        if missing:
            raise GeometryError(f"{design.path}: resistor {name}: no label {missing[0]} on Metal1 to Metal3")
    incident = {}
    for index, ((top, _), (bottom, _)) in enumerate(ends):
        for net, other in ((top, bottom), (bottom, top)):
            if net is not None:
                incident.setdefault(net, []).append((index, other))
    labels = {net: found for pair in ends for net, found in pair if net is not None}
    owners = [set() for _ in units]
    unreached = {}
    for name, nets in resistors.items():
        shared = {net for other, others in resistors.items() if other != name for net in others} | {GROUND}
        own = set(nets) - shared
        if not own:
            raise GeometryError(f"resistor {name}: every one of its nets ({', '.join(nets)}) is ground or another resistor's, "
                                "so its units cannot be told apart")
        queue = [net for net, found in labels.items() if found & own]
        seen = set(queue)
        reached = set()
        while queue:
            net = queue.pop()
            reached |= labels[net]
            for index, other in incident.get(net, []):
                owners[index].add(name)
                if other is None or other in seen:
                    continue
                reached |= labels[other]
                if not labels[other] & stops:
                    seen.add(other)
                    queue.append(other)
        unreached[name] = [net for net in nets if net not in reached]
    return owners, unreached


def _network_dummies_result(design, units, ends, owners, resistors):
    named = {net for nets in resistors.values() for net in nets} - {GROUND}
    wrong = []
    for side, index in (("left", 0), ("right", len(units) - 1)):
        unit, (top, bottom) = units[index], ends[index]
        carried = sorted((top[1] | bottom[1]) & named)
        if carried:
            wrong.append((side, unit, f"its nets carry {', '.join(carried)}"))
        elif owners[index]:
            wrong.append((side, unit, f"it is a unit of resistor {', '.join(sorted(owners[index]))}"))
        elif GROUND not in top[1] or GROUND not in bottom[1]:
            head = "top" if GROUND not in top[1] else "bottom"
            wrong.append((side, unit, f"its {head} head carries no {GROUND} label"))
    return _dummies_verdict(design, units, wrong)


def check_res(path, tolerance_pitch=1.0, resistors=None):
    """Pitch and orientation, end dummies, common centroid of several resistors and guard ring of an rppd bank.

    Without resistors, the resistors are named by TOP and BOTTOM labels (TOP1, BOTTOM1, ... for several) and
    the trim's TAP and SW labels. resistors maps each resistor's name to the port nets that bound it, for a
    bank drawn from a network.
    """
    tolerance = _tolerance(tolerance_pitch)
    if resistors is not None:
        resistors = _parse_resistors(resistors)
    # the guard-ring check below reads labels through this table too, the label purpose included
    design = _Design(path, layers(), LABEL_PURPOSES)
    nets, conductor = _nets(design)
    units = _units(design, nets, conductor)
    pitch = _pitch(units)
    results = [_pitch_result(design, units, pitch)]
    if resistors is None:
        resistors = _resistors(design)
        results.append(_dummies_result(design, units))
        if len(resistors) > 1:
            results.append(_centroid_result(design, units, resistors, pitch, tolerance))
    else:
        terminals = _terminal_nets(design)
        ends = [_terminals(terminals, unit) for unit in units]
        owners, unreached = _network_owners(design, units, ends, resistors)
        results.append(_network_dummies_result(design, units, ends, owners, resistors))
        owned = {name for found in owners for name in found}
        faults = [f"resistor {name} reaches no unit on {', '.join(nets)}" for name, nets in unreached.items() if nets and name in owned]
        place = {id(unit): index for index, unit in enumerate(units)}
        results.append(_centroids(design, units, owners, list(resistors), pitch, tolerance,
                                  lambda unit: ", ".join(sorted(label for _, labels in ends[place[id(unit)]] for label in labels)),
                                  lambda name: f"resistor {name} ({', '.join(resistors[name])})", faults))
    # the switches of a trimmed bank lie inside this box too
    box = (design.region("PolyRes") + design.region("GatPoly")).bbox()
    results.append(_ring_result(design, box, GROUND, "res.guard_ring"))
    return results


def main(argv=None):
    parser = ArgumentParser(prog="res", description="Pitch, end dummies, common centroid and guard ring of an rppd resistor bank.")
    parser.add_argument("gds")
    parser.add_argument("--tolerance", default="1", help="largest distance between two resistors' centroids, in unit pitches (default 1)")
    parser.add_argument("--resistor", action="append", metavar="NAME=NET,NET",
                        help="a resistor of a network bank and the port nets that bound it; give one for each resistor")
    return run(parser, argv, lambda options: check_res(options.gds, options.tolerance, options.resistor))


if __name__ == "__main__":
    sys.exit(main())
