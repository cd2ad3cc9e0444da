import itertools
import math
import re

import klayout.db as db

from ..cell import Cell, CellError, Pin, check_name
from ..kit import Kit
from ..pcell import run_pcells
from ..layout import Drawing, assemble

DEVICES = {"cap_cmim": "cmim"}
DUMMY = "D"
SINGLE = "C"
MAX_SIDE_UNITS = 16  # active units a side, 256 in all
MAX_CELL_SIDE = 1000.0
# Between plates of different nets. The Metal5 plates, 0.6 um (Mim_c) beyond the MIM, are then 0.8 um apart
# against 0.6 um for wide metal (M5.f), and the TopMetal1 plates at least 1.88 um against 1.64 um (TM1.b).
GAP = 2.0
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text, what):
    """A capacitance (or a kit parameter) from a number with an optional SPICE suffix f, p, n, u or m."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)\s*", str(text))
    if isinstance(text, bool) or not match:
        raise CellError(f"{what} {text!r} is not a capacitance such as 100f, 1.5p or 2e-13")
    value = float(match.group(1)) * SUFFIXES[match.group(2)]
    if not math.isfinite(value):
        raise CellError(f"{what} {text!r} is not a finite number")
    if value <= 0:
        raise CellError(f"{what} {text!r} must be above zero")
    return value


def femtofarads_text(value):
    """A capacitance for cell names, in fF with p for the decimal point: 100f, 2p5f."""
    return f"{round(value * 1e15, 6):g}".replace(".", "p") + "f"


def unit_value(kit, side):
    """Capacitance in F of a square cap_cmim unit of side um, from the kit's area and perimeter densities."""
    area = farads(kit.rules["cmim_caspec"], "cmim_caspec")
    perimeter = farads(kit.rules["cmim_cpspec"], "cmim_cpspec")
    metres = side * 1e-6
    return area * metres * metres + perimeter * 4 * metres


def unit_side(kit, value, text=None):
    """The side in um, on the kit's grid, of the square unit nearest to value, with the value that it gives."""
    area = farads(kit.rules["cmim_caspec"], "cmim_caspec") * 1e-12  # F/um2
    perimeter = farads(kit.rules["cmim_cpspec"], "cmim_cpspec") * 1e-6  # F/um
    exact = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * value)) / (2 * area)
    grid = kit.rule("grid")
    side = round(round(exact / grid) * grid, 3)
    text = text or femtofarads_text(value)
    smallest = max(float(kit.rules["cmim_minLW"].rstrip("u")), math.sqrt(kit.rule("Mim_f")), kit.rule("TM1_a"))
    smallest = round(math.ceil(smallest / grid - 1e-9) * grid, 3)
    largest = round(math.floor(math.sqrt(kit.rule("Mim_g")) / grid + 1e-9) * grid, 3)
    if side < smallest:
        raise CellError(f"unit {text} needs a side of {exact:.3f} um, below the smallest unit side of {smallest:g} um "
                        f"({unit_value(kit, smallest) * 1e15:.2f} fF)")
    if side > largest:
        raise CellError(f"unit {text} needs a side of {exact:.3f} um, above the kit's largest cap_cmim of {largest:g} um (MIM.g)")
    drawn = unit_value(kit, side)
    ceiling = farads(kit.rules["cmim_maxC"], "cmim_maxC")
    if drawn > ceiling:
        raise CellError(f"unit {text} is above the kit's largest cap_cmim value of {ceiling * 1e12:g} pF")
    return side, drawn


def parse_ratio(ratio):
    text = str(ratio).strip()
    if not re.fullmatch(r"\d+\s*:\s*\d+", text):
        raise CellError(f"ratio {ratio!r} is not of the form A:B with whole numbers")
    try:
        first, second = (int(part) for part in text.split(":"))
    except ValueError:
        # int() refuses a text of more than 4300 digits
        raise CellError(f"ratio has a count of more than 4300 digits, above the bound of {MAX_SIDE_UNITS ** 2} units") from None
    if first == 0 or second == 0:
        raise CellError(f"ratio {ratio}: both counts must be at least 1")
    return first, second


