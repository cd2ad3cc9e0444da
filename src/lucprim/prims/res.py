import itertools
import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from ..cell import Cell, CellError, Pin, check_name
from ..grid import refuse_off_grid
from ..kit import Kit
from ..pcell import run_pcells
from .mos import name_part, parse_length, size as mos_size, size_text
from ..layout import assemble
from .ring import draw_ring, tile_variant

DEVICES = {"rppd": {"pcell": "rppd", "suffix": "G2"}}
SWITCH = "sg13_lv_nmos"
SWITCH_LENGTH = 0.3
# On-resistance times width of sg13_lv_nmos at L = 0.3 um with the corner's supply on the gate and the source
# at VSS. designs/res/switch_ron.sp gives 1.08, 1.13 and 1.43 kOhm um at slow_cold_low, tt and fast_hot_high.
SWITCH_RON_WIDTH = 1.5e3
SWITCH_SHARE = 0.005  # switch on-resistance over its trim resistor, half the bank's 1 % limit
MAX_SWITCH_WIDTH = 10.0
MAX_RESISTORS = 8
MAX_UNITS = 480  # units in the bank, dummies and trim resistors included
MAX_TRIM = 5
MAX_WIDTH = 10.0
MAX_LENGTH = 400.0
MAX_SIDE = 1000.0
STEP_RANGE = (0.001, 0.1)
STEP_SPREAD = (0.7, 1.4)  # every code step within these multiples of the mean step
UNIT_GAP = 1.0
MIN_PITCH = 2.0  # leaves room for a switch between two unit stubs
STUB_WIDTH = 0.26
TRACK_CLEARANCE = 0.5
TRACK_WIDTH = 0.3  # below the 0.39 um at which the wide-metal spacing rule starts on Metal2
TRACK_PITCH = 0.56
TRACK_GAP = 0.6  # between two segments on one track, via pads included
TRACK_MIN_LENGTH = 0.6  # keeps a one-terminal segment above the Metal2 minimum area
RISER_CLEARANCE = 1.0
RISER_PITCH = 0.6
RISER_WIDTH = 0.3
SWITCH_CLEARANCE = 0.8
HEAD = 0.3
GATE_STRAP_LENGTH = 0.6
RING_CLEARANCE = 1.0
RING_WIDTH = 1.0
TOP, BOTTOM = "top", "bottom"


@dataclass
class Chain:
    """Units of one resistor part in series, from net first to net last, in order along x."""

    name: str
    count: int
    first: str
    last: str
    resistor: int
    places: list = field(default_factory=list)
    start: str = TOP

    def sides(self):
        """The side of each unit's first and second terminal, alternating along the chain."""
        other = {TOP: BOTTOM, BOTTOM: TOP}
        side, result = self.start, []
        for _ in range(self.count):
            result.append((side, other[side]))
            side = other[side]
        return result

    def nodes(self):
        inner = [f"{self.name}_{index}" for index in range(1, self.count)]
        return [self.first, *inner, self.last]


