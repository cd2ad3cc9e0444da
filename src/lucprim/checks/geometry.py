import argparse
import math
import sys
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from functools import cache
from pathlib import Path

import klayout.db as db

from ..kit import Kit, KitError

LAYER_NAMES = ("Activ", "pSD", "NWell", "Cont", "TRANS", "EmWind", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
LABEL_PURPOSES = ("text", "pin")


@cache
def layers():
    """Layer name to (layer, datatype), and each metal's label layers, from the kit's layer table."""
    kit = Kit()
    table = {name: kit.layer(name) for name in LAYER_NAMES}
    table.update({(metal, purpose): kit.layer(metal, purpose) for metal in METALS for purpose in LABEL_PURPOSES})
    return table


class GeometryError(Exception):
    pass


@dataclass
class Result:
    name: str
    passed: bool
    value: int | float | None
    limit: int | float | None
    where: str
    text: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.name}: {self.text}"


class _Design:
    """One GDS file read into a layout with exactly one top cell; shapes are read through the hierarchy."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise GeometryError(f"no such file: {path}")
        if path.stat().st_size == 0:
            raise GeometryError(f"empty file: {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            message = str(error).splitlines()[0] if str(error) else "unknown reason"
            raise GeometryError(f"cannot read {path}: {message}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise GeometryError(f"{path}: {len(tops)} top cells, expected exactly one")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise GeometryError(f"{path}: top cell {self.top.name} has no shapes")
        self.path = path
        self.dbu = self.layout.dbu
        self._regions = {}

    def region(self, name):
        if name not in self._regions:
            index = self.layout.find_layer(*layers()[name])
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = shapes
        return self._regions[name]

    def labels(self, metal):
        texts = db.Texts()
        for purpose in LABEL_PURPOSES:
            index = self.layout.find_layer(*layers()[(metal, purpose)])
            if index is not None:
                texts += db.Texts(self.top.begin_shapes_rec(index))
        return texts

    def um(self, x, y):
        return f"({float(x) * self.dbu:.3f}, {float(y) * self.dbu:.3f})"

    def box_um(self, box):
        return f"{self.um(box.left, box.bottom)}-{self.um(box.right, box.top)}"


class _Nets:
    """Connectivity of the metal stack, with the set of labels that each net carries."""

    def __init__(self, design):
        self.extractor = db.LayoutToNetlist(design.top.name, design.dbu)
        self.layers = {}
        for name in STACK:
            shapes = design.region(name).dup()
            self.extractor.register(shapes, name)
            self.extractor.connect(shapes)
            self.layers[name] = shapes
        for lower, upper in zip(STACK, STACK[1:]):
            self.extractor.connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()
        # labels are probed rather than connected, because the extractor joins several labels of one net into one name
        self.names = {}
        for metal in METALS:
            for text in design.labels(metal).each():
                net = self.extractor.probe_net(self.layers[metal], db.Point(text.x, text.y))
                if net is not None:
                    self.names.setdefault(net.cluster_id, set()).add(text.string)

    def labels_at(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], point)
        return frozenset() if net is None else frozenset(self.names.get(net.cluster_id, ()))

    def shorted(self, first, second):
        return any(first in names and second in names for names in self.names.values())


@dataclass
class _Unit:
    x2: int  # emitter centre, in half dbu
    y2: int
    width: int
    height: int
    labels: frozenset


@dataclass
class _Axis:
    start: int  # in half dbu, as the unit centres
    pitch: int
    count: int


def _units(design, nets=None):
    """One unit per EmWind shape, with the labels of the Metal2 net at its centre."""
    emitters = design.region("EmWind").merged()
    if emitters.is_empty():
        raise GeometryError(f"{design.path}: no EmWind shapes")
    units = []
    for polygon in emitters.each():
        box = polygon.bbox()
        centre = db.Point((box.left + box.right) // 2, (box.bottom + box.top) // 2)
        labels = frozenset() if nets is None else nets.labels_at("Metal2", centre)
        units.append(_Unit(box.left + box.right, box.bottom + box.top, box.width(), box.height(), labels))
    return units


def _axis(values, window, name, design):
    counts = Counter(values)
    distinct = sorted(counts)
    if len(distinct) < 2:
        raise GeometryError(f"units not on a regular grid: all emitters share one {name} coordinate")
    # emitters a little off their grid point (a centroid trim) must not count as a column of their own
    widest = max(high - low for low, high in zip(distinct, distinct[1:]))
    groups = [[distinct[0]]]
    for value in distinct[1:]:
        if 4 * (value - groups[-1][0]) < widest:
            groups[-1].append(value)
        else:
            groups.append([value])
    centres = [max(group, key=lambda value: (counts[value], -value)) for group in groups]
    steps = sorted({high - low for low, high in zip(centres, centres[1:])})
    if len(steps) != 1:
        spacing = ", ".join(f"{step * design.dbu / 2:.3f}" for step in steps)
        raise GeometryError(f"units not on a regular grid: {name} spacing is not even ({spacing} um)")
    pitch = steps[0]
    if pitch <= 2 * window:
        raise GeometryError(f"units not on a regular grid: {name} pitch {pitch * design.dbu / 2:.3f} um is not wider than an emitter window")
    return _Axis(centres[0], pitch, len(centres))


def _grid(units, design):
    columns = _axis([unit.x2 for unit in units], max(unit.width for unit in units), "x", design)
    rows = _axis([unit.y2 for unit in units], max(unit.height for unit in units), "y", design)
    places = {}
    for unit in units:
        index = []
        for value, axis in ((unit.x2, columns), (unit.y2, rows)):
            step = round(Fraction(value - axis.start, axis.pitch))
            if 4 * abs(value - axis.start - step * axis.pitch) >= axis.pitch:
                raise GeometryError(f"units not on a regular grid: emitter at {design.um(Fraction(unit.x2, 2), Fraction(unit.y2, 2))} is off the grid")
            index.append(step)
        index = tuple(index)
        if index in places:
            raise GeometryError(f"units not on a regular grid: two emitters at {design.um(Fraction(unit.x2, 2), Fraction(unit.y2, 2))}")
        places[index] = unit
    return columns, rows, places


def _dbu_text(value):
    value = float(value)
    return f"{value:.1f}" if abs(value - round(value, 1)) < 1e-9 else f"{value:.3f}"


def _units_text(count):
    return f"{count} unit" if count == 1 else f"{count} units"


def _centroid_result(design, nets, units, q1, q2, tolerance):
    first = [unit for unit in units if q1 in unit.labels]
    second = [unit for unit in units if q2 in unit.labels]
    for name, members in ((q1, first), (q2, second)):
        if not members:
            raise GeometryError(f"no emitter on net {name}")
    x1 = Fraction(sum(unit.x2 for unit in first), 2 * len(first))
    y1 = Fraction(sum(unit.y2 for unit in first), 2 * len(first))
    x2 = Fraction(sum(unit.x2 for unit in second), 2 * len(second))
    y2 = Fraction(sum(unit.y2 for unit in second), 2 * len(second))
    dx, dy = x2 - x1, y2 - y1
    square = dx * dx + dy * dy
    distance = math.sqrt(square)
    if abs(dx) > abs(dy):
        worst = f"worst axis x (dx {_dbu_text(dx)}, dy {_dbu_text(dy)} dbu)"
    elif abs(dy) > abs(dx):
        worst = f"worst axis y (dx {_dbu_text(dx)}, dy {_dbu_text(dy)} dbu)"
    else:
        worst = f"x and y equal (dx {_dbu_text(dx)}, dy {_dbu_text(dy)} dbu)"
    places = (
        f"Q1 ({_units_text(len(first))}) at ({float(x1) * design.dbu:.4f}, {float(y1) * design.dbu:.4f}) um, "
        f"Q2 ({_units_text(len(second))}) at ({float(x2) * design.dbu:.4f}, {float(y2) * design.dbu:.4f}) um"
    )
    text = f"Q1 and Q2 emitter centroids {_dbu_text(distance)} dbu apart (limit {tolerance} dbu); {places}; {worst}"
    shorted = nets.shorted(q1, q2)
    if shorted:
        text = f"nets {q1} and {q2} are shorted; {text}"
    passed = not shorted and square <= Fraction(tolerance) ** 2
    return Result("npn.centroid", passed, distance, tolerance, design.um(x1, y1), text)


def _dummies_result(design, grid, q1, q2):
    columns, rows, places = grid
    outer = [
        (i, j)
        for j in range(rows.count)
        for i in range(columns.count)
        if i in (0, columns.count - 1) or j in (0, rows.count - 1)
    ]
    wrong = []
    for i, j in outer:
        unit = places.get((i, j))
        if unit is None:
            wrong.append((i, j, "no unit"))
        elif q1 in unit.labels or q2 in unit.labels:
            owners = " and ".join(name for name in (q1, q2) if name in unit.labels)
            wrong.append((i, j, f"a unit on {owners}"))
    size = f"{columns.count}x{rows.count} grid"
    if not wrong:
        corner = design.um(Fraction(columns.start, 2), Fraction(rows.start, 2))
        return Result("npn.dummies", True, 0, 0, corner, f"all {len(outer)} outer positions of the {size} hold dummy units")
    i, j, reason = wrong[0]
    where = design.um(Fraction(columns.start + i * columns.pitch, 2), Fraction(rows.start + j * rows.pitch, 2))
    text = f"{len(wrong)} of {len(outer)} outer positions of the {size} lack a dummy unit; first at {where} um: {reason}"
    return Result("npn.dummies", False, len(wrong), 0, where, text)


def _protected_box(design, pitch=None):
    """The TRANS bounding box, else the EmWind bounding box grown by one grid pitch, else None."""
    trans = design.region("TRANS")
    if not trans.is_empty():
        return trans.bbox()
    emitters = design.region("EmWind")
    if emitters.is_empty():
        return None
    if pitch is None:
        columns, rows, _ = _grid(_units(design), design)
        pitch = (columns.pitch, rows.pitch)
    # pitches are in half dbu; round up so that the grown box never falls short
    return emitters.bbox().enlarged((pitch[0] + 1) // 2, (pitch[1] + 1) // 2)


def _hole(polygon, index):
    return db.Polygon(list(polygon.each_point_hole(index)))


def _encloses(polygon, protected):
    """True if one of the polygon's holes holds the whole protected region."""
    return any((protected - db.Region(_hole(polygon, index))).is_empty() for index in range(polygon.holes()))


