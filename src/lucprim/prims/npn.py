import math
import re

import klayout.db as db

from ..cell import Cell, CellError, Pin, check_name
from ..kit import Kit
from ..pcell import run_pcells
from ..layout import assemble
from .ring import draw_ring, tile_variant

DEVICES = ("npn13G2",)
DUMMY = "D"
TRACK_OFFSETS = {"C": {"Q1": 1.6, "Q2": 2.4}, "B": {"Q1": -1.6, "Q2": -2.4}, "E": {"Q1": -0.4, "Q2": 0.4}}
TRACK_WIDTH = 0.3
GRID_METAL_WIDTH = 0.28
TAP_CONTACT_PITCH = 0.5
RING_CLEARANCE = 1.0
RING_WIDTH = 1.0
BUS_WIDTH = 0.38  # below the 0.39 um at which the wide-metal spacing rule starts
BUS_PITCH = 0.88
BUS_CLEARANCE = 1.0
BUS_MIN_LENGTH = 1.0
# 100 x 100 places at the PCell's 5.8 x 6.21 um pitch, so a cell side of at most 0.64 mm
MAX_DEVICES = 10000


def parse_ratio(ratio):
    match = re.fullmatch(r"\s*(-?\d+)\s*:\s*(-?\d+)\s*", str(ratio))
    if not match:
        raise CellError(f"ratio {ratio!r} is not of the form M:N")
    try:
        first, second = int(match.group(1)), int(match.group(2))
    except ValueError:
        # int() refuses a text of more than 4300 digits
        raise CellError(f"ratio has a count of more than 4300 digits, above the bound of {MAX_DEVICES} devices") from None
    if first <= 0 or second <= 0:
        raise CellError(f"ratio {ratio}: both counts must be positive")
    return first, second


