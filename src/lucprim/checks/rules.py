import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import Kit, KitError
from .gds import read_one_top

TOLERANCE = 0.01  # um, by which an LU.b distance may come out above the true one
SEARCH = 2.0  # um beyond each spacing rule within which the smallest space is measured


@dataclass(frozen=True)
class Spacing:
    name: str
    layer: str
    key: str


SPACINGS = (
    Spacing("M1.e", "Metal1", "M1_e"),
    Spacing("M1.f", "Metal1", "M1_f"),
    *(Spacing(f"M{number}.e", f"Metal{number}", "Mn_e") for number in range(2, 6)),
    *(Spacing(f"M{number}.f", f"Metal{number}", "Mn_f") for number in range(2, 6)),
    Spacing("TM2.bR", "TopMetal2", "TM2_bR"),
)
FAMILIES = (("M1.e to M5.e", ".e"), ("M1.f to M5.f", ".f"), ("TM2.bR", ".bR"))


class RulesError(Exception):
    pass


@dataclass
class Result:
    name: str
    passed: bool
    margin: float | None
    value: float | None
    where: str
    text: str
    bound: bool = False  # set when nothing lies within the search distance, so that margin is a lower bound

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.name}: {self.text}"


class _Limits:
    """Layers and rule values from the kit."""

    def __init__(self):
        self.kit = Kit()
        self.layers = {name: self.kit.layer(name) for name in ("Activ", "pSD", "NWell", "Cont", *(spacing.layer for spacing in SPACINGS))}
        # blocking layers are optional, as in the kit's deck
        for name, purpose in (("nSD", "block"), ("IND", "drawing")):
            if f"{name}.{purpose}" in self.kit.layers:
                self.layers[f"{name}.{purpose}"] = self.kit.layer(name, purpose)
        self.sources = {}

    def rule(self, key):
        try:
            return self.kit.rule(key)
        except KitError as error:
            missing = error
        # The kit's technology parameters lack the TM2.bR values. The DRC deck reads them from its own rule table,
        # which is read here in their place, so that no value is typed in.
        path = self.kit.klayout_path / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
        try:
            value = json.loads(path.read_text())["drc_rules"][key]
        except (OSError, ValueError, KeyError, TypeError):
            raise missing from None
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise KitError(f"the kit's DRC rule {key} is not a number: {value}") from None
        self.sources[key] = path.name
        return value


