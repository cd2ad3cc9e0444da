import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from functools import cache
from pathlib import Path

import klayout.db as db

from ..kit import Kit, KitError
from .gds import read_one_top

LAYER_NAMES = ("Activ", "GatPoly", "pSD", "NWell", "Cont", "TRANS", "EmWind", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
LABEL_PURPOSES = ("text", "pin")


@cache
def layer_table(names, metals, purposes):
    """Layer name to (layer, datatype), and each metal's label layers, from the kit's layer table."""
    kit = Kit()
    table = {name: kit.layer(name) for name in names}
    table.update({(metal, purpose): kit.layer(metal, purpose) for metal in metals for purpose in purposes})
    return table


def layers():
    return layer_table(LAYER_NAMES, METALS, LABEL_PURPOSES)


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

    def __init__(self, path, table=None, purposes=LABEL_PURPOSES):
        self.layout, self.top = read_one_top(path, GeometryError)
        self.path = Path(path)
        self.dbu = self.layout.dbu
        self._regions = {}
        self._table = table
        self._purposes = purposes

    def layer(self, key):
        return (self._table or layers())[key]

    def region(self, name):
        if name not in self._regions:
            index = self.layout.find_layer(*self.layer(name))
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = shapes
        return self._regions[name]

    def labels(self, metal):
        texts = db.Texts()
        for purpose in self._purposes:
            index = self.layout.find_layer(*self.layer((metal, purpose)))
            if index is not None:
                texts += db.Texts(self.top.begin_shapes_rec(index))
        return texts

    def um(self, x, y):
        return f"({float(x) * self.dbu:.3f}, {float(y) * self.dbu:.3f})"

    def box_um(self, box):
        return f"{self.um(box.left, box.bottom)}-{self.um(box.right, box.top)}"


def rectangles(design, name):
    """The merged shapes of a layer as boxes. A layer with none, or with one that is not a rectangle, cannot be judged."""
    shapes = design.region(name).merged()
    if shapes.is_empty():
        raise GeometryError(f"{design.path}: no {name} shapes")
    boxes = []
    for polygon in shapes.each():
        if not polygon.is_box():
            raise GeometryError(f"{design.path}: {name} at {design.box_um(polygon.bbox())} um is not a rectangle")
        boxes.append(polygon.bbox())
    return boxes


class _Nets:
    """Connectivity of the metal stack, with the set of labels that each net carries.

    With devices, source and drain (Activ minus GatPoly) join Metal1 through Cont. GatPoly stays out, so that
    gates do not short sources to drains and a Cont on a poly head touches Metal1 only.
    """

    def __init__(self, design, devices=False, chain=None, metals=METALS):
        """chain, where given, is the list of (name, region) from the lowest conductor up, each joined to the next."""
        self.extractor = db.LayoutToNetlist(design.top.name, design.dbu)
        self.layers = {}
        if chain is None:
            chain = [("Diffusion", design.region("Activ") - design.region("GatPoly")), ("Cont", design.region("Cont").dup())] if devices else []
            chain += [(name, design.region(name).dup()) for name in STACK]
        for name, shapes in chain:
            self.extractor.register(shapes, name)
            self.extractor.connect(shapes)
            self.layers[name] = shapes
        for (lower, _), (upper, _) in zip(chain, chain[1:]):
            self.extractor.connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()
        # labels are probed rather than connected, because the extractor joins several labels of one net into one name
        self.names = {}
        for metal in metals:
            for text in design.labels(metal).each():
                net = self.extractor.probe_net(self.layers[metal], db.Point(text.x, text.y))
                if net is not None:
                    self.names.setdefault(net.cluster_id, set()).add(text.string)

    def net(self, layer, point):
        """The net's id and its labels, or None and no labels where nothing of the layer lies at the point."""
        net = self.extractor.probe_net(self.layers[layer], point)
        if net is None:
            return None, frozenset()
        return net.cluster_id, frozenset(self.names.get(net.cluster_id, ()))

    def labels_at(self, layer, point):
        return self.net(layer, point)[1]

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


def _worst_axis(dx, dy):
    offsets = f"(dx {_dbu_text(dx)}, dy {_dbu_text(dy)} dbu)"
    if abs(dx) > abs(dy):
        return f"worst axis x {offsets}"
    if abs(dy) > abs(dx):
        return f"worst axis y {offsets}"
    return f"x and y equal {offsets}"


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
    worst = _worst_axis(dx, dy)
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


@dataclass
class _Channel:
    box: db.Box
    sides: tuple  # the asked names on each source or drain net beside the channel

    @property
    def names(self):
        return frozenset().union(*self.sides)

    @property
    def between(self):
        return len({side for side in self.sides if side}) > 1


def _beside(box):
    """Strips 2 dbu wide along the four edges of a channel, outside it, so that their centres fall on whole dbu."""
    return (
        db.Box(box.left - 2, box.bottom, box.left, box.top),
        db.Box(box.right, box.bottom, box.right + 2, box.top),
        db.Box(box.left, box.bottom - 2, box.right, box.bottom),
        db.Box(box.left, box.top, box.right, box.top + 2),
    )


def _channels(design, nets, asked):
    """One channel per polygon of GatPoly AND Activ, with the asked names found on the source and drain nets beside it."""
    gates = (design.region("GatPoly") & design.region("Activ")).merged()
    if gates.is_empty():
        raise GeometryError(f"{design.path}: no channels (no GatPoly over Activ)")
    diffusion = design.region("Activ") - design.region("GatPoly")
    channels = []
    for polygon in gates.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise GeometryError(f"{design.path}: channel at {design.box_um(box)} um is not a rectangle")
        sides = []
        for strip in _beside(box):
            for piece in (db.Region(strip) & diffusion).decompose_convex_to_region().each():
                centre = piece.bbox().center()
                sides.append(nets.labels_at("Diffusion", db.Point(centre.x, centre.y)) & asked)
        channels.append(_Channel(box, tuple(sides)))
    for name in sorted(asked):
        if not any(name in channel.names for channel in channels):
            raise GeometryError(f"{design.path}: no channel beside net {name}")
    return channels


def _gate_centroid(channels):
    # Box.area() is a float, so areas are taken from the integer sides
    areas = [channel.box.width() * channel.box.height() for channel in channels]
    total = 2 * sum(areas)
    x = Fraction(sum(area * (channel.box.left + channel.box.right) for area, channel in zip(areas, channels)), total)
    y = Fraction(sum(area * (channel.box.bottom + channel.box.top) for area, channel in zip(areas, channels)), total)
    return x, y


def _channels_text(count):
    return f"{count} channel" if count == 1 else f"{count} channels"


def _gate_result(design, nets, channels, asked, first, second, tolerance, name):
    """Gate centroids of two branches, failed by a short or by a channel between two asked nets that touches either branch.

    A channel beside several asked names counts in each of their branches, so that a short still gives figures.
    """
    faults = []
    where = None
    shorts = sorted({tuple(sorted((own, other))) for own in (first, second) for other in asked if other != own and nets.shorted(own, other)})
    faults += [f"nets {one} and {two} are shorted" for one, two in shorts]
    between = [channel for channel in channels if channel.between and channel.names & {first, second}]
    if between:
        box = between[0].box
        where = design.um(Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))
        pair = " and ".join(sorted(between[0].names))
        count = "a channel lies" if len(between) == 1 else f"{len(between)} channels lie"
        faults.append(f"{count} between two asked nets, first at {where} um between {pair}")
    members = {branch: [channel for channel in channels if branch in channel.names] for branch in (first, second)}
    x1, y1 = _gate_centroid(members[first])
    x2, y2 = _gate_centroid(members[second])
    dx, dy = x2 - x1, y2 - y1
    square = dx * dx + dy * dy
    distance = math.sqrt(square)
    places = ", ".join(
        f"{branch} ({_channels_text(len(members[branch]))}) at ({float(x) * design.dbu:.4f}, {float(y) * design.dbu:.4f}) um"
        for branch, x, y in ((first, x1, y1), (second, x2, y2))
    )
    text = f"{first} and {second} gate centroids {_dbu_text(distance)} dbu apart (limit {tolerance} dbu); {places}; {_worst_axis(dx, dy)}"
    if faults:
        text = f"{'; '.join(faults)}; {text}"
    passed = not faults and square <= Fraction(tolerance) ** 2
    return Result(name, passed, distance, tolerance, where or design.um(x2, y2), text)