def pattern(ratio="1:8", centroid=True, units=1):
    """Rows of 'Q1', 'Q2' and 'D' (dummy), the outer ring all dummies."""
    first, second = parse_ratio(ratio)
    if isinstance(units, bool) or not isinstance(units, int) or units <= 0:
        raise CellError(f"units must be a positive count, not {units}")
    # the rows below are built in full, so a huge count must be refused before them
    total = (first + second) * units
    if total > MAX_DEVICES:
        raise CellError(f"ratio {first}:{second} with units {units} gives {total} devices in Q1 and Q2, more than {MAX_DEVICES}")
    if centroid:
        side = math.isqrt(first + second)
        if first != 1 or side * side != first + second or side % 2 == 0:
            raise CellError(f"ratio {ratio} cannot form a common centroid: use 1:8, 1:24 or 1:(k*k-1) for odd k")
        tiles = math.isqrt(units)
        if tiles * tiles != units:
            raise CellError(f"units {units} cannot tile the {side}x{side} centroid: give a square count such as 1, 4, 9 or 16")
        core = [["Q2"] * (side * tiles) for _ in range(side * tiles)]
        for row in range(tiles):
            for column in range(tiles):
                core[row * side + side // 2][column * side + side // 2] = "Q1"
    else:
        order = ["Q1"] * (first * units) + ["Q2"] * (second * units)
        columns = math.ceil(math.sqrt(len(order)))
        rows = math.ceil(len(order) / columns)
        order += [DUMMY] * (rows * columns - len(order))
        core = [order[row * columns:(row + 1) * columns] for row in range(rows)]
    width = len(core[0]) + 2
    return [[DUMMY] * width] + [[DUMMY] + row + [DUMMY] for row in core] + [[DUMMY] * width]


def terminal_net(terminal, role, tie):
    """The port that a terminal of a Q1 or Q2 unit is wired to."""
    if tie and terminal == "B":
        terminal = "C"
    return f"{terminal}{role[1]}"


def netlist(name, rows, tie, dev="npn13G2"):
    """The subcircuit: one instance line for each unit, dummies with every terminal on VSS."""
    ports = ["C1", "E1", "C2", "E2", "VSS"] if tie else ["C1", "B1", "E1", "C2", "B2", "E2", "VSS"]
    lines = [f".subckt {name} {' '.join(ports)}"]
    serial = {"Q1": 0, "Q2": 0, DUMMY: 0}
    for row in rows:
        for role in row:
            serial[role] += 1
            if role == DUMMY:
                lines.append(f"XD_{serial[role]} VSS VSS VSS VSS {dev} Nx=1")
            else:
                terminals = " ".join(terminal_net(terminal, role, tie) for terminal in ("C", "B", "E"))
                lines.append(f"X{role}_{serial[role]} {terminals} VSS {dev} Nx=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def unit_geometry(kit, layout, cell):
    """Terminal bars, emitter pad and substrate ring of the kit's npn13G2, read from the drawn cell."""
    def boxes(name, purpose="drawing"):
        index = layout.find_layer(*kit.layer(name, purpose))
        return [] if index is None else [shape.dbbox() for shape in cell.shapes(index).each()]

    metal1_pins = sorted(boxes("Metal1", "pin"), key=lambda box: box.center().y)
    emitter = [box for box in boxes("Metal2") if box.contains(db.DPoint(0, 0))]
    activ_index = layout.find_layer(*kit.layer("Activ"))
    ring = [polygon for polygon in db.Region(cell.begin_shapes_rec(activ_index)).merged().each() if polygon.holes() == 1]
    if len(metal1_pins) != 2 or len(emitter) != 1 or len(ring) != 1:
        raise CellError("the kit's npn13G2 cell is not drawn as expected (collector, base, emitter and substrate ring)")
    polygon = ring[0].to_dtype(layout.dbu)
    outer = polygon.bbox()
    hole = db.DPolygon([point for point in polygon.each_point_hole(0)]).bbox()
    return {"C": metal1_pins[1], "B": metal1_pins[0], "E": emitter[0], "outer": outer, "hole": hole}


class Npn(Cell):
    """An npn13G2 pair Q1:Q2 as unit devices, with a dummy ring, a substrate tap mesh and a guard ring."""

    def __init__(self, ratio="1:8", centroid=True, units=1, tie=False, dev="npn13G2", name=None, kit=None):
        if dev not in DEVICES:
            raise CellError(f"unknown device {dev}: the npn primitive draws {', '.join(DEVICES)}")
        rows = pattern(ratio, centroid, units)
        kit = kit or Kit()
        count = {key: sum(row.count(key) for row in rows) for key in ("Q1", "Q2", DUMMY)}
        name = check_name(name or f"npn_{count['Q1']}x{count['Q2']}" + ("_cb" if tie else "") + ("" if centroid else "_plain"))

        variants = {f"{name}_unit": (dev, {"Nx": 1, "le": "0.9u", "we": "0.07u"})}
        variants.update(tile_variant(kit, name, "ptap1", RING_WIDTH))
        pieces = run_pcells(kit, variants)
        layout, top, draw, (unit, tile) = assemble(kit, pieces, name, [f"{name}_unit", f"{name}_tap"])
        geometry = unit_geometry(kit, layout, unit)

        outer, hole = geometry["outer"], geometry["hole"]
        ring_width = hole.left - outer.left
        pitch_x = round(outer.width() - ring_width, 3)
        pitch_y = round(outer.height() - ring_width, 3)
        row_count, column_count = len(rows), len(rows[0])
        xs = [round((column - (column_count - 1) / 2) * pitch_x, 3) for column in range(column_count)]
        ys = [round((row - (row_count - 1) / 2) * pitch_y, 3) for row in range(row_count)]

        # units
        for row, y in zip(rows, ys):
            for x in xs:
                draw.place(unit, x, y)

        # substrate tap mesh on the shared unit rings
        line_ys = [ys[0] + (outer.bottom + hole.bottom) / 2] + [y + (outer.top + hole.top) / 2 for y in ys]
        line_xs = [xs[0] + (outer.left + hole.left) / 2] + [x + (outer.right + hole.right) / 2 for x in xs]
        mesh = (xs[0] + outer.left, ys[0] + outer.bottom, xs[-1] + outer.right, ys[-1] + outer.top)
        self._tap_mesh(draw, line_xs, line_ys, mesh, ring_width)

        # guard ring
        inner = (mesh[0] - RING_CLEARANCE, mesh[1] - RING_CLEARANCE, mesh[2] + RING_CLEARANCE, mesh[3] + RING_CLEARANCE)
        outer_ring = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
        ground = draw_ring(draw, tile, "ptap1", outer_ring, RING_WIDTH, "VSS")
        half = GRID_METAL_WIDTH / 2
        for y in line_ys:
            draw.rect("Metal1", inner[0] - RING_WIDTH / 2, y - half, inner[2] + RING_WIDTH / 2, y + half)
        for x in line_xs:
            draw.rect("Metal1", x - half, inner[1] - RING_WIDTH / 2, x + half, inner[3] + RING_WIDTH / 2)

        # terminals
        tracks = {}
        for row, y in zip(rows, ys):
            for role, x in zip(row, xs):
                if role == DUMMY:
                    self._tie_dummy(draw, geometry, x, y, line_ys)
                    continue
                for terminal in ("C", "B", "E"):
                    track_y = round(y + TRACK_OFFSETS[terminal][role], 3)
                    self._terminal(draw, geometry, terminal, x, y, track_y)
                    tracks.setdefault((terminal, role, track_y), []).append(x)

        # buses and pins
        nets = ["C1", "C2"] if tie else ["C1", "B1", "C2", "B2"]
        buses = {net: inner[0] - RING_WIDTH - BUS_CLEARANCE - BUS_WIDTH / 2 - index * BUS_PITCH for index, net in enumerate(nets)}
        buses.update({net: inner[2] + RING_WIDTH + BUS_CLEARANCE + BUS_WIDTH / 2 + index * BUS_PITCH for index, net in enumerate(["E1", "E2"])})
        spans = {}
        for (terminal, role, track_y), track_xs in tracks.items():
            net = terminal_net(terminal, role, tie)
            bus_x = round(buses[net], 3)
            low, high = min(track_xs + [bus_x]), max(track_xs + [bus_x])
            pad = draw.pad("Metal2", "Metal3")
            draw.rect("Metal3", low - pad, track_y - TRACK_WIDTH / 2, high + pad, track_y + TRACK_WIDTH / 2)
            draw.via("Metal3", "Metal4", bus_x, track_y)
            spans.setdefault(net, []).append(track_y)
        pins = []
        for net in nets + ["E1", "E2"]:
            x = round(buses[net], 3)
            pad = draw.pad("Metal3", "Metal4")
            low, high = min(spans[net]) - pad, max(spans[net]) + pad
            if high - low < BUS_MIN_LENGTH:
                middle = (low + high) / 2
                low, high = middle - BUS_MIN_LENGTH / 2, middle + BUS_MIN_LENGTH / 2
            draw.rect("Metal4", x - BUS_WIDTH / 2, low, x + BUS_WIDTH / 2, high)
            box = draw.pin("Metal4", net, x - BUS_WIDTH / 2, low, x + BUS_WIDTH / 2, high)
            pins.append(Pin(net, "Metal4", box, "inout"))
        pins.append(ground)

        super().__init__(name, layout, netlist(name, rows, tie, dev), pins)
        self.rows = rows
        self.counts = count
        self.pitch = (pitch_x, pitch_y)

    @staticmethod
    def _tap_mesh(draw, line_xs, line_ys, mesh, ring_width):
        kit = draw.kit
        size = kit.rule("Cnt_a")
        half = size / 2
        enclosure = kit.rule("Cnt_c")
        start = mesh[0] + enclosure + half
        for y in line_ys:
            x = start
            while x + half + enclosure <= mesh[2] + 1e-9:
                draw.rect("Cont", x - half, y - half, x + half, y + half)
                x = round(x + TAP_CONTACT_PITCH, 3)
        clear = ring_width / 2 + kit.rule("Cnt_b") + half
        for x in line_xs:
            for low, high in zip(line_ys, line_ys[1:]):
                y = low + clear
                while y <= high - clear + 1e-9:
                    draw.rect("Cont", x - half, y - half, x + half, y + half)
                    y = round(y + TAP_CONTACT_PITCH, 3)

    @staticmethod
    def _terminal(draw, geometry, terminal, x, y, track_y):
        if terminal == "E":
            draw.via("Metal2", "Metal3", x, track_y)
            return
        bar = geometry[terminal]
        via_y = y + bar.center().y
        draw.via("Metal1", "Metal2", x, via_y)
        half = draw.pad("Metal1", "Metal2")
        draw.rect("Metal2", x - half, min(via_y, track_y) - half, x + half, max(via_y, track_y) + half)
        draw.via("Metal2", "Metal3", x, track_y)

    @staticmethod
    def _tie_dummy(draw, geometry, x, y, line_ys):
        collector, base, emitter = geometry["C"], geometry["B"], geometry["E"]
        draw.rect("Metal2", x + emitter.left, y + base.bottom, x + emitter.right, y + collector.top)
        draw.via("Metal1", "Metal2", x, y + collector.center().y)
        draw.via("Metal1", "Metal2", x, y + base.center().y)
        above = min(line for line in line_ys if line > y)
        below = max(line for line in line_ys if line < y)
        half = draw.pad("Metal1", "Metal2")
        draw.rect("Metal1", x - half, y + collector.center().y, x + half, above)
        draw.rect("Metal1", x - half, below, x + half, y + base.center().y)
