import argparse
import sys
from dataclasses import dataclass

from lucprim import Cap, CellError, Kit, KitError, Mirror, Mos, Pair, PCellError, Ring
from lucprim.layout import Block


@dataclass(frozen=True)
class Amplifier:
    """Unit sizes in um; the Miller capacitor is given by its unit count and unit value."""
    input_units: int
    input_w: float
    input_l: float
    load_units: int
    load_w: float
    load_l: float
    tail_units: int
    sink_units: int
    null_w: float
    null_l: float
    bias_w: float = 1.0
    bias_l: float = 8.0
    drive_units: int = 4
    drive_w: float = 10.0
    drive_l: float = 2.0
    start_w: float = 0.3
    start_l: float = 1.0
    cap_units: int = 9
    cap_unit: str = "938.87f"


AMPLIFIERS = {
    "ota_a1": Amplifier(input_units=8, input_w=8, input_l=10, load_units=4, load_w=10, load_l=5,
                        tail_units=4, sink_units=5, null_w=1, null_l=1.5),
    "ota_a2": Amplifier(input_units=2, input_w=8, input_l=10, load_units=2, load_w=6.25, load_l=5,
                        tail_units=1, sink_units=4, null_w=1.5, null_l=1),
}
PORTS = ("INP", "INN", "OUT", "NB", "START", "VDD", "VSS")

GRID = 0.005
GAP = 3.0  # between the boxes of two pieces
WIRE = 0.3  # Metal2 and Metal3 wires, below the 0.39 um at which the wide-metal spacing rules start
LANE = 1.0  # least distance between the centres of two Metal3 wires that run beside each other
BUS_PITCH = 0.8
BUS_MARGIN = 1.6  # from the NMOS pieces' box and from the PMOS pieces' box to the nearest bus
GUARD_MARGIN = 1.5
GUARD_WIDTH = 1.0
STACK_PAD = (0.3, 0.5)  # Metal2 under a via stack on a strap, since a via pad alone is below the minimum area
PLATE_WIRE = 2.0  # TopMetal1 from the Miller capacitor's top plate, above TM1.a
ISLAND = 0.5  # half side of the Metal5 landing of the top plate, beside the array
LANDING_OFFSET = 2.5  # from the array's Metal5 edge to the top-plate landing
VIA_DROP = 1.5  # from the TopVia1 down to the Via4 in the same landing, so that the two are not stacked
PATCH = 0.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


class Lanes:
    """Vertical Metal3 wires already drawn or planned, and the primitives' own Metal3, which a new wire
    must keep LANE away from where their heights overlap."""

    def __init__(self, blocked):
        self.taken = list(blocked)

    def free(self, x, low, high):
        for left, bottom, right, top in self.taken:
            if bottom <= high + LANE and top >= low - LANE and left - LANE < x < right + LANE:
                return False
        return True

    def take(self, x, low, high):
        self.taken.append((x, min(low, high), x, max(low, high)))

    def choose(self, span, low, high, prefer=None):
        """The free x nearest to prefer within span, on the grid and half a lane inside its ends."""
        left, right = span[0] + LANE / 2, span[1] - LANE / 2
        start = snap(prefer if prefer is not None else (left + right) / 2)
        steps = int((right - left) / GRID) + 1
        for step in range(steps):
            for x in (snap(start + step * GRID), snap(start - step * GRID)):
                if left <= x <= right and self.free(x, min(low, high), max(low, high)):
                    self.take(x, low, high)
                    return x
        raise CellError(f"no free Metal3 lane between x = {span[0]:g} and {span[1]:g} um from y = {low:g} to {high:g} um")


def metal3_boxes(placed, kit):
    """Metal3 shapes of a placed piece, in the block's coordinates."""
    layout, top = placed.cell.layout, placed.cell.top
    index = layout.find_layer(*kit.layer("Metal3"))
    if index is None:
        return []
    boxes = []
    for shape in top.begin_shapes_rec(index).each():
        box = shape.shape().bbox().transformed(shape.trans()).to_dtype(layout.dbu)
        boxes.append((box.left + placed.x, box.bottom + placed.y, box.right + placed.x, box.top + placed.y))
    return boxes