def _output_labels(design, reference):
    found = {text.string for metal in METALS for text in design.labels(metal).each()}
    outputs = sorted((name for name in found if re.fullmatch(r"D[1-9][0-9]*", name) and name != reference), key=lambda name: int(name[1:]))
    if not outputs:
        raise GeometryError(f"{design.path}: no output labels D1, D2, ... on the layout")
    return outputs


def _parse_outputs(outputs):
    if isinstance(outputs, str):
        outputs = outputs.split(",")
    outputs = [name.strip() for name in outputs]
    if not outputs or not all(outputs):
        raise GeometryError(f"malformed output list {','.join(outputs)!r}: expected net names such as D1,D2")
    if len(set(outputs)) != len(outputs):
        raise GeometryError(f"output list {','.join(outputs)} names a net twice")
    return outputs


def check_mirror(path, reference="D0", outputs=None, tolerance_dbu=1):
    """Gate centroid of each mirror output against the reference's; outputs None takes every D1, D2, ... label."""
    if outputs is not None:
        outputs = _parse_outputs(outputs)
        if reference in outputs:
            raise GeometryError(f"output {reference} is the reference")
    design = _Design(path)
    if outputs is None:
        outputs = _output_labels(design, reference)
    nets = _Nets(design, devices=True)
    asked = frozenset([reference, *outputs])
    channels = _channels(design, nets, asked)
    return [_gate_result(design, nets, channels, asked, reference, output, tolerance_dbu, "mirror.centroid") for output in outputs]