def parse_value(text, name="unit"):
    """A resistance in Ohm from a number with an optional k or meg suffix."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?|\.\d+)(?:e([+-]?\d+))?\s*(k|meg|)\s*(?:ohm)?\s*", str(text), re.I)
    if isinstance(text, bool) or not match:
        raise CellError(f"{name} {text!r} is not a resistance such as 5k or 2500")
    value = float(match.group(1)) * 10 ** int(match.group(2) or 0) * {"k": 1e3, "meg": 1e6, "": 1.0}[match.group(3).lower()]
    if not value > 0:
        raise CellError(f"{name} {text!r} must be above 0 Ohm")
    return value


def parse_step(text):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?|\.\d+)\s*(%?)\s*", str(text))
    if isinstance(text, bool) or not match:
        raise CellError(f"step {text!r} is not a fraction such as 1% or 0.01")
    value = float(match.group(1)) / (100 if match.group(2) else 1)
    low, high = STEP_RANGE
    if not low - 1e-12 <= value <= high + 1e-12:
        raise CellError(f"step {text!r} is outside {low * 100:g} % to {high * 100:g} %")
    return value


def parse_counts(series, resistors):
    if (series is None) == (resistors is None):
        raise CellError("give either series (one resistor) or resistors (several), not both or neither")
    if series is not None:
        if isinstance(series, bool) or not isinstance(series, int):
            raise CellError(f"series {series!r} is not a whole number")
        counts = [series]
    else:
        text = str(resistors).strip()
        if not re.fullmatch(r"-?\d+(\s*:\s*-?\d+)*", text):
            raise CellError(f"resistors {resistors!r} is not of the form N1:N2[:N3...] with whole numbers")
        counts = [int(part) for part in text.split(":")]
        if len(counts) > MAX_RESISTORS:
            raise CellError(f"resistors {resistors}: at most {MAX_RESISTORS} resistors")
    if any(count < 1 for count in counts):
        raise CellError(f"{'series' if series is not None else 'resistors'}: every count must be at least 1")
    return counts


def unit_length(kit, dev, value, width):
    """The drawn length that gives value Ohm at this width, on the kit's grid, and the value it gives.

    A unit is the sheet resistance over the effective width, (w + 2 lwd), along l, plus a contact head of
    rzspec / w at each end, with all three read from the kit's technology parameters as its PCell reads them.
    """
    info = DEVICES[dev]
    sheet, head, shrink = sheet_parameters(kit, dev)
    grid = kit.rule("grid")
    if value <= 2 * head / width:
        raise CellError(f"unit {value:g} Ohm is not above the two contact heads of a {width:g} um wide {dev} ({2 * head / width:g} Ohm)")
    length = round((value - 2 * head / width) * (width + 2 * shrink) / sheet / grid) * grid
    length = round(length, 3)
    low = float(kit.rules[f"{info['pcell']}_minL"].rstrip("u"))
    if not low - 1e-9 <= length <= MAX_LENGTH + 1e-9:
        raise CellError(f"unit {value:g} Ohm needs a length of {length:g} um at w = {width:g} um, outside {low:g} to {MAX_LENGTH:g} um")
    return length, drawn_value(kit, dev, width, length)


def sheet_parameters(kit, dev):
    """Sheet resistance (Ohm/sq), contact head (Ohm um) and width offset per side (um) from the kit."""
    info = DEVICES[dev]
    pcell, suffix = info["pcell"], info["suffix"]
    sheet = kit.rule(f"{pcell}{suffix}_rspec")
    head = kit.rule(f"{pcell}_rzspec") * 1e6
    shrink = float(kit.rules[f"{pcell}{suffix}_lwd"].rstrip("u"))
    return sheet, head, shrink


def drawn_value(kit, dev, width, length):
    sheet, head, shrink = sheet_parameters(kit, dev)
    return sheet * length / (width + 2 * shrink) + 2 * head / width


def trim_design(count, bits, step):
    """Units of the fixed part, of R1b and of the least significant trim resistor, and the code steps.

    The total at code c is a + 1 / (1/b + c/n0) units, with trim resistor k of n0 / 2^k units. The first b
    whose steps all lie within STEP_SPREAD of their mean, and whose mean is within 10 % of the asked step,
    gives the fewest trim units.
    """
    codes = 2 ** bits - 1
    quantum = 2 ** (bits - 1)
    target = step * count * codes
    for inner in range(1, count):
        fixed = count - inner
        if inner <= target:
            continue
        ratio = target / (inner - target)
        least = max(quantum, round(codes * inner / ratio / quantum) * quantum)
        totals = [fixed + 1 / (1 / inner + code / least) for code in range(codes + 1)]
        steps = [(high - low) / count for high, low in zip(totals, totals[1:])]
        mean = sum(steps) / codes
        if abs(mean / step - 1) > 0.1:
            continue
        if all(STEP_SPREAD[0] <= value / mean <= STEP_SPREAD[1] for value in steps):
            return fixed, inner, least, steps
    raise CellError(f"trim: {bits} bits of {step * 100:g} % cannot be drawn in {count} series units; give more series units, fewer bits or a smaller step")


def interleave(counts):
    """Chain indices along the bank, mirror-symmetric about its centre.

    Each chain's even part is spread over both halves; the odd units of several chains take the middle,
    the chain with the fewest units nearest the centre, so that its centroid moves least.
    """
    keys = []
    for chain, count in enumerate(counts):
        half = count // 2
        keys += [((step + 0.5) / half, chain) for step in range(half)]
    left = [chain for _, chain in sorted(keys)]
    odd = sorted((chain for chain, count in enumerate(counts) if count % 2), key=lambda chain: (counts[chain], chain))
    middle = []
    for index, chain in enumerate(odd):
        if index % 2:
            middle.insert(0, chain)
        else:
            middle.append(chain)
    return left + middle + left[::-1]


def centroid_offsets(order, groups):
    """Each group's centroid (mean place of its units) less the bank's centre, in unit pitches."""
    centre = (len(order) - 1) / 2
    offsets = []
    for members in groups:
        places = [place for place, chain in enumerate(order) if chain in members]
        offsets.append(sum(places) / len(places) - centre)
    return offsets


def tracks(segments):
    """First-fit assignment of (net, low, high) segments to tracks; track 0 lies nearest the bank."""
    assigned, ends = {}, []
    for net, low, high in sorted(segments, key=lambda item: (item[1], item[2], item[0])):
        for index, end in enumerate(ends):
            if low >= end + TRACK_GAP - 1e-9:
                ends[index] = high
                assigned[net] = index
                break
        else:
            assigned[net] = len(ends)
            ends.append(high)
    return assigned, len(ends)


class Res(Cell):
    """Equal rppd units in one row with a dummy at each end, interdigitated resistors, an optional NMOS-switched trim."""

    def __init__(self, dev="rppd", unit="5k", series=None, resistors=None, trim=0, step="1%", w=1, name=None, kit=None):
        if dev not in DEVICES:
            raise CellError(f"unknown device {dev}: the res primitive draws {', '.join(DEVICES)}")
        kit = kit or Kit()
        if series is None and resistors is None:
            series = 12
        counts = parse_counts(series, resistors)
        value = parse_value(unit)
        width = self._width(kit, dev, w)
        if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= MAX_TRIM:
            raise CellError(f"trim {trim!r} is outside 0 to {MAX_TRIM} bits")
        step = parse_step(step)
        length, drawn = unit_length(kit, dev, value, width)

        several = len(counts) > 1
        ends = [(f"TOP{index}", f"BOTTOM{index}") if several else ("TOP", "BOTTOM") for index in range(1, len(counts) + 1)]
        chains, design = [], None
        for index, count in enumerate(counts):
            label = f"R{index + 1}" if several or trim else "R"
            first, last = ends[index]
            if index == 0 and trim:
                if count < 2:
                    raise CellError("trim: the trimmed resistor needs at least 2 series units")
                fixed, inner, least, steps = trim_design(count, trim, step)
                design = {"fixed": fixed, "inner": inner, "least": least, "steps": steps}
                chains.append(Chain(f"{label}A", fixed, first, "TAP", index))
                chains.append(Chain(f"{label}B", inner, "TAP", last, index))
                for bit in range(trim):
                    chains.append(Chain(f"RT{bit}", least // 2 ** bit, "TAP", f"SW{bit}", index))
            else:
                chains.append(Chain(label, count, first, last, index))
        units = sum(chain.count for chain in chains) + 2
        if units > MAX_UNITS:
            raise CellError(f"{units} units in the bank, dummies included, more than {MAX_UNITS}")
        pitch = self._pitch(kit, width)
        if units * pitch + 2 * (RING_CLEARANCE + RING_WIDTH) + 10 > MAX_SIDE:
            raise CellError(f"{units} units at a {pitch:g} um pitch make the bank wider than {MAX_SIDE:g} um")

        order = interleave([chain.count for chain in chains])
        groups = [{position for position, chain in enumerate(chains) if chain.resistor == index} for index in range(len(counts))]
        offsets = centroid_offsets(order, groups)
        if several and max(abs(offset) for offset in offsets) > 1 + 1e-9:
            worst = max(range(len(counts)), key=lambda index: abs(offsets[index]))
            raise CellError(f"resistors {resistors}: resistor {worst + 1}'s centroid lies {abs(offsets[worst]):.2f} pitches off the others', more than one")

        switches = []
        if trim:
            resistor = drawn * least
            first_width = SWITCH_RON_WIDTH / (SWITCH_SHARE * resistor)
            first_width = max(float(kit.rules["nmos_minW"].rstrip("u")), math.ceil(first_width / 0.01 - 1e-9) * 0.01)
            for bit in range(trim):
                switch_width = round(first_width * 2 ** bit, 3)
                if switch_width > MAX_SWITCH_WIDTH + 1e-9:
                    raise CellError(f"trim: switch {bit} would be {switch_width:g} um wide, more than {MAX_SWITCH_WIDTH:g} um; use a larger unit or fewer bits")
                switches.append(mos_size(kit, SWITCH, "w", switch_width))

        name = check_name(name or "_".join(["res", dev, name_part(value / 1e3) + "k", *map(str, counts)]) + (f"_t{trim}" if trim else ""))
        self._place_chains(chains, order)
        self._choose_starts(chains, bool(trim))

        variants = {f"{name}_unit": (DEVICES[dev]["pcell"], {"w": size_text(width), "l": size_text(length), "b": 0})}
        for bit, switch_width in enumerate(switches):
            variants[f"{name}_switch{bit}"] = ("nmos", {"w": size_text(switch_width), "l": size_text(SWITCH_LENGTH), "ng": 1})
        variants.update(tile_variant(kit, name, "ptap1", RING_WIDTH))
        pieces = run_pcells(kit, variants)
        parts = [f"{name}_unit", *(f"{name}_switch{bit}" for bit in range(trim)), f"{name}_tap"]
        layout, top, draw, copies = assemble(kit, pieces, name, parts)
        unit_cell, switch_cells, tile = copies[0], copies[1:-1], copies[-1]

        pins = self._draw(kit, draw, layout, unit_cell, switch_cells, tile, chains, order, pitch, width, ends, trim)
        ports = [net for pair in ends for net in pair] + [f"TRIM{bit}" for bit in range(trim)] + ["VSS"]
        spice = self._netlist(name, ports, chains, dev, width, length, switches, ends)
        super().__init__(name, layout, spice, pins)
        self.dev = dev
        self.counts = counts
        self.chains = chains
        self.order = ["dummy"] + [chains[index].name for index in order] + ["dummy"]
        self.width = width
        self.length = length
        self.value = drawn
        self.pitch = pitch
        self.trim = design
        self.switch_widths = switches
        self.report = [f"{name}: unit {dev} w = {width:g} um, l = {length:g} um, {drawn:.1f} Ohm (asked {value:g} Ohm)"]
        if design:
            self.report.append(f"{name}: R1a {design['fixed']} units, R1b {design['inner']} units, trim resistors "
                               + ", ".join(str(design['least'] // 2 ** bit) for bit in range(trim))
                               + f" units, mean step {sum(design['steps']) / len(design['steps']) * 100:.3f} %")

    @staticmethod
    def _width(kit, dev, w):
        width = parse_length("w", w)
        low = float(kit.rules[f"{DEVICES[dev]['pcell']}_minW"].rstrip("u"))
        if not low - 1e-9 <= width <= MAX_WIDTH + 1e-9:
            raise CellError(f"w {width:g} um is outside {low:g} to {MAX_WIDTH:g} um")
        refuse_off_grid(kit, "w", width)
        return round(width, 3)

    @staticmethod
    def _pitch(kit, width):
        grid = kit.rule("grid")
        # an even number of grid steps puts every unit's centre on the grid
        return round(math.ceil(max(width + UNIT_GAP, MIN_PITCH) / (2 * grid) - 1e-9) * 2 * grid, 3)

    @staticmethod
    def _place_chains(chains, order):
        for chain in chains:
            chain.places = []
        for place, index in enumerate(order, start=1):
            chains[index].places.append(place)

    @staticmethod
    def _choose_starts(chains, trimmed):
        """The side where each chain starts, so that the fewest nets need terminals on both sides.

        The switches lie below the bank, so a switch's drain and source count as bottom terminals.
        """
        def both_sided(starts):
            sides = {}
            for chain, start in zip(chains, starts):
                chain.start = start
                unit_sides = chain.sides()
                sides.setdefault(chain.first, set()).add(unit_sides[0][0])
                sides.setdefault(chain.last, set()).add(unit_sides[-1][1])
            if trimmed:
                for net in [chain.last for chain in chains if chain.name.startswith("RT")] + [chains[1].last]:
                    sides.setdefault(net, set()).add(BOTTOM)
            return sum(len(value) > 1 for value in sides.values())

        best = min(itertools.product((TOP, BOTTOM), repeat=len(chains)), key=both_sided)
        both_sided(best)

    def _draw(self, kit, draw, layout, unit_cell, switch_cells, tile, chains, order, pitch, width, ends, trim):
        dbu = layout.dbu

        def boxes(cell, name, purpose="drawing"):
            index = layout.find_layer(*kit.layer(name, purpose))
            return [] if index is None else [shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]

        pads = sorted(boxes(unit_cell, "Metal1"), key=lambda box: box.bottom)
        if len(pads) != 2:
            raise CellError("the kit's rppd cell is not drawn as expected (two Metal1 contact pads)")
        pad_bottom, pad_top = pads
        count = len(order) + 2
        grid = draw.grid
        xs = [grid.down(index * pitch) for index in range(count)]
        # a unit of an odd number of grid steps in width has its stubs on the grid point just left of its centre
        centre = grid.down(width / 2)
        for x in xs:
            draw.place(unit_cell, x, 0)

        # terminals of every net, by side
        terminals = {}
        for chain in chains:
            for place, (first_side, second_side), (first, second) in zip(chain.places, chain.sides(), zip(chain.nodes(), chain.nodes()[1:])):
                x = round(xs[place] + centre, 3)
                terminals.setdefault(first, []).append((first_side, x))
                terminals.setdefault(second, []).append((second_side, x))

        # switches between unit stubs, below the bank
        unit_terminals = {net: list(items) for net, items in terminals.items()}
        switch_places = []
        if trim:
            gaps = count - 1
            middle = (gaps - 1) // 2
            for bit, cell in enumerate(switch_cells):
                gap = middle - (trim - 1) + 2 * bit
                activ = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("Activ")))).merged().bbox().to_dtype(dbu)
                bars = sorted(boxes(cell, "Metal1"), key=lambda box: box.left)
                gate = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("GatPoly")))).merged().bbox().to_dtype(dbu)
                if len(bars) != 2:
                    raise CellError("the kit's nmos cell is not drawn as expected (two Metal1 bars)")
                x = grid.down(xs[gap] + centre + pitch / 2 - activ.center().x)
                switch_places.append((cell, x, activ, bars, gate))
                source_x = grid.down(x + bars[0].center().x)
                drain_x = grid.down(x + bars[1].center().x)
                terminals.setdefault(ends[0][1], []).append((BOTTOM, source_x))
                terminals.setdefault(f"SW{bit}", []).append((BOTTOM, drain_x))

        # risers for nets with terminals on both sides, right of the bank
        right = xs[-1] + width
        both = sorted((net for net, items in terminals.items() if len({side for side, _ in items}) > 1),
                      key=lambda net: min(x for _, x in terminals[net]))
        risers = {net: round(right + RISER_CLEARANCE + index * RISER_PITCH, 3) for index, net in enumerate(both)}

        # tracks
        pad = draw.pad("Metal1", "Metal2")
        layout_tracks = {}
        for side in (TOP, BOTTOM):
            segments = []
            for net, items in terminals.items():
                side_xs = [x for item_side, x in items if item_side == side]
                if not side_xs:
                    continue
                if net in risers:
                    side_xs.append(risers[net])
                low, high = min(side_xs) - pad, max(side_xs) + pad
                if high - low < TRACK_MIN_LENGTH:
                    low, high = grid.span((low + high) / 2, TRACK_MIN_LENGTH)
                segments.append((net, low, high))
            assigned, _ = tracks(segments)
            layout_tracks[side] = {net: (index, low, high) for (net, low, high), index in
                                   zip(segments, [assigned[segment[0]] for segment in segments])}

        def track_y(side, index):
            if side == TOP:
                return round(pad_top.top + TRACK_CLEARANCE + TRACK_WIDTH / 2 + index * TRACK_PITCH, 3)
            return round(pad_bottom.bottom - TRACK_CLEARANCE - TRACK_WIDTH / 2 - index * TRACK_PITCH, 3)

        pins = []
        labelled = set()
        port_names = {net for pair in ends for net in pair}
        for side in (TOP, BOTTOM):
            for net, (index, low, high) in sorted(layout_tracks[side].items()):
                y = track_y(side, index)
                draw.rect("Metal2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
                if net in labelled:
                    continue
                labelled.add(net)
                if net in port_names:
                    box = draw.pin("Metal2", net, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
                    pins.append(Pin(net, "Metal2", box, "inout"))
                elif net == "TAP" or net.startswith("SW"):
                    # a label without a pin, so that benches can probe the net in the extracted cell
                    draw.label("Metal2", net, grid.down((low + high) / 2), y)

        # unit stubs
        for net, items in unit_terminals.items():
            for side, x in items:
                index = layout_tracks[side][net][0]
                y = track_y(side, index)
                edge = pad_top.top if side == TOP else pad_bottom.bottom
                draw.rect("Metal1", x - STUB_WIDTH / 2, min(edge, y), x + STUB_WIDTH / 2, max(edge, y))
                draw.via("Metal1", "Metal2", x, y)

        # risers
        for net, x in risers.items():
            ys = [track_y(side, layout_tracks[side][net][0]) for side in (TOP, BOTTOM)]
            for y in ys:
                draw.via("Metal2", "Metal3", x, y)
            draw.rect("Metal3", x - RISER_WIDTH / 2, min(ys), x + RISER_WIDTH / 2, max(ys))

        lowest = min([track_y(BOTTOM, index) for _, (index, _, _) in layout_tracks[BOTTOM].items()] + [pad_bottom.bottom])
        # switches with their bars up to the tracks and their gates down to a strap
        for bit, (cell, x, activ, bars, gate) in enumerate(switch_places):
            y0 = round(lowest - TRACK_WIDTH / 2 - SWITCH_CLEARANCE - activ.top, 3)
            draw.place(cell, x, y0)
            for bar, net in zip(bars, (ends[0][1], f"SW{bit}")):
                bar_x = grid.down(x + bar.center().x)
                y = track_y(BOTTOM, layout_tracks[BOTTOM][net][0])
                draw.rect("Metal1", x + bar.left, y0 + bar.top, x + bar.right, y)
                draw.via("Metal1", "Metal2", bar_x, y)
            gate_x = grid.down(x + gate.center().x)
            gate_left, gate_right = x + gate.left, x + gate.right
            head_y = grid.down(y0 + gate.bottom - HEAD / 2 - kit.rule("Cnt_d"))
            draw.rect("GatPoly", gate_left, head_y, gate_right, y0 + gate.bottom)
            draw.rect("GatPoly", min(gate_left, gate_x - HEAD / 2), head_y - HEAD / 2, max(gate_right, gate_x + HEAD / 2), head_y + HEAD / 2)
            contact = kit.rule("Cnt_a") / 2
            draw.rect("Cont", gate_x - contact, head_y - contact, gate_x + contact, head_y + contact)
            box = draw.pin("Metal1", f"TRIM{bit}", gate_x - GATE_STRAP_LENGTH / 2, head_y - STUB_WIDTH / 2,
                           gate_x + GATE_STRAP_LENGTH / 2, head_y + STUB_WIDTH / 2)
            draw.rect("Metal1", *box)
            pins.append(Pin(f"TRIM{bit}", "Metal1", box, "input"))

        # guard ring, and the dummies tied to it
        inside = draw.cell.dbbox()
        inner = (inside.left - RING_CLEARANCE, inside.bottom - RING_CLEARANCE, inside.right + RING_CLEARANCE, inside.top + RING_CLEARANCE)
        outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
        pins.append(draw_ring(draw, tile, "ptap1", outer, RING_WIDTH, "VSS"))
        for x in (xs[0], xs[-1]):
            middle = x + centre
            draw.rect("Metal1", middle - STUB_WIDTH / 2, pad_top.top, middle + STUB_WIDTH / 2, inner[3] + RING_WIDTH / 2)
            draw.rect("Metal1", middle - STUB_WIDTH / 2, inner[1] - RING_WIDTH / 2, middle + STUB_WIDTH / 2, pad_bottom.bottom)
        return pins

    @staticmethod
    def _netlist(name, ports, chains, dev, width, length, switches, ends):
        lines = [f".subckt {name} {' '.join(ports)}"]
        size = f"w={size_text(width)} l={size_text(length)}"
        for chain in chains:
            nodes = chain.nodes()
            for index in range(chain.count):
                lines.append(f"X{chain.name}_{index + 1} {nodes[index]} {nodes[index + 1]} VSS {dev} {size}")
        for bit, switch_width in enumerate(switches):
            lines.append(f"XMT{bit} SW{bit} TRIM{bit} {ends[0][1]} VSS {SWITCH} w={size_text(switch_width)} l={size_text(SWITCH_LENGTH)} ng=1")
        for index in (1, 2):
            lines.append(f"XDUMMY_{index} VSS VSS VSS {dev} {size}")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"