def gate_join(piece, pin, kit):
    """The Metal3 join between the upper and the lower strap of one gate net of a two-row pair: the one
    Metal3 shape that ends on that net's upper strap."""
    strap = piece.pin(pin).box
    level = centre(strap)[1]
    joins = [box for box in metal3_boxes(piece, kit) if box[3] - box[1] > 2 * LANE and abs(box[3] - level) < 0.01
             and strap[0] <= (box[0] + box[2]) / 2 <= strap[2]]
    if len(joins) != 1:
        raise CellError(f"{piece.cell.name}: {len(joins)} Metal3 joins end on the {pin} strap, not one")
    return joins[0]


def pieces(name, amplifier, kit):
    a = amplifier
    return {
        "pair": Pair(dev="sg13_lv_nmos", w=a.input_w, l=a.input_l, fingers=a.input_units, style="quad",
                     name=f"{name}_pair", kit=kit),
        "bias": Mirror(dev="sg13_lv_nmos", w=a.bias_w, l=a.bias_l, ratio=f"{a.tail_units}:{a.sink_units}",
                       name=f"{name}_bias", kit=kit),
        "load": Pair(dev="sg13_lv_pmos", w=a.load_w, l=a.load_l, fingers=a.load_units, style="quad",
                     name=f"{name}_load", kit=kit),
        "drive": Mos(dev="sg13_lv_pmos", w=a.drive_w, l=a.drive_l, fingers=a.drive_units, name=f"{name}_drive", kit=kit),
        "start": Mos(dev="sg13_lv_pmos", w=a.start_w, l=a.start_l, fingers=1, name=f"{name}_start", kit=kit),
        "null": Mos(dev="sg13_lv_pmos", w=a.null_w, l=a.null_l, fingers=1, name=f"{name}_null", kit=kit),
        "cap": Cap(units=a.cap_units, unit=a.cap_unit, dummies=False, name=f"{name}_cc", kit=kit),
    }


def width(cell):
    left, _, right, _ = cell.bbox()
    return right - left


def height(cell):
    _, bottom, _, top = cell.bbox()
    return top - bottom


def ring_centre(piece):
    """The centre lines of a placed piece's own tap ring: left and right x, bottom and top y. The ring's pin
    lies on its bottom side, and the piece's box is the ring grown alike on every side."""
    growth = snap(piece.pin(piece.cell.pins[-1].name).box[1] - piece.box[1])
    half = GUARD_WIDTH / 2
    left, bottom, right, top = piece.box
    return snap(left + growth + half), snap(bottom + growth + half), snap(right - growth - half), snap(top - growth - half)


def patch(draw, layer, x, y):
    """A square of metal under a lone via pad, which is below the minimum area by itself."""
    draw.rect(layer, snap(x - PATCH / 2), snap(y - PATCH / 2), snap(x + PATCH / 2), snap(y + PATCH / 2))


def put(block, cell, left, bottom):
    """Places a cell so that its box starts at (left, bottom)."""
    x1, y1, _, _ = cell.bbox()
    return block.place(cell, snap(left - x1), snap(bottom - y1))