class _Design:
    """One GDS file read into a layout with exactly one top cell; shapes are read through the hierarchy."""

    def __init__(self, path, limits):
        self.layout, self.top = read_one_top(path, RulesError)
        self.path = Path(path)
        self.dbu = self.layout.dbu
        self.limits = limits
        self._regions = {}

    def region(self, name):
        if name not in self._regions:
            layer = self.limits.layers.get(name)
            index = None if layer is None else self.layout.find_layer(*layer)
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = shapes.merged()
        return self._regions[name]

    def to_dbu(self, value):
        return round(value / self.dbu)

    def um(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"


def _disc(radius, sides):
    # vertices are truncated towards the centre, so that the polygon never reaches beyond the circle
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / sides)), int(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


class _Reach:
    """The part of nplus farther than a given distance from the ties.

    The tie edges are grown by a Minkowski sum with a many-sided polygon inside the circle. A point left over may
    still lie within the distance by up to the sagitta, but a point covered never lies beyond it.
    """

    def __init__(self, nplus, ties, dbu):
        self.nplus = nplus
        self.edges = ties.edges()
        # what is left of the tolerance after one dbu of bisection and the truncation of the vertices
        self.sagitta = TOLERANCE / dbu - 1 - math.sqrt(2)
        if self.sagitta <= 0:
            raise RulesError(f"database unit {dbu} um is too coarse for the LU.b tolerance of {TOLERANCE} um")

    def sides(self, radius):
        if radius <= self.sagitta:
            return 8
        return 8 * math.ceil(math.pi / math.acos(1 - self.sagitta / radius) / 8)

    def outside(self, radius):
        # N+ and the ties do not overlap, so only the tie edges near N+ need growing, and one at a time this is
        # much faster than the Minkowski sum of a whole tie mesh with its holes
        window = self.nplus.minkowski_sum(db.Box(-radius, -radius, radius, radius))
        disc = _disc(radius, self.sides(radius))
        reach = db.Region()
        for edge in (self.edges & window).each():
            reach.insert(disc.minkowski_sum(edge, False))
        return self.nplus - reach


def _farthest(nplus, ties, dbu):
    """The smallest whole-dbu radius around the ties that covers all of nplus, and the part left uncovered one dbu below it."""
    reach = _Reach(nplus, ties, dbu)
    # the sum is slow at large radii, so the search grows from a small one
    low, high = 0, max(1, round(1 / dbu))
    left = nplus
    while True:
        outside = reach.outside(high)
        if outside.is_empty():
            break
        low, high, left = high, 2 * high, outside
    while high - low > 1:
        middle = (low + high) // 2
        outside = reach.outside(middle)
        if outside.is_empty():
            high = middle
        else:
            low, left = middle, outside
    return high, left


def _latchup(design):
    limits = design.limits
    limit = limits.rule("LU_b")
    activ, well = design.region("Activ"), design.region("NWell")
    nplus = ((activ - (design.region("pSD") + design.region("nSD.block"))) - well).merged()
    if nplus.is_empty():
        return Result("LU.b", True, None, None, "", "n/a: no N+ area outside NWell")
    ties = ((activ & design.region("pSD")) - well).merged().overlapping(design.region("Cont"))
    if ties.is_empty():
        where = design.um(nplus.bbox().center())
        text = f"no tie: N+ area outside NWell at {where} um, but no substrate tie (Activ and pSD outside NWell, with Cont) in the layout"
        return Result("LU.b", False, -math.inf, None, where, text)
    distance, left = _farthest(nplus, ties, design.dbu)
    centres = sorted((polygon.bbox().center() for polygon in left.each()), key=lambda point: (point.x, point.y))
    where = design.um(centres[0])
    margin = (design.to_dbu(limit) - distance) * design.dbu
    value = distance * design.dbu
    text = (
        f"margin {margin:.3f} um, N+ at {where} um lies {value:.3f} um from the nearest substrate tie "
        f"(at most {limit:g} um, distance rounded up by less than {TOLERANCE:g} um)"
    )
    return Result("LU.b", margin >= 0, margin, value, where, text)


def _gap(first, second):
    """Smallest distance in dbu between two edges that do not cross, and the middle of the gap as an (x, y) pair."""

    def foot(x, y, edge):
        dx, dy = edge.dx(), edge.dy()
        length = dx * dx + dy * dy
        t = 0 if length == 0 else max(0, min(1, ((x - edge.p1.x) * dx + (y - edge.p1.y) * dy) / length))
        return (edge.p1.x + t * dx, edge.p1.y + t * dy)

    ends = [((point.x, point.y), foot(point.x, point.y, edge)) for point, edge in ((first.p1, second), (first.p2, second), (second.p1, first), (second.p2, first))]
    near, far = min(ends, key=lambda end: math.dist(*end))
    distance = math.dist(near, far)
    dx, dy = first.dx(), first.dy()
    length = dx * dx + dy * dy
    if length and dx * second.dy() - dy * second.dx() == 0:
        # parallel edges are equally close over their whole overlap, whose middle is taken as the place
        along = sorted(((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length for point in (second.p1, second.p2))
        low, high = max(0, along[0]), min(1, along[1])
        if low <= high:
            t = (low + high) / 2
            near = (first.p1.x + t * dx, first.p1.y + t * dy)
            far = foot(*near, second)
    return distance, ((near[0] + far[0]) / 2, (near[1] + far[1]) / 2)


def _spacing(design, spacing):
    limits = design.limits
    space = limits.rule(spacing.key)
    width = limits.rule(f"{spacing.key}_w")
    run = limits.rule(f"{spacing.key}_cr")
    rule = f"at least {space:g} um beside a line wider than {width:g} um over a run above {run:g} um"
    if spacing.key in limits.sources:
        rule += f", values from the deck's {limits.sources[spacing.key]}"
    metal = design.region(spacing.layer)
    lines = metal - design.region("IND.drawing") if spacing.layer == "TopMetal2" else metal
    half = design.to_dbu(width / 2)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return Result(spacing.name, True, None, None, "", f"n/a: no {spacing.layer} line wider than {width:g} um")
    search = space + SEARCH
    # Unshielded, because a wide line's own edges would otherwise shield it from a neighbour that is itself wide.
    pairs = metal.separation_check(wide, design.to_dbu(search), False, db.Region.Euclidian, None, design.to_dbu(run) + 1, None, False)
    measured = [_gap(pair.first, pair.second) for pair in pairs.each()]
    if not measured:
        text = f"margin at least {SEARCH:.3f} um, no {spacing.layer} within {search:g} um of a wide line ({rule})"
        return Result(spacing.name, True, SEARCH, None, "", text, bound=True)
    distance, (x, y) = min(measured)
    margin = (distance - design.to_dbu(space)) * design.dbu
    value = distance * design.dbu
    where = design.um(db.DPoint(x, y))
    text = f"margin {margin:.3f} um, space {value:.3f} um at {where} um ({rule})"
    return Result(spacing.name, margin >= 0, margin, value, where, text)


def check(path):
    """LU.b and wide-metal spacing results for one GDS file."""
    design = _Design(path, _Limits())
    try:
        return [_latchup(design)] + [_spacing(design, spacing) for spacing in SPACINGS]
    except RuntimeError as error:
        # klayout.db reports a failure inside its own code as a RuntimeError
        raise RulesError(f"{path}: {' '.join(str(error).split())}") from None


def summary(results):
    """One line with the worst margin of each wide-metal rule family."""
    parts = []
    for label, suffix in FAMILIES:
        measured = [result for result in results if result.name.endswith(suffix) and result.margin is not None]
        if not measured:
            parts.append(f"{label} n/a")
            continue
        worst = min(measured, key=lambda result: (result.margin, result.bound))
        bound = "at least " if worst.bound else ""
        parts.append(f"{label} {bound}{worst.margin:.3f} um ({worst.name})")
    return "worst margin: " + ", ".join(parts)


class _ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise RulesError(" ".join(message.split()))


def main(argv=None):
    parser = _ArgumentParser(prog="rules", description="Margins to LU.b and the wide-metal spacing rules on GDS files.")
    parser.add_argument("gds", nargs="+")
    try:
        options = parser.parse_args(argv)
    except RulesError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    failed = broken = False
    for path in options.gds:
        try:
            results = check(path)
        except (RulesError, KitError) as error:
            print(f"rules: error: {error}", file=sys.stderr)
            broken = True
            continue
        print(f"{path}:")
        for result in results:
            print(result.line())
        print(summary(results))
        failed = failed or not all(result.passed for result in results)
    print("RULES FAIL" if failed or broken else "RULES PASS")
    return 2 if broken else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
