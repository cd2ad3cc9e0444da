import re

import klayout.db as db

from ..cell import Cell, CellError, Pin, check_name
from ..kit import Kit
from ..grid import refuse_off_grid
from ..pcell import run_pcells
from ..layout import assemble
from .ring import draw_ring, tile_variant

DEVICES = {
    "sg13_lv_nmos": {"pcell": "nmos", "kind": "nmos", "bulk": "VSS", "tap": "ptap1"},
    "sg13_lv_pmos": {"pcell": "pmos", "kind": "pmos", "bulk": "VDD", "tap": "ntap1"},
}
DUMMY = "dummy"
MAX_UNITS = 64  # devices in one cell, dummies left out
MAX_DUMMIES = 8
# At these bounds a row holds 80 units. At the 10.98 um pitch of a 10 um gate the cell is 883 um long.
UNIT_GAP = 0.3
STRAP_CLEARANCE = 0.7  # from the PCell's gate end to the first strap's centre
STRAP_PITCH = 0.6
STRAP_WIDTH = 0.26
HEAD_WIDTH = 0.3
TRACK_CLEARANCE = 0.5
TRACK_WIDTH = 0.3  # below the 0.39 um at which the wide-metal spacing rule starts on Metal2
TRACK_PITCH = 0.56
JOIN_WIDTH = 0.3
DRAIN_JOIN_PITCH = 0.7
DRAIN_JOIN_PAD = 0.2
STRAP_MIN_LENGTH = 0.6  # keeps a one-gate strap above the Metal1 minimum area
STACK_PAD_WIDTH = 0.3
STACK_PAD_LENGTH = 0.5  # a via pad alone is below the Metal2 minimum area
RING_CLEARANCE = 1.0
RING_WIDTH = 1.0
IMPLANT_MARGIN = 0.3
TIE_OVERLAP = 0.5
NARROW_WIDTH = 0.3
NARROW_STEP = 0.01


def _microns(text):
    return float(str(text).strip().rstrip("u"))


def device(dev):
    if dev not in DEVICES:
        raise CellError(f"unknown device {dev}: use {' or '.join(DEVICES)}")
    return DEVICES[dev]


def parse_length(key, value):
    """A length in um from a number or a string such as '2u'."""
    match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)\s*(?:u|um)?", str(value).strip())
    if isinstance(value, bool) or not match:
        raise CellError(f"{key} {value!r} is not a length in um")
    return float(match.group(1))


def size(kit, dev, key, value):
    """A gate width or length in um, from a number or a string such as '2u', inside the kit's range."""
    number = parse_length(key, value)
    pcell = device(dev)["pcell"]
    low = _microns(kit.rules[f"{pcell}_min{key.upper()}"])
    high = _microns(kit.rules[f"{pcell}_max{key.upper()}"])
    if not low - 1e-9 <= number <= high + 1e-9:
        raise CellError(f"{key} {number:g} um is outside the kit's range for {dev} ({low:g} to {high:g} um)")
    refuse_off_grid(kit, key, number)
    # the kit's PCell draws a narrow finger without contacts unless it lies on a 10 nm step
    if key == "w" and number < NARROW_WIDTH and abs(number / NARROW_STEP - round(number / NARROW_STEP)) > 1e-6:
        raise CellError(f"{key} {number:g} um is not a multiple of {NARROW_STEP:g} um, which a finger narrower than {NARROW_WIDTH:g} um needs")
    return round(number, 3)


def count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise CellError(f"{name} {value!r} is not a whole number")
    if not low <= value <= high:
        raise CellError(f"{name} {value} is outside {low} to {high}")
    return value


def size_text(value):
    return f"{value:g}u"


def name_part(value):
    return f"{value:g}".replace(".", "p")


def unit_geometry(kit, layout, cell):
    """Activ outline, gate stripe and the two Metal1 bars of the kit's one-finger MOS cell."""
    def region(name):
        index = layout.find_layer(*kit.layer(name))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    activ = region("Activ").merged()
    gates = list(region("GatPoly").merged().each())
    bars = sorted({polygon.bbox() for polygon in region("Metal1").merged().each()}, key=lambda box: box.left)
    if activ.count() != 1 or len(gates) != 1 or len(bars) != 2:
        raise CellError("the kit's MOS cell is not drawn as expected (one Activ, one gate stripe, two Metal1 bars)")
    dbu = layout.dbu
    return {
        "activ": activ.bbox().to_dtype(dbu),
        "gate": gates[0].bbox().to_dtype(dbu),
        "source": bars[0].to_dtype(dbu),
        "drain": bars[1].to_dtype(dbu),
    }