def build(name, amplifier, kit=None):
    kit = kit or Kit()
    parts = pieces(name, amplifier, kit)
    block = Block(name, kit)
    draw = block.draw

    # NMOS pieces: the pair at the bottom, the bias row centred above it
    pair = put(block, parts["pair"], 0, 0)
    bias = put(block, parts["bias"], snap((width(parts["pair"]) - width(parts["bias"])) / 2), pair.box[3] + GAP)

    # buses between the NMOS and the PMOS pieces, from the bottom up
    bus_names = ("TAIL", "D1", "X", "OUT")
    bus_y = {net: snap(bias.box[3] + BUS_MARGIN + index * BUS_PITCH) for index, net in enumerate(bus_names)}
    band_bottom = snap(bus_y[bus_names[-1]] + BUS_MARGIN)

    # PMOS pieces in one row, tops aligned so that one Metal2 strap runs over all their tap rings
    band_top = snap(band_bottom + max(height(parts[key]) for key in ("load", "drive", "start", "null")))
    left = 0.0
    placed = {"pair": pair, "bias": bias}
    for key in ("load", "drive", "start", "null"):
        placed[key] = put(block, parts[key], left, band_top - height(parts[key]))
        left = snap(placed[key].box[2] + GAP)

    # Miller capacitor over the pieces; the OUT bus runs through the middle of its middle row of units,
    # where Metal5 joins the bottom plates of neighbouring units
    cap_cell = parts["cap"]
    side, pitch = cap_cell.side, cap_cell.pitch
    rows = len(cap_cell.rows)
    middle_row = rows // 2
    content_right = max(piece.box[2] for piece in placed.values())
    cap_x = snap((content_right - (rows * pitch - (pitch - side))) / 2)
    cap_y = snap(bus_y["OUT"] - middle_row * pitch - side / 2)
    cap = block.place(cap_cell, cap_x, cap_y)
    out_x = snap(cap_x + side + (pitch - side) / 2)

    blocked = [box for piece in placed.values() for box in metal3_boxes(piece, kit)]
    lanes = Lanes(blocked)
    lanes.take(out_x, bus_y["OUT"] - LANE, bus_y["OUT"] + LANE)

    spans = {net: [] for net in bus_names}

    def drop_from_track(piece, pin, net, prefer=None):
        box = placed[piece].pin(pin).box
        y = centre(box)[1]
        x = lanes.choose((box[0], box[2]), y, bus_y[net], prefer)
        draw.via("Metal2", "Metal3", x, y)
        block.wire("Metal3", WIRE, [(x, y), (x, bus_y[net])])
        draw.via("Metal2", "Metal3", x, bus_y[net])
        spans[net].append(x)

    def stack_on_strap(x, y):
        draw.stack("Metal1", "Metal3", x, y)
        draw.rect("Metal2", snap(x - STACK_PAD[0] / 2), snap(y - STACK_PAD[1] / 2), snap(x + STACK_PAD[0] / 2), snap(y + STACK_PAD[1] / 2))

    def drop_from_strap(piece, pin, net):
        box = placed[piece].pin(pin).box
        y = centre(box)[1]
        x = lanes.choose((box[0], box[2]), y, bus_y[net])
        stack_on_strap(x, y)
        block.wire("Metal3", WIRE, [(x, y), (x, bus_y[net])])
        draw.via("Metal2", "Metal3", x, bus_y[net])
        spans[net].append(x)

    # tail, first-stage outputs and second-stage output, each to its bus
    drop_from_track("pair", "S", "TAIL")
    drop_from_track("bias", "D0", "TAIL")
    drop_from_track("pair", "DA", "D1")
    drop_from_track("load", "DA", "D1")
    drop_from_track("pair", "DB", "X")
    drop_from_track("load", "DB", "X")
    drop_from_strap("drive", "G", "X")
    drop_from_track("start", "D", "X")
    drop_from_track("null", "D", "X")
    drop_from_track("bias", "D1", "OUT")
    drop_from_track("drive", "D", "OUT")

    # the load's gates join its diode's drain where the gate joins cross the upper DA track
    load = placed["load"]
    load_da = centre(load.pin("DA").box)[1]
    for pin in ("GA", "GB"):
        draw.via("Metal2", "Metal3", centre(gate_join(load, pin, kit))[0], load_da)

    # Miller capacitor: bottom plate on OUT through a stack in a gap between units
    draw.stack("Metal2", "Metal5", out_x, bus_y["OUT"])
    patch(draw, "Metal3", out_x, bus_y["OUT"])
    patch(draw, "Metal4", out_x, bus_y["OUT"])
    spans["OUT"].append(out_x)

    # buses
    for net in bus_names:
        xs = spans[net]
        pad = draw.pad("Metal2", "Metal3")
        draw.rect("Metal2", snap(min(xs) - pad), snap(bus_y[net] - WIRE / 2), snap(max(xs) + pad), snap(bus_y[net] + WIRE / 2))

    # top plate: TopMetal1 from the top right unit to a landing beside the array, then down to the null device
    top_row = rows - 1
    plate_y = snap(cap_y + top_row * pitch + side / 2)
    array_right = cap.box[2]
    landing_x = snap(array_right + LANDING_OFFSET)
    plate_left = snap(cap_x + (rows - 1) * pitch + side / 2)
    draw.rect("TopMetal1", plate_left, snap(plate_y - PLATE_WIRE / 2), snap(landing_x + PLATE_WIRE / 2), snap(plate_y + PLATE_WIRE / 2))
    via_size = kit.rule("TV1_a")
    draw.rect("TopVia1", snap(landing_x - via_size / 2), snap(plate_y - via_size / 2), snap(landing_x + via_size / 2), snap(plate_y + via_size / 2))
    lower_y = snap(plate_y - VIA_DROP)
    draw.rect("Metal5", snap(landing_x - ISLAND), snap(lower_y - ISLAND), snap(landing_x + ISLAND), snap(plate_y + ISLAND))
    draw.stack("Metal3", "Metal5", landing_x, lower_y)
    patch(draw, "Metal4", landing_x, lower_y)
    null_source = placed["null"].pin("S").box
    null_y = centre(null_source)[1]
    draw.rect("Metal2", null_source[2], null_source[1], snap(landing_x + WIRE / 2), null_source[3])
    draw.via("Metal2", "Metal3", landing_x, null_y)
    block.wire("Metal3", WIRE, [(landing_x, lower_y), (landing_x, null_y)])

    # content and guard ring
    content = [piece.box for piece in block.placed] + [(landing_x - ISLAND, lower_y - ISLAND, landing_x + PLATE_WIRE / 2, plate_y + PLATE_WIRE / 2)]
    inner = (snap(min(box[0] for box in content) - GUARD_MARGIN), snap(min(box[1] for box in content) - GUARD_MARGIN),
             snap(max(box[2] for box in content) + GUARD_MARGIN), snap(max(box[3] for box in content) + GUARD_MARGIN))
    guard = block.place(Ring(net="VSS", box=inner, width=GUARD_WIDTH, name=f"{name}_guard", kit=kit), 0, 0)
    edge = guard.box
    ring_left = snap(inner[0] - GUARD_WIDTH / 2)
    ring_right = snap(inner[2] + GUARD_WIDTH / 2)

    # supplies: each source track onto its own tap ring
    for piece in ("load", "drive", "start", "bias"):
        source = placed[piece].pin("S").box
        tap_x = ring_centre(placed[piece])[0]
        draw.rect("Metal2", snap(tap_x - WIRE), source[1], source[0], source[3])
        draw.via("Metal1", "Metal2", tap_x, centre(source)[1])

    # VDD: one Metal2 strap over the top sides of the PMOS tap rings, out to the left edge
    pmos = [placed[key] for key in ("load", "drive", "start", "null")]
    vdd_y = ring_centre(pmos[0])[3]
    if any(ring_centre(piece)[3] != vdd_y for piece in pmos):
        raise CellError(f"{name}: the PMOS pieces' tap rings do not share a top side")
    vdd_xs = [centre(piece.box)[0] for piece in pmos]
    draw.rect("Metal2", edge[0], snap(vdd_y - WIRE / 2), snap(max(vdd_xs) + WIRE), snap(vdd_y + WIRE / 2))
    for x in vdd_xs:
        draw.via("Metal1", "Metal2", x, vdd_y)

    # VSS: the bias row's source track runs on to the guard ring; the pair's ring has a strap of its own
    bias_source = placed["bias"].pin("S").box
    draw.rect("Metal2", snap(ring_left - WIRE), bias_source[1], snap(bias.box[0] + GUARD_WIDTH), bias_source[3])
    draw.via("Metal1", "Metal2", ring_left, centre(bias_source)[1])
    pair_strap_y = snap(pair.box[1] + GAP)
    pair_ring_x = ring_centre(pair)[0]
    draw.rect("Metal2", snap(ring_left - WIRE), snap(pair_strap_y - WIRE / 2), snap(pair_ring_x + WIRE), snap(pair_strap_y + WIRE / 2))
    draw.via("Metal1", "Metal2", ring_left, pair_strap_y)
    draw.via("Metal1", "Metal2", pair_ring_x, pair_strap_y)
    null_gate = placed["null"].pin("G").box
    gate_x, gate_y = centre(null_gate)
    draw.via("Metal1", "Metal2", gate_x, gate_y)
    draw.rect("Metal2", gate_x, snap(gate_y - WIRE / 2), snap(ring_right + WIRE), snap(gate_y + WIRE / 2))
    draw.via("Metal1", "Metal2", ring_right, gate_y)

    # ports
    ports = {}
    nb = placed["bias"].pin("G").box
    nb_x = snap(nb[0] + 0.2)
    nb_y = centre(nb)[1]
    draw.via("Metal1", "Metal2", nb_x, nb_y)
    draw.rect("Metal2", edge[0], snap(nb_y - WIRE / 2), nb_x, snap(nb_y + WIRE / 2))
    ports["NB"] = block.port("Metal2", "NB", (edge[0], snap(nb_y - WIRE / 2), snap(edge[0] + 1.0), snap(nb_y + WIRE / 2)), "input")
    ports["VDD"] = block.port("Metal2", "VDD", (edge[0], snap(vdd_y - WIRE / 2), snap(edge[0] + 1.0), snap(vdd_y + WIRE / 2)), "supply")
    out_y = bus_y["OUT"]
    draw.rect("Metal2", snap(max(spans["OUT"]) - 0.2), snap(out_y - WIRE / 2), edge[2], snap(out_y + WIRE / 2))
    ports["OUT"] = block.port("Metal2", "OUT", (snap(edge[2] - 1.0), snap(out_y - WIRE / 2), edge[2], snap(out_y + WIRE / 2)), "output")
    start_gate = placed["start"].pin("G").box
    start_x = centre(start_gate)[0]
    start_y = centre(start_gate)[1]
    stack_on_strap(start_x, start_y)
    block.wire("Metal3", WIRE, [(start_x, start_y), (start_x, snap(edge[3] - WIRE / 2))])
    ports["START"] = block.port("Metal3", "START", (snap(start_x - WIRE / 2), snap(edge[3] - 1.0), snap(start_x + WIRE / 2), edge[3]), "input")
    # the guard ring's implant reaches past its Metal1, so the pin lies on the ring's outer metal edge
    ring_outer = snap(inner[1] - GUARD_WIDTH)
    ports["VSS"] = block.port("Metal1", "VSS", (snap(inner[0] + 2.0), ring_outer, snap(inner[0] + 3.0), inner[1]), "supply")

    # inputs: from the lower gate joins of the pair down, side by side through the guard ring
    lower = {}
    for pin in ("GA", "GB"):
        join = gate_join(pair, pin, kit)
        lower[pin] = (centre(join)[0], join[1])
    jog_y = snap(pair.box[1] - GUARD_MARGIN / 2)
    middle = snap((lower["GA"][0] + lower["GB"][0]) / 2)
    for pin, net, side in (("GA", "INN", -1), ("GB", "INP", 1)):
        x, y = lower[pin]
        x_edge = snap(middle + side * LANE / 2)
        draw.via("Metal2", "Metal3", x, jog_y)
        block.wire("Metal3", WIRE, [(x, y), (x, jog_y)])
        block.wire("Metal2", WIRE, [(x, jog_y), (x_edge, jog_y)])
        draw.via("Metal2", "Metal3", x_edge, jog_y)
        block.wire("Metal3", WIRE, [(x_edge, jog_y), (x_edge, snap(edge[1] + WIRE / 2))])
        ports[net] = block.port("Metal3", net, (snap(x_edge - WIRE / 2), edge[1], snap(x_edge + WIRE / 2), snap(edge[1] + 1.0)), "input")

    return block.cell(netlist(name, parts), [ports[port] for port in PORTS])