def _taps(design):
    activ = design.region("Activ")
    implant = design.region("pSD")
    well = design.region("NWell")
    return (("p+", ((activ & implant) - well).merged()), ("n+", ((activ & well) - implant).merged()))


def _missing_ring(design, box, name):
    if box is not None:
        around = [(kind, polygon) for kind, tap in _taps(design) for polygon in tap.each() if box.inside(polygon.bbox())]
        where = design.um(box.center().x, box.center().y)
        place = f"around {design.box_um(box)} um"
    else:
        around = [(kind, polygon) for kind, tap in _taps(design) for polygon in tap.each()]
        where = design.um(design.top.bbox().left, design.top.bbox().bottom)
        place = "in the layout"
    if not around:
        problem = f"no tap ring {place}"
    else:
        kind, polygon = min(around, key=lambda item: item[1].bbox().area())
        if polygon.holes() == 0:
            problem = f"{kind} tap {place} is not closed (a gap)"
        elif polygon.holes() > 1:
            problem = f"{kind} tap {place} has {polygon.holes()} holes, not one: a tap mesh, not a guard ring"
        else:
            problem = f"{kind} tap ring {place} does not enclose the box"
        where = design.um(polygon.bbox().left, polygon.bbox().bottom)
    return Result(name, False, 1, 0, where, f"guard ring fails: {problem}")