def check_pair(path, a="DA", b="DB", tolerance_dbu=1):
    """Gate centroids of the two halves of a differential pair."""
    if a == b:
        raise GeometryError(f"both halves of the pair are on net {a}")
    design = _Design(path)
    nets = _Nets(design, devices=True)
    asked = frozenset((a, b))
    channels = _channels(design, nets, asked)
    return _gate_result(design, nets, channels, asked, a, b, tolerance_dbu, "pair.centroid")


class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise GeometryError(" ".join(message.split()))


def main(argv=None):
    parser = ArgumentParser(prog="geometry", description="Geometric checks on generated GDS files.")
    commands = parser.add_subparsers(dest="command", required=True)
    npn = commands.add_parser("npn", help="common centroid, dummy ring and guard ring of an npn array")
    npn.add_argument("gds")
    npn.add_argument("--q1", default="E1", help="net label of Q1's emitters")
    npn.add_argument("--q2", default="E2", help="net label of Q2's emitters")
    ring = commands.add_parser("ring", help="a guard ring around a box")
    ring.add_argument("gds")
    ring.add_argument("--box", help="x1,y1,x2,y2 in um; write --box=... when x1 is negative")
    ring.add_argument("--net", help="the label the ring must carry")
    mirror = commands.add_parser("mirror", help="gate centroids of a MOS current mirror")
    mirror.add_argument("gds")
    mirror.add_argument("--reference", default="D0", help="net label of the reference drain")
    mirror.add_argument("--outputs", help="output drain labels, as D1,D2; by default every D1, D2, ... label on the layout")
    pair = commands.add_parser("pair", help="gate centroids of a MOS differential pair")
    pair.add_argument("gds")
    pair.add_argument("--a", default="DA", help="net label of one half's drains")
    pair.add_argument("--b", default="DB", help="net label of the other half's drains")
    return run(parser, argv, _dispatch)


def _dispatch(options):
    if options.command == "npn":
        return check_npn(options.gds, options.q1, options.q2)
    if options.command == "ring":
        return [check_ring(options.gds, options.box, options.net)]
    if options.command == "mirror":
        return check_mirror(options.gds, options.reference, options.outputs)
    return [check_pair(options.gds, options.a, options.b)]


def run(parser, argv, check):
    """Parse argv, run check on the options and report; exit 2 when the check cannot run."""
    try:
        results = check(parser.parse_args(argv))
    except (GeometryError, KitError) as error:
        print(f"geometry: error: {error}", file=sys.stderr)
        return 2
    return report(results)


def report(results):
    """Print one line for each result and the verdict; the exit code is 0 when every result passes, else 1."""
    for result in results:
        print(result.line())
    passed = all(result.passed for result in results)
    print("GEOMETRY PASS" if passed else "GEOMETRY FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