def netlist(name, parts):
    """The block as instances of its pieces, in the ports' order of each piece."""
    instances = [
        ("pair", "D1 X INN INP TAIL VSS"),
        ("load", "D1 X D1 D1 VDD VDD"),
        ("bias", "TAIL OUT NB VSS VSS"),
        ("drive", "OUT X VDD VDD"),
        ("start", "X START VDD VDD"),
        ("null", "X VSS Z VDD"),
        ("cap", "Z OUT"),
    ]
    text = "".join(parts[key].spice for key, _ in instances)
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [f"X{key} {nets} {parts[key].name}" for key, nets in instances]
    lines.append(f".ends {name}")
    return text + "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the bandgap's amplifier cells")
    parser.add_argument("cells", nargs="*", default=sorted(AMPLIFIERS), help="cells to draw (default: all)")
    parser.add_argument("--out", default="build", help="output folder (default build)")
    arguments = parser.parse_args(argv)
    try:
        kit = Kit()
        for name in arguments.cells:
            if name not in AMPLIFIERS:
                raise CellError(f"unknown cell {name}: use {', '.join(sorted(AMPLIFIERS))}")
            cell = build(name, AMPLIFIERS[name], kit)
            print(" ".join(str(path) for path in cell.write(arguments.out)))
    except (CellError, KitError, PCellError) as error:
        print(f"layout.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