def _inspect_ring(design, polygon, protected, net):
    """Problems of one closed tap ring: Cont, the Metal1 loop over it, and a label on the Metal1 that forms the loop."""
    ring = db.Region(polygon)
    problems = []
    where = design.um(polygon.bbox().left, polygon.bbox().bottom)
    if (design.region("Cont") & ring).is_empty():
        problems.append("no Cont on the ring")
    metal = design.region("Metal1").merged()
    loop = (metal & ring).merged()
    if not any(_encloses(piece, protected) for piece in loop.each()):
        problems.append("Metal1 over the ring is not a closed loop")
        gaps = (ring - metal).merged()
        if not gaps.is_empty():
            gap = next(iter(gaps.each())).bbox().center()
            where = design.um(gap.x, gap.y)
    carrier = metal.interacting(loop)
    names = sorted({text.string for text in design.labels("Metal1").interacting(carrier).each()})
    if not names:
        problems.append("no Metal1 label on the ring")
    elif net is not None and names != [net]:
        problems.append(f"Metal1 label {', '.join(names)}, expected {net}")
    elif len(names) > 1:
        problems.append(f"several Metal1 labels on the ring ({', '.join(names)})")
    return problems, where, names


def _ring_result(design, box, net, name):
    candidates = []
    for kind, tap in _taps(design):
        for polygon in tap.each():
            if polygon.holes() != 1:
                continue
            protected = db.Region(box) if box is not None else db.Region(_hole(polygon, 0))
            if _encloses(polygon, protected):
                candidates.append((kind, polygon, protected))
    if not candidates:
        return _missing_ring(design, box, name)
    # of several rings around the box, the one with the fewest problems, then the innermost, is reported
    reports = []
    for kind, polygon, protected in candidates:
        problems, where, names = _inspect_ring(design, polygon, protected, net)
        reports.append((len(problems), _hole(polygon, 0).area(), kind, polygon, problems, where, names))
    count, _, kind, polygon, problems, where, names = min(reports, key=lambda report: report[:2])
    inner = _hole(polygon, 0).bbox()
    if problems:
        text = f"{kind} tap ring around {design.box_um(inner)} um fails: {'; '.join(problems)}"
        return Result(name, False, count, 0, where, text)
    text = f"{kind} tap ring {names[0]} around {design.box_um(inner)} um is closed, with Cont, a closed Metal1 loop and its label"
    return Result(name, True, 0, 0, where, text)