def side_count(units):
    if isinstance(units, bool) or not isinstance(units, int):
        raise CellError(f"units {units!r} is not a whole number")
    if units < 1:
        raise CellError(f"units {units} must be at least 1")
    if units > MAX_SIDE_UNITS ** 2:
        raise CellError(f"units {units} is above the bound of {MAX_SIDE_UNITS ** 2} ({MAX_SIDE_UNITS} a side)")
    side = math.isqrt(units)
    if side * side != units:
        raise CellError(f"units {units} is not a square count such as 4, 9, 16 or 25")
    return side


def connected(tiles):
    """True if the tiles, (column, row) pairs, form one group through side-by-side neighbours."""
    tiles = set(tiles)
    if not tiles:
        return False
    start = next(iter(tiles))
    seen = {start}
    queue = [start]
    while queue:
        column, row = queue.pop()
        for step in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            neighbour = (column + step[0], row + step[1])
            if neighbour in tiles and neighbour not in seen:
                seen.add(neighbour)
                queue.append(neighbour)
    return len(seen) == len(tiles)


def orbits(side):
    """Tiles of a side x side grid in pairs that map onto each other under a half turn about the centre.

    The pairs are ordered by distance from the centre, then by angle, and grouped by distance; the centre
    tile of an odd grid is a pair of its own.
    """
    found = {}
    for column in range(side):
        for row in range(side):
            partner = (side - 1 - column, side - 1 - row)
            dx, dy = 2 * column - side + 1, 2 * row - side + 1
            key = frozenset({(column, row), partner})
            angle = math.atan2(dy, dx) % math.pi if (dx, dy) != (0, 0) else 0.0
            distance = dx * dx + dy * dy
            if key not in found or angle < found[key][1]:
                found[key] = (distance, angle)
    ordered = sorted(found, key=lambda key: found[key])
    return [list(group) for _, group in itertools.groupby(ordered, key=lambda key: found[key][0])]


def split(side, inner_count):
    """The inner set of a common-centroid split: whole distance groups from the centre, and the first choice
    of pairs from the next group that leaves both the inner and the outer set joined side by side."""
    everything = {(column, row) for column in range(side) for row in range(side)}
    chosen = set()
    for group in orbits(side):
        size = sum(len(orbit) for orbit in group)
        if len(chosen) + size <= inner_count:
            chosen.update(*group)
            if len(chosen) == inner_count:
                break
            continue
        wanted = (inner_count - len(chosen)) // 2
        for pairs in itertools.combinations(group, wanted):
            inner = chosen.union(*pairs)
            if connected(inner) and connected(everything - inner):
                return inner
        return None
    if connected(chosen) and connected(everything - chosen):
        return chosen
    return None