class Row:
    """Where one row of units lies and which way its straps and tracks face."""

    def __init__(self, roles, bottom, facing):
        self.roles = roles
        self.bottom = bottom
        self.facing = facing  # +1: straps above and tracks below, -1: the reverse


def track_plan(rows, sources, drains):
    """Metal2 tracks from the top down, each a net and the rows it serves.

    One row has its source tracks nearest and its drain tracks below. Two rows share one source track
    between them, and each row has drain tracks of its own, since a drain bar of the upper row and one
    of the lower row can lie at the same x.
    """
    if rows == 1:
        return [(source, {0}) for source in sources] + [(drain, {0}) for drain in drains]
    return [(drain, {0}) for drain in drains] + [(sources[0], {0, 1})] + [(drain, {1}) for drain in drains[::-1]]


def draw_units(kit, name, dev, w, l, rows, nets, gate_order, sources, drains):
    """Rows of one-finger units with gate straps, Metal2 source and drain tracks, dummies tied to a tap ring.

    rows holds one or two lists of roles; nets maps a role to its (drain, gate, source) nets. sources is
    one net or a list of nets, each of which gets a source track. A source track on the bulk net carries
    no label and is joined to both sides of the ring. The second row, if any, is mirrored in y below the first.
    Returns the layout, the pins and the unit pitch.
    """
    info = device(dev)
    bulk = info["bulk"]
    sources = [sources] if isinstance(sources, str) else list(sources)
    if len(sources) != 1 and len(rows) != 1:
        raise CellError(f"separate source tracks ({', '.join(sources)}) need one row of units, not {len(rows)}")
    pieces = run_pcells(kit, {f"{name}_unit": (info["pcell"], {"w": size_text(w), "l": size_text(l), "ng": 1}),
                              **tile_variant(kit, name, info["tap"], RING_WIDTH)})
    layout, top, draw, (unit, tile) = assemble(kit, pieces, name, [f"{name}_unit", f"{name}_tap"])
    geometry = unit_geometry(kit, layout, unit)
    grid = draw.grid

    activ, gate = geometry["activ"], geometry["gate"]
    if abs(activ.bottom) > 1e-9 or abs(geometry["source"].bottom - geometry["drain"].bottom) > 1e-9:
        raise CellError("the kit's MOS cell is not drawn as expected (Activ from y = 0, bars of equal length)")
    # an even number of grid steps keeps the row's centre on the grid for any count of units
    pitch = grid.even_up(activ.width() + UNIT_GAP)
    plan = track_plan(len(rows), sources, drains)
    track_span = 2 * TRACK_CLEARANCE + TRACK_WIDTH + (len(plan) - 1) * TRACK_PITCH
    track_ys = [round(-(TRACK_CLEARANCE + TRACK_WIDTH / 2 + index * TRACK_PITCH), 3) for index in range(len(plan))]
    placed = [Row(rows[0], 0.0, 1)]
    if len(rows) == 2:
        placed.append(Row(rows[1], round(-track_span - activ.height(), 3), -1))
    elif len(rows) != 1:
        raise CellError("a MOS primitive has one or two rows")

    bars = {"S": [], "D": []}
    gates = []
    for row in placed:
        for column, role in enumerate(row.roles):
            x = grid.down(column * pitch)
            if row.facing > 0:
                draw.place(unit, x, row.bottom)
            else:
                draw.place(unit, x, row.bottom + activ.height(), mirror=True)
            # the gate's outer end and the bars' inner ends, as placed
            gate_end = row.bottom + gate.top if row.facing > 0 else row.bottom + activ.height() - gate.top
            bar_end = row.bottom + geometry["source"].bottom
            if row.facing < 0:
                bar_end = row.bottom + activ.height() - geometry["source"].bottom
            # a gate of an odd number of grid steps has its centre between grid points, so what is centred
            # on the gate (head, contact, strap ends) is centred on the grid point just left of it
            gate_x = grid.down(x + gate.center().x)
            gate_edges = (x + gate.left, x + gate.right)
            drain, gate_net, source = (None, None, None) if role == DUMMY else nets[role]
            gates.append((gate_net, gate_x, gate_end, row, gate_edges))
            for key, net in (("S", source), ("D", drain)):
                bar = geometry["source" if key == "S" else "drain"]
                bars[key].append((net, grid.down(x + bar.center().x), bar_end, row, x, (x + bar.left, x + bar.right)))

    active_xs = [x for net, x, *_ in bars["S"] + bars["D"] if net is not None]
    if not active_xs:
        raise CellError("a MOS primitive needs at least one unit that is not a dummy")

    # source and drain tracks
    pad = draw.pad("Metal1", "Metal2")
    track_low, track_high = min(active_xs) - pad, max(active_xs) + pad
    join_xs = {}
    if len(placed) == 2:
        # the upper and lower track of each drain meet on Metal3 beyond the tracks' ends, alternating sides
        for index, drain in enumerate(drains):
            step = (index // 2 + 1) * DRAIN_JOIN_PITCH
            join_xs[drain] = round(track_low - step if index % 2 == 0 else track_high + step, 3)
    pins = []
    labelled = set()
    for (net, served), y in zip(plan, track_ys):
        low = min(track_low, join_xs.get(net, track_low) - DRAIN_JOIN_PAD)
        high = max(track_high, join_xs.get(net, track_high) + DRAIN_JOIN_PAD)
        draw.rect("Metal2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        if net in labelled or net == bulk:
            continue
        labelled.add(net)
        box = draw.pin("Metal2", net, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        pins.append(Pin(net, "Metal2", box, "inout"))
    for net, x in join_xs.items():
        ys = [y for (track, _), y in zip(plan, track_ys) if track == net]
        for y in ys:
            draw.via("Metal2", "Metal3", x, y)
        draw.rect("Metal3", x - JOIN_WIDTH / 2, min(ys), x + JOIN_WIDTH / 2, max(ys))
    for net, x, edge, row, _, (left, right) in bars["S"] + bars["D"]:
        if net is None:
            continue
        row_index = placed.index(row)
        y = next(y for (track, served), y in zip(plan, track_ys) if track == net and row_index in served)
        draw.rect("Metal1", left, min(edge, y), right, max(edge, y))
        draw.via("Metal1", "Metal2", x, y)

    # gate heads and straps
    strap_ys = {}
    for row in placed:
        edge = row.bottom + activ.height() if row.facing > 0 else row.bottom
        reach = gate.top - activ.height()
        for index, net in enumerate(gate_order):
            strap_ys[(net, id(row))] = round(edge + row.facing * (reach + STRAP_CLEARANCE + index * STRAP_PITCH), 3)
        strap_ys[(None, id(row))] = strap_ys[(gate_order[0], id(row))]
    contact = kit.rule("Cnt_a") / 2
    for net, x, end, row, (left, right) in gates:
        y = strap_ys[(net, id(row))]
        draw.rect("GatPoly", left, end, right, y)
        draw.rect("GatPoly", min(left, x - HEAD_WIDTH / 2), y - HEAD_WIDTH / 2, max(right, x + HEAD_WIDTH / 2), y + HEAD_WIDTH / 2)
        draw.rect("Cont", x - contact, y - contact, x + contact, y + contact)
        if net is None:
            draw.rect("Metal1", x - STRAP_WIDTH / 2, y - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2, y + STRAP_WIDTH / 2)
    joins = {}
    if len(placed) == 2:
        for net in gate_order:
            joins[net] = min(x for gate_net, x, _, row, _ in gates if gate_net == net and row is placed[0])
    strap_boxes = {}
    for (net, key), y in strap_ys.items():
        xs = [x for gate_net, x, _, row, _ in gates if gate_net == net and id(row) == key]
        if net is None or not xs:
            continue
        xs.append(joins.get(net, xs[0]))
        low, high = min(xs) - STRAP_WIDTH / 2, max(xs) + STRAP_WIDTH / 2
        if high - low < STRAP_MIN_LENGTH:
            low, high = grid.span((low + high) / 2, STRAP_MIN_LENGTH)
        strap_boxes[(net, key)] = draw.rect("Metal1", low, y - STRAP_WIDTH / 2, high, y + STRAP_WIDTH / 2)
    for net in gate_order:
        box = strap_boxes[(net, id(placed[0]))]
        box = draw.pin("Metal1", net, box.left, box.bottom, box.right, box.top)
        pins.append(Pin(net, "Metal1", box, "input"))

    # gate joins between the two rows, on Metal3 over the tracks
    for net, x in joins.items():
        upper, lower = strap_ys[(net, id(placed[0]))], strap_ys[(net, id(placed[1]))]
        for y in (upper, lower):
            draw.stack("Metal1", "Metal3", x, y)
            draw.rect("Metal2", x - STACK_PAD_WIDTH / 2, y - STACK_PAD_LENGTH / 2, x + STACK_PAD_WIDTH / 2, y + STACK_PAD_LENGTH / 2)
        draw.rect("Metal3", x - JOIN_WIDTH / 2, lower, x + JOIN_WIDTH / 2, upper)

    # implants and well
    inside = top.dbbox()
    if info["kind"] == "pmos":
        draw.rect("pSD", *_grown(inside, IMPLANT_MARGIN))

    # tap ring and dummy ties
    inner = _grown(inside, RING_CLEARANCE)
    outer = _grown(db.DBox(*inner), RING_WIDTH)
    ring_pin = draw_ring(draw, tile, info["tap"], outer, RING_WIDTH, bulk)
    if info["kind"] == "pmos":
        draw.rect("NWell", *_grown(db.DBox(*outer), kit.rule("NW_e")))
    for net, x, end, row, _ in gates:
        if net is None:
            y = strap_ys[(None, id(row))]
            ring_edge = inner[3] + TIE_OVERLAP if row.facing > 0 else inner[1] - TIE_OVERLAP
            draw.rect("Metal1", x - STRAP_WIDTH / 2, y, x + STRAP_WIDTH / 2, ring_edge)
    for row in placed:
        dummy_bars = [(edges, unit_x) for net, _, _, bar_row, unit_x, edges in bars["S"] + bars["D"] if net is None and bar_row is row]
        if not dummy_bars:
            continue
        low, high = grid.span(row.bottom + activ.height() / 2, STRAP_WIDTH)
        active_units = [unit_x for net, _, _, bar_row, unit_x, _ in bars["S"] if net is not None and bar_row is row]
        left = [edges[1] for edges, unit_x in dummy_bars if unit_x < min(active_units)]
        right = [edges[0] for edges, unit_x in dummy_bars if unit_x > max(active_units)]
        if left:
            draw.rect("Metal1", inner[0] - TIE_OVERLAP, low, max(left), high)
        if right:
            draw.rect("Metal1", min(right), low, inner[2] + TIE_OVERLAP, high)

    # source track on the bulk net, through a via onto each side of the ring
    for (net, _), y in zip(plan, track_ys):
        if net != bulk:
            continue
        left, right = round(inner[0] - RING_WIDTH / 2, 3), round(inner[2] + RING_WIDTH / 2, 3)
        draw.rect("Metal2", left - pad, y - TRACK_WIDTH / 2, right + pad, y + TRACK_WIDTH / 2)
        for x in (left, right):
            draw.via("Metal1", "Metal2", x, y)
    pins.append(ring_pin)
    return layout, pins, pitch


def _grown(box, margin):
    return (round(box.left - margin, 3), round(box.bottom - margin, 3), round(box.right + margin, 3), round(box.top + margin, 3))


def netlist(name, ports, rows, nets, bulk, dev, w, l):
    """The subcircuit: one kit device line for each unit, numbered within its role, dummies with every terminal on bulk."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    serial = {}
    for row in rows:
        for role in row:
            serial[role] = serial.get(role, 0) + 1
            if role == DUMMY:
                instance, (drain, gate, source) = f"DUMMY_{serial[role]}", (bulk, bulk, bulk)
            else:
                instance, (drain, gate, source) = f"{role}_{serial[role]}", nets[role]
            lines.append(f"X{instance} {drain} {gate} {source} {bulk} {dev} w={size_text(w)} l={size_text(l)} ng=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


class Mos(Cell):
    """One MOS device of equal unit fingers in a row, with drain D, gate G and source S."""

    def __init__(self, dev="sg13_lv_pmos", w=10, l=2, fingers=4, dummies=1, name=None, kit=None):
        info = device(dev)
        kit = kit or Kit()
        w = size(kit, dev, "w", w)
        l = size(kit, dev, "l", l)
        fingers = count("fingers", fingers, 1, MAX_UNITS)
        dummies = count("dummies", dummies, 0, MAX_DUMMIES)
        roles = [DUMMY] * dummies + ["M"] * fingers + [DUMMY] * dummies
        name = check_name(name or f"mos_{info['kind']}_{fingers}_w{name_part(w)}_l{name_part(l)}")
        bulk = info["bulk"]
        nets = {"M": ("D", "G", "S")}
        layout, pins, pitch = draw_units(kit, name, dev, w, l, [roles], nets, ["G"], "S", ["D"])
        spice = netlist(name, ["D", "G", "S", bulk], [roles], nets, bulk, dev, w, l)
        super().__init__(name, layout, spice, pins)
        self.roles = roles
        self.fingers = fingers
        self.pitch = pitch