def check_npn(path, q1="E1", q2="E2", tolerance_dbu=1):
    """Common-centroid, dummy-ring and guard-ring results for an npn array cell."""
    design = _Design(path)
    nets = _Nets(design)
    units = _units(design, nets)
    grid = _grid(units, design)
    centroid = _centroid_result(design, nets, units, q1, q2, tolerance_dbu)
    dummies = _dummies_result(design, grid, q1, q2)
    columns, rows, _ = grid
    box = _protected_box(design, (columns.pitch, rows.pitch))
    ring = _ring_result(design, box, None, "npn.guard_ring")
    return [centroid, dummies, ring]


def _parse_box(box):
    if isinstance(box, str):
        box = box.split(",")
    try:
        values = [float(value) for value in box]
    except (TypeError, ValueError):
        values = []
    if len(values) != 4 or not all(math.isfinite(value) for value in values) or not (values[0] < values[2] and values[1] < values[3]):
        raise GeometryError(f"malformed box {box!r}: expected x1,y1,x2,y2 in um with x1 < x2 and y1 < y2")
    return values


def check_ring(path, box=None, net=None):
    """A labelled guard ring around box (x1, y1, x2, y2 in um), or around the TRANS or EmWind shapes if box is None.

    With neither box nor those shapes, the ring's own hole is the box. If net is given, the ring's label must be net.
    """
    values = None if box is None else _parse_box(box)
    design = _Design(path)
    if values is None:
        protected = _protected_box(design)
    else:
        protected = db.DBox(*values).to_itype(design.dbu)
    return _ring_result(design, protected, net, "ring.guard_ring")


class _ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise GeometryError(" ".join(message.split()))


def main(argv=None):
    parser = _ArgumentParser(prog="geometry", description="Geometric checks on generated GDS files.")
    commands = parser.add_subparsers(dest="command", required=True)
    npn = commands.add_parser("npn", help="common centroid, dummy ring and guard ring of an npn array")
    npn.add_argument("gds")
    npn.add_argument("--q1", default="E1", help="net label of Q1's emitters")
    npn.add_argument("--q2", default="E2", help="net label of Q2's emitters")
    ring = commands.add_parser("ring", help="a guard ring around a box")
    ring.add_argument("gds")
    ring.add_argument("--box", help="x1,y1,x2,y2 in um; write --box=... when x1 is negative")
    ring.add_argument("--net", help="the label the ring must carry")
    try:
        options = parser.parse_args(argv)
        if options.command == "npn":
            results = check_npn(options.gds, options.q1, options.q2)
        else:
            results = [check_ring(options.gds, options.box, options.net)]
    except (GeometryError, KitError) as error:
        print(f"geometry: error: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(result.line())
    passed = all(result.passed for result in results)
    print("GEOMETRY PASS" if passed else "GEOMETRY FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