def arrangement(units, ratio=None, dummies=True):
    """Rows of roles, bottom row first, with a complete ring of dummies unless dummies is false: 'C' for one
    capacitor, 'C1' and 'C2' for two."""
    side = side_count(units)
    if ratio is None:
        core = [[SINGLE] * side for _ in range(side)]
    else:
        first, second = parse_ratio(ratio)
        problem = f"ratio {first}:{second} cannot form a common centroid on {units} units"
        if units * first % (first + second):
            raise CellError(f"{problem}: the two counts would not be whole")
        counts = {"C1": units * first // (first + second), "C2": units * second // (first + second)}
        parity = side % 2  # an odd grid's centre tile lies in the inner set, so its count is odd
        candidates = [role for role in sorted(counts, key=lambda role: (counts[role], role)) if counts[role] % 2 == parity]
        if not candidates:
            raise CellError(f"{problem}: on an even grid both counts ({counts['C1']} and {counts['C2']}) must be even")
        inner_role = candidates[0]
        outer_role = "C2" if inner_role == "C1" else "C1"
        inner = split(side, counts[inner_role])
        if inner is None:
            raise CellError(f"{problem}: the units of each capacitor cannot all be joined side by side")
        core = [[inner_role if (column, row) in inner else outer_role for column in range(side)] for row in range(side)]
    if not dummies:
        return core
    width = side + 2
    return [[DUMMY] * width] + [[DUMMY] + row + [DUMMY] for row in core] + [[DUMMY] * width]


def ports(rows):
    roles = {role for row in rows for role in row}
    ground = ["VSS"] if DUMMY in roles else []
    if SINGLE in roles:
        return ["TOP", "BOTTOM"] + ground
    return ["TOP1", "BOTTOM1", "TOP2", "BOTTOM2"] + ground


def plates(role):
    """The top and bottom plate nets of a unit of this role."""
    if role == DUMMY:
        return "VSS", "VSS"
    suffix = role[1:]
    return f"TOP{suffix}", f"BOTTOM{suffix}"


def netlist(name, rows, side, dev="cap_cmim"):
    """The subcircuit: one kit device line for each unit, top plate first, dummies with both plates on VSS."""
    size = f"w={side:g}u l={side:g}u"
    lines = [f".subckt {name} {' '.join(ports(rows))}"]
    serial = {}
    for row in rows:
        for role in row:
            serial[role] = serial.get(role, 0) + 1
            label = "DUMMY" if role == DUMMY else role
            top, bottom = plates(role)
            lines.append(f"X{label}_{serial[role]} {top} {bottom} {dev} {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def unit_geometry(kit, layout, cell, side):
    """MIM, bottom plate and top plate of the kit's cmim cell, read from the drawn cell."""
    def boxes(name):
        index = layout.find_layer(*kit.layer(name))
        return [] if index is None else [box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each())]

    mim, bottom, top, vias = boxes("MIM"), boxes("Metal5"), boxes("TopMetal1"), boxes("Vmim")
    origin = len(mim) == 1 and all(abs(a - b) < 1e-6 for a, b in zip((mim[0].left, mim[0].bottom, mim[0].right, mim[0].top), (0, 0, side, side)))
    if len(bottom) != 1 or len(top) != 1 or not vias or not origin:
        raise CellError("the kit's cmim cell is not drawn as expected (one MIM from the origin, one Metal5 and one TopMetal1 plate, Vmim)")
    if not bottom[0].contains(mim[0].p1) or not bottom[0].contains(mim[0].p2):
        raise CellError("the kit's cmim cell is not drawn as expected (Metal5 does not enclose the MIM)")
    return {"mim": mim[0], "bottom": bottom[0], "top": top[0]}


def widen_plate(kit, layout, unit, plate, side):
    """The top plate, widened to TM1_a inside the MIM where the kit's cell draws it narrower.

    Below a side of about 2.4 um the kit's cmim cell holds one Vmim column and draws a TopMetal1 plate 1.26 um
    wide, under the 1.64 um of TM1.a. A TopMetal1 square inside the MIM covers it; the smallest side is TM1_a so
    that the square never reaches past the MIM towards a neighbour.
    """
    least = kit.rule("TM1_a")
    if min(plate.width(), plate.height()) >= least - 1e-9:
        return plate
    grid = kit.rule("grid")
    inset = round(math.floor((side - least) / 2 / grid + 1e-9) * grid, 3)
    square = db.DBox(inset, inset, round(side - inset, 3), round(side - inset, 3))
    Drawing(kit, layout, unit).rect("TopMetal1", square.left, square.bottom, square.right, square.top)
    return plate + square


class Cap(Cell):
    """A square array of equal cap_cmim units, one capacitor or two in common centroid, in a complete ring of dummy
    units. Without dummies, as for a capacitor whose value alone matters, the array is the active units only."""

    def __init__(self, dev="cap_cmim", units=16, unit="100f", ratio=None, dummies=True, name=None, kit=None):
        if dev not in DEVICES:
            raise CellError(f"unknown device {dev}: the cap primitive draws {', '.join(DEVICES)}")
        if not isinstance(dummies, bool):
            raise CellError(f"dummies {dummies!r} is not true or false")
        rows = arrangement(units, ratio, dummies)
        kit = kit or Kit()
        asked = str(unit).strip()
        value = farads(unit, "unit")
        side, drawn = unit_side(kit, value, asked)
        pitch = round(side + GAP, 3)
        columns = len(rows[0])
        extent = round(columns * pitch - GAP + 2 * kit.rule("Mim_c"), 3)
        if extent > MAX_CELL_SIDE:
            raise CellError(f"units {units} of {asked} give a cell side of {extent:g} um, "
                            f"above the bound of {MAX_CELL_SIDE:g} um")
        counts = {}
        for row in rows:
            for role in row:
                counts[role] = counts.get(role, 0) + 1
        split_text = "" if ratio is None else "_" + "_".join(map(str, parse_ratio(ratio)))
        bare = "" if dummies else "_bare"
        name = check_name(name or f"{dev}_{units}{split_text}_{femtofarads_text(value)}{bare}")

        pieces = run_pcells(kit, {f"{name}_unit": (DEVICES[dev], {"w": f"{side:g}u", "l": f"{side:g}u"})})
        layout, top, draw, (unit,) = assemble(kit, pieces, name, [f"{name}_unit"])
        geometry = unit_geometry(kit, layout, unit, side)
        geometry["top"] = widen_plate(kit, layout, unit, geometry["top"], side)

        # units, every one with the same orientation
        for row_index, row in enumerate(rows):
            for column_index in range(columns):
                draw.place(unit, round(column_index * pitch, 3), round(row_index * pitch, 3))

        # plates joined between side-by-side units of one role
        bottom, plate = geometry["bottom"], geometry["top"]
        for row_index, row in enumerate(rows):
            for column_index, role in enumerate(row):
                for step in ((1, 0), (0, 1)):
                    other_column, other_row = column_index + step[0], row_index + step[1]
                    if other_row >= len(rows) or other_column >= columns or rows[other_row][other_column] != role:
                        continue
                    x, y = column_index * pitch, row_index * pitch
                    far_x, far_y = other_column * pitch, other_row * pitch
                    draw.rect("Metal5", x + bottom.left, y + bottom.bottom, far_x + bottom.right, far_y + bottom.top)
                    draw.rect("TopMetal1", x + plate.left, y + plate.bottom, far_x + plate.right, far_y + plate.top)
                    if role == DUMMY:
                        self._ties(draw, plate, step, x, y, side)

        # pins: a top plate, and the Metal5 beside the MIM of one unit of each capacitor
        pins = []
        for role in sorted({role for row in rows for role in row} - {DUMMY}):
            column_index, row_index = next((column, row) for row in range(len(rows)) for column in range(columns) if rows[row][column] == role)
            x, y = column_index * pitch, row_index * pitch
            top_net, bottom_net = plates(role)
            box = draw.pin("TopMetal1", top_net, x + plate.left, y + plate.bottom, x + plate.right, y + plate.top)
            pins.append(Pin(top_net, "TopMetal1", box, "inout"))
            box = draw.pin("Metal5", bottom_net, x + bottom.left, y, x, y + side)
            pins.append(Pin(bottom_net, "Metal5", box, "inout"))
        if dummies:
            box = draw.pin("Metal5", "VSS", bottom.left, 0, 0, side)
            pins.append(Pin("VSS", "Metal5", box, "supply"))
        pins.sort(key=lambda pin: ports(rows).index(pin.name))

        super().__init__(name, layout, netlist(name, rows, side, dev), pins)
        self.rows = rows
        self.counts = counts
        self.side = side
        self.pitch = pitch
        self.value = drawn
        self.capacitances = {role: count * drawn for role, count in counts.items() if role != DUMMY}
        self.report = [f"{name}: unit {dev} {side:g} x {side:g} um, {drawn * 1e15:.2f} fF (asked {asked})"]

    @staticmethod
    def _ties(draw, plate, step, x, y, side):
        """TopVia1 across the middle of the gap between two dummy units, outside the MIM, joining their plates."""
        kit = draw.kit
        size = kit.rule("TV1_a")
        spacing = kit.rule("TV1_b")
        enclosure = max(kit.rule("TV1_d"), kit.rule("TV1_c"))
        middle = side + GAP / 2
        if step == (1, 0):
            low, high = y + plate.bottom, y + plate.top
        else:
            low, high = x + plate.left, x + plate.right
        count = math.floor((high - low - 2 * enclosure + spacing) / (size + spacing) + 1e-9)
        start = (low + high) / 2 - (count * (size + spacing) - spacing) / 2
        grid = kit.rule("grid")
        for index in range(count):
            along = round(round((start + index * (size + spacing)) / grid) * grid, 3)
            if step == (1, 0):
                across = x + middle - size / 2
                draw.rect("TopVia1", across, along, across + size, along + size)
            else:
                across = y + middle - size / 2
                draw.rect("TopVia1", along, across, along + size, across + size)
