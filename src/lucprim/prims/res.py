import itertools
import math
import re
import tomllib
from collections import Counter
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
MAX_CHAINS = 16  # the side each chain starts on is chosen over all 2^n combinations
MAX_SWITCHES = 8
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
GROUND = "VSS"  # unit bulks, dummies and guard ring
DUMMY = "DUMMY"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NETWORK_KEYS = ("dev", "w", "l", "ports", "chains", "switches")
CHAIN_KEYS = ("name", "units", "first", "last", "resistor")
SWITCH_KEYS = ("name", "drain", "gate", "source", "w")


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


@dataclass
class Switch:
    """A sg13_lv_nmos switch below the bank; its drain and source join the bottom tracks, its gate is a port."""

    name: str
    drain: str
    gate: str
    source: str
    width: float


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

    Each chain's even part is spread over both halves, within a window about the centre whose share of the
    bank grows with the chain's units, so that the wire between two units of a chain is about as long for
    every chain, in proportion to the units it joins. The odd units of several chains take the middle,
    the chain with the fewest units nearest the centre, so that its centroid moves least.
    """
    largest = max(counts)
    keys = []
    for chain, count in enumerate(counts):
        half = count // 2
        window = count / largest
        keys += [(1 - window * (1 - (step + 0.5) / half), chain) for step in range(half)]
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



def read_network(path):
    """Res's keyword arguments for the network described in a TOML file.

    The file holds the unit (dev, w, l), the ports in order, and arrays of tables chains (name, units, first,
    last, resistor) and switches (name, drain, gate, source, w).
    """
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise CellError(f"network {path} cannot be read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CellError(f"network {path} is not TOML: {error}") from None
    unknown = [key for key in data if key not in NETWORK_KEYS]
    if unknown:
        raise CellError(f"network {path}: unknown key {unknown[0]!r}; the keys are {', '.join(NETWORK_KEYS)}")
    missing = [key for key in ("w", "l", "ports", "chains") if key not in data]
    if missing:
        raise CellError(f"network {path}: no {missing[0]!r} given")
    arguments = {key: data[key] for key in ("w", "l", "ports")}
    if "dev" in data:
        arguments["dev"] = data["dev"]
    arguments["chains"] = _entries(path, data["chains"], "chains", CHAIN_KEYS)
    arguments["switches"] = _entries(path, data.get("switches", []), "switches", SWITCH_KEYS)
    return arguments


def _entries(path, items, key, fields):
    if not isinstance(items, list):
        raise CellError(f"network {path}: {key} is not an array of tables")
    entries = []
    for number, item in enumerate(items, start=1):
        where = f"network {path}: {key} entry {number}"
        if not isinstance(item, dict):
            raise CellError(f"{where} is not a table")
        unknown = [field for field in item if field not in fields]
        if unknown:
            raise CellError(f"{where}: unknown key {unknown[0]!r}; the keys are {', '.join(fields)}")
        missing = [field for field in fields if field not in item]
        if missing:
            raise CellError(f"{where}: no {missing[0]!r} given")
        entries.append(tuple(item[field] for field in fields))
    return entries


def _identifier(value, what):
    if not isinstance(value, str) or not IDENTIFIER.fullmatch(value):
        raise CellError(f"{what} {value!r} is not a plain identifier")
    return value


def _entry(item, kind, fields):
    if isinstance(item, (str, bytes)) or not isinstance(item, (list, tuple)) or len(item) != len(fields):
        raise CellError(f"{kind} {item!r} is not ({', '.join(fields)})")
    return item


def network(kit, chains, switches, ports):
    """The chains, switches and ports of a network given directly, and its resistor names in order of appearance.

    Refused here, before KLayout starts: names given twice, a chain of fewer than one unit, a port that no
    chain or switch touches, a net other than a port with fewer than two terminals, and a gate that is not
    a port of its own.
    """
    if isinstance(ports, str) or not isinstance(ports, (list, tuple)):
        raise CellError(f"ports {ports!r} is not a list of net names")
    ports = [_identifier(port, "port") for port in ports]
    repeated = [port for port, number in Counter(ports).items() if number > 1]
    if repeated:
        raise CellError(f"port {repeated[0]} is given twice")
    if GROUND not in ports:
        raise CellError(f"ports: {GROUND}, the net of the unit bulks, the dummies and the guard ring, must be one of them")
    if isinstance(chains, str) or not isinstance(chains, (list, tuple)) or not chains:
        raise CellError("a network needs a list of one or more chains")
    if len(chains) > MAX_CHAINS:
        raise CellError(f"{len(chains)} chains, more than {MAX_CHAINS}")
    if isinstance(switches, str) or not isinstance(switches, (list, tuple)):
        raise CellError(f"switches {switches!r} is not a list")
    if len(switches) > MAX_SWITCHES:
        raise CellError(f"{len(switches)} switches, more than {MAX_SWITCHES}")

    # instance names, the dummies' included
    instances = {f"{DUMMY}_1": "the dummies", f"{DUMMY}_2": "the dummies"}

    def claim(instance, owner):
        if instance in instances:
            raise CellError(f"{owner} is given twice" if instances[instance] == owner
                            else f"{owner} and {instances[instance]} both give instance X{instance}")
        instances[instance] = owner

    built, resistors, inner = [], [], {}
    for item in chains:
        name, count, first, last, resistor = _entry(item, "chain", CHAIN_KEYS)
        name = _identifier(name, "chain name")
        if any(chain.name == name for chain in built):
            raise CellError(f"chain {name} is given twice")
        if isinstance(count, bool) or not isinstance(count, int):
            raise CellError(f"chain {name}: units {count!r} is not a whole number")
        if count < 1:
            raise CellError(f"chain {name}: {count} units, fewer than 1")
        first = _identifier(first, f"chain {name}: net")
        last = _identifier(last, f"chain {name}: net")
        if first == last:
            raise CellError(f"chain {name} starts and ends on net {first}")
        resistor = _identifier(resistor, f"chain {name}: resistor")
        if resistor not in resistors:
            resistors.append(resistor)
        built.append(Chain(name, count, first, last, resistors.index(resistor)))
    # the count is bounded before the units are named one by one
    units = sum(chain.count for chain in built) + 2
    if units > MAX_UNITS:
        raise CellError(f"{units} units in the bank, dummies included, more than {MAX_UNITS}")
    for chain in built:
        for index in range(1, chain.count + 1):
            claim(f"{chain.name}_{index}", f"chain {chain.name}")
        inner.update({f"{chain.name}_{index}": chain.name for index in range(1, chain.count)})

    drawn = []
    for item in switches:
        name, drain, gate, source, width = _entry(item, "switch", SWITCH_KEYS)
        name = _identifier(name, "switch name")
        claim(name, f"switch {name}")
        drain, gate, source = (_identifier(net, f"switch {name}: net") for net in (drain, gate, source))
        if drain == source:
            raise CellError(f"switch {name} has its drain and source on one net, {drain}")
        try:
            width = mos_size(kit, SWITCH, "w", width)
        except CellError as error:
            raise CellError(f"switch {name}: {error}") from None
        drawn.append(Switch(name, drain, gate, source, width))

    # terminals of every net
    terminals = Counter()
    for chain in built:
        terminals[chain.first] += 1
        terminals[chain.last] += 1
    for switch in drawn:
        terminals[switch.drain] += 1
        terminals[switch.source] += 1
    gates = Counter(switch.gate for switch in drawn)
    for switch in drawn:
        if switch.gate not in ports or switch.gate == GROUND:
            raise CellError(f"switch {switch.name}: gate {switch.gate} is not a port other than {GROUND}")
        if terminals[switch.gate] or gates[switch.gate] > 1:
            raise CellError(f"switch {switch.name}: gate {switch.gate} is a terminal of another chain or switch; each gate needs a port of its own")
    for net in [*terminals, *gates]:
        if net in inner:
            raise CellError(f"net {net} is also an inner node of chain {inner[net]}")
    for port in ports:
        if port != GROUND and not terminals[port] and not gates[port]:
            raise CellError(f"port {port} is touched by no chain or switch")
    for net, count in terminals.items():
        if net not in ports and count < 2:
            raise CellError(f"net {net} is neither a port nor shared by two terminals")
    return built, drawn, ports, resistors


class Res(Cell):
    """Equal rppd units in one row with a dummy at each end, interdigitated resistors and NMOS switches.

    The bank is given by counts (series or resistors, with an optional trim that the primitive designs), or
    as a network of chains, switches and ports with the unit's w and l.
    """

    def __init__(self, dev="rppd", unit=None, series=None, resistors=None, trim=0, step=None, w=1, name=None, kit=None,
                 l=None, chains=None, switches=None, ports=None):
        if dev not in DEVICES:
            raise CellError(f"unknown device {dev}: the res primitive draws {', '.join(DEVICES)}")
        kit = kit or Kit()
        if chains is not None:
            given = [key for key, value in (("unit", unit), ("series", series), ("resistors", resistors), ("step", step)) if value is not None]
            if trim:
                given.append("trim")
            if given:
                raise CellError(f"a network takes the unit length l and its chains and switches; leave out {', '.join(given)}")
            self._network(kit, dev, w, l, chains, switches or [], ports, name)
            return
        given = [key for key, value in (("l", l), ("switches", switches), ("ports", ports)) if value is not None]
        if given:
            raise CellError(f"{', '.join(given)} belong to a network, which is given with chains")
        if series is None and resistors is None:
            series = 12
        counts = parse_counts(series, resistors)
        value = parse_value("5k" if unit is None else unit)
        width = self._width(kit, dev, w)
        if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= MAX_TRIM:
            raise CellError(f"trim {trim!r} is outside 0 to {MAX_TRIM} bits")
        step = parse_step("1%" if step is None else step)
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
        pitch = self._pitch(kit, width)
        self._refuse_size(chains, pitch)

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
                switches.append(Switch(f"MT{bit}", f"SW{bit}", f"TRIM{bit}", ends[0][1], mos_size(kit, SWITCH, "w", switch_width)))

        name = check_name(name or "_".join(["res", dev, name_part(value / 1e3) + "k", *map(str, counts)]) + (f"_t{trim}" if trim else ""))
        ports = [net for pair in ends for net in pair] + [switch.gate for switch in switches] + [GROUND]
        self._build(kit, dev, name, width, length, pitch, chains, order, switches, ports)
        self.counts = counts
        self.value = drawn
        self.trim = design
        self.report = [f"{name}: unit {dev} w = {width:g} um, l = {length:g} um, {drawn:.1f} Ohm (asked {value:g} Ohm)"]
        if design:
            self.report.append(f"{name}: R1a {design['fixed']} units, R1b {design['inner']} units, trim resistors "
                               + ", ".join(str(design['least'] // 2 ** bit) for bit in range(trim))
                               + f" units, mean step {sum(design['steps']) / len(design['steps']) * 100:.3f} %")

    def _network(self, kit, dev, w, l, chains, switches, ports, name):
        if name is None:
            raise CellError("a network needs a cell name")
        name = check_name(name)
        width = self._width(kit, dev, w)
        length = self._length(kit, dev, l)
        chains, switches, ports, resistors = network(kit, chains, switches, ports)
        pitch = self._pitch(kit, width)
        units = self._refuse_size(chains, pitch)
        if units < 2 * len(switches):
            raise CellError(f"{len(switches)} switches need at least {2 * len(switches)} units in the bank, dummies included, to lie between unit stubs")

        order = interleave([chain.count for chain in chains])
        groups = [{position for position, chain in enumerate(chains) if chain.resistor == index} for index in range(len(resistors))]
        offsets = centroid_offsets(order, groups)
        worst = max(range(len(resistors)), key=lambda index: abs(offsets[index]))
        if abs(offsets[worst]) > 1 + 1e-9:
            raise CellError(f"resistor {resistors[worst]}'s centroid lies {abs(offsets[worst]):.2f} pitches from the bank's centre, more than one")

        self._build(kit, dev, name, width, length, pitch, chains, order, switches, ports)
        drawn = drawn_value(kit, dev, width, length)
        self.resistors = resistors
        self.counts = [sum(chain.count for chain in chains if chain.resistor == index) for index in range(len(resistors))]
        self.offsets = offsets
        self.value = drawn
        self.trim = None
        self.report = [f"{name}: unit {dev} w = {width:g} um, l = {length:g} um, {drawn:.1f} Ohm"]
        for resistor, count, offset in zip(resistors, self.counts, offsets):
            self.report.append(f"{name}: resistor {resistor}, {count} units, centroid {offset:+.3f} pitches from the bank's centre")
        self.report.append(f"{name}: {units} units at a {pitch:g} um pitch, {self.tracks[TOP]} Metal2 tracks above the bank "
                           f"and {self.tracks[BOTTOM]} below, cell {self.size[0]:g} x {self.size[1]:g} um")

    def _build(self, kit, dev, name, width, length, pitch, chains, order, switches, ports):
        """Layout and netlist of placed chains and switches; ports are the subcircuit's, in order."""
        self._place_chains(chains, order)
        self._choose_starts(chains, {net for switch in switches for net in (switch.source, switch.drain)})

        variants = {f"{name}_unit": (DEVICES[dev]["pcell"], {"w": size_text(width), "l": size_text(length), "b": 0})}
        for bit, switch in enumerate(switches):
            variants[f"{name}_switch{bit}"] = ("nmos", {"w": size_text(switch.width), "l": size_text(SWITCH_LENGTH), "ng": 1})
        variants.update(tile_variant(kit, name, "ptap1", RING_WIDTH))
        pieces = run_pcells(kit, variants)
        parts = [f"{name}_unit", *(f"{name}_switch{bit}" for bit in range(len(switches))), f"{name}_tap"]
        layout, top, draw, copies = assemble(kit, pieces, name, parts)
        unit_cell, switch_cells, tile = copies[0], copies[1:-1], copies[-1]

        pins, self.tracks = self._draw(kit, draw, layout, unit_cell, switch_cells, tile, chains, order, pitch, width, switches, ports)
        spice = self._netlist(name, ports, chains, dev, width, length, switches)
        super().__init__(name, layout, spice, pins)
        box = top.dbbox()
        self.size = (round(box.width(), 3), round(box.height(), 3))
        self.dev = dev
        self.chains = chains
        self.order = ["dummy"] + [chains[index].name for index in order] + ["dummy"]
        self.width = width
        self.length = length
        self.pitch = pitch
        self.switches = switches
        self.switch_widths = [switch.width for switch in switches]

    @staticmethod
    def _refuse_size(chains, pitch):
        units = sum(chain.count for chain in chains) + 2
        if units > MAX_UNITS:
            raise CellError(f"{units} units in the bank, dummies included, more than {MAX_UNITS}")
        if units * pitch + 2 * (RING_CLEARANCE + RING_WIDTH) + 10 > MAX_SIDE:
            raise CellError(f"{units} units at a {pitch:g} um pitch make the bank wider than {MAX_SIDE:g} um")
        return units

    @staticmethod
    def _length(kit, dev, l):
        if l is None:
            raise CellError("a network needs the unit length l in um")
        return Res._dimension(kit, dev, "l", l, MAX_LENGTH)

    @staticmethod
    def _width(kit, dev, w):
        return Res._dimension(kit, dev, "w", w, MAX_WIDTH)

    @staticmethod
    def _dimension(kit, dev, key, value, largest):
        """The unit's l or w in um, between the kit's minimum for the device and largest, and on the grid."""
        size = parse_length(key, value)
        low = float(kit.rules[f"{DEVICES[dev]['pcell']}_min{key.upper()}"].rstrip("u"))
        if not low - 1e-9 <= size <= largest + 1e-9:
            raise CellError(f"{key} {size:g} um is outside {low:g} to {largest:g} um")
        refuse_off_grid(kit, key, size)
        return round(size, 3)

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
    def _choose_starts(chains, switched):
        """The side where each chain starts, so that the fewest nets need terminals on both sides.

        The switches lie below the bank, so the nets of a switch's drain and source (switched) count as bottom
        terminals. The ground net is left out of the count, since both its sides end on a dummy.
        """
        other = {TOP: BOTTOM, BOTTOM: TOP}

        def both_sided(starts):
            sides = {}
            for chain, start in zip(chains, starts):
                chain.start = start
                sides.setdefault(chain.first, set()).add(start)
                sides.setdefault(chain.last, set()).add(start if chain.count % 2 == 0 else other[start])
            for net in switched:
                sides.setdefault(net, set()).add(BOTTOM)
            return sum(len(value) > 1 for net, value in sides.items() if net != GROUND)

        best = min(itertools.product((TOP, BOTTOM), repeat=len(chains)), key=both_sided)
        both_sided(best)

    def _draw(self, kit, draw, layout, unit_cell, switch_cells, tile, chains, order, pitch, width, switches, ports):
        """Units, tracks, risers, switches and guard ring; returns the pins and the number of tracks on each side."""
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
        if switches:
            gaps = count - 1
            middle = (gaps - 1) // 2
            for bit, (switch, cell) in enumerate(zip(switches, switch_cells)):
                gap = middle - (len(switches) - 1) + 2 * bit
                activ = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("Activ")))).merged().bbox().to_dtype(dbu)
                bars = sorted(boxes(cell, "Metal1"), key=lambda box: box.left)
                gate = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("GatPoly")))).merged().bbox().to_dtype(dbu)
                if len(bars) != 2:
                    raise CellError("the kit's nmos cell is not drawn as expected (two Metal1 bars)")
                x = grid.down(xs[gap] + centre + pitch / 2 - activ.center().x)
                switch_places.append((cell, x, activ, bars, gate))
                source_x = grid.down(x + bars[0].center().x)
                drain_x = grid.down(x + bars[1].center().x)
                terminals.setdefault(switch.source, []).append((BOTTOM, source_x))
                terminals.setdefault(switch.drain, []).append((BOTTOM, drain_x))

        # ground tracks onto the nearer dummy's stub, which runs on to the guard ring
        ties = {}
        dummies = (round(xs[0] + centre, 3), round(xs[-1] + centre, 3))
        for side in (TOP, BOTTOM):
            side_xs = [x for item_side, x in terminals.get(GROUND, []) if item_side == side]
            if side_xs:
                ties[side] = dummies[0] if min(side_xs) - dummies[0] <= dummies[1] - max(side_xs) else dummies[1]
        for side, x in ties.items():
            terminals[GROUND].append((side, x))

        # risers for nets with terminals on both sides, right of the bank
        right = xs[-1] + width
        both = sorted((net for net, items in terminals.items() if net != GROUND and len({side for side, _ in items}) > 1),
                      key=lambda net: min(x for _, x in terminals[net]))
        risers = {net: round(right + RISER_CLEARANCE + index * RISER_PITCH, 3) for index, net in enumerate(both)}

        # tracks
        pad = draw.pad("Metal1", "Metal2")
        layout_tracks, track_count = {}, {}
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
            assigned, track_count[side] = tracks(segments)
            layout_tracks[side] = {net: (index, low, high) for (net, low, high), index in
                                   zip(segments, [assigned[segment[0]] for segment in segments])}

        def track_y(side, index):
            if side == TOP:
                return round(pad_top.top + TRACK_CLEARANCE + TRACK_WIDTH / 2 + index * TRACK_PITCH, 3)
            return round(pad_bottom.bottom - TRACK_CLEARANCE - TRACK_WIDTH / 2 - index * TRACK_PITCH, 3)

        # the ground net's pin is the guard ring's; inner nodes of a chain are not named
        named = {net for chain in chains for net in (chain.first, chain.last)}
        named |= {net for switch in switches for net in (switch.source, switch.drain)}
        pinned = {net for net in ports if net in named and net != GROUND}
        internal = named - set(ports)
        pins = []
        labelled = set()
        for side in (TOP, BOTTOM):
            for net, (index, low, high) in sorted(layout_tracks[side].items()):
                y = track_y(side, index)
                draw.rect("Metal2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
                if net in labelled:
                    continue
                labelled.add(net)
                if net in pinned:
                    box = draw.pin("Metal2", net, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
                    pins.append(Pin(net, "Metal2", box, "inout"))
                elif net in internal:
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
        for side, x in ties.items():
            draw.via("Metal1", "Metal2", x, track_y(side, layout_tracks[side][GROUND][0]))

        # risers
        for net, x in risers.items():
            ys = [track_y(side, layout_tracks[side][net][0]) for side in (TOP, BOTTOM)]
            for y in ys:
                draw.via("Metal2", "Metal3", x, y)
            draw.rect("Metal3", x - RISER_WIDTH / 2, min(ys), x + RISER_WIDTH / 2, max(ys))

        lowest = min([track_y(BOTTOM, index) for _, (index, _, _) in layout_tracks[BOTTOM].items()] + [pad_bottom.bottom])
        # switches with their bars up to the tracks and their gates down to a strap
        for switch, (cell, x, activ, bars, gate) in zip(switches, switch_places):
            y0 = round(lowest - TRACK_WIDTH / 2 - SWITCH_CLEARANCE - activ.top, 3)
            draw.place(cell, x, y0)
            for bar, net in zip(bars, (switch.source, switch.drain)):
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
            box = draw.pin("Metal1", switch.gate, gate_x - GATE_STRAP_LENGTH / 2, head_y - STUB_WIDTH / 2,
                           gate_x + GATE_STRAP_LENGTH / 2, head_y + STUB_WIDTH / 2)
            draw.rect("Metal1", *box)
            pins.append(Pin(switch.gate, "Metal1", box, "input"))

        # guard ring, and the dummies tied to it
        inside = draw.cell.dbbox()
        inner = (inside.left - RING_CLEARANCE, inside.bottom - RING_CLEARANCE, inside.right + RING_CLEARANCE, inside.top + RING_CLEARANCE)
        outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
        pins.append(draw_ring(draw, tile, "ptap1", outer, RING_WIDTH, "VSS"))
        for x in (xs[0], xs[-1]):
            middle = x + centre
            draw.rect("Metal1", middle - STUB_WIDTH / 2, pad_top.top, middle + STUB_WIDTH / 2, inner[3] + RING_WIDTH / 2)
            draw.rect("Metal1", middle - STUB_WIDTH / 2, inner[1] - RING_WIDTH / 2, middle + STUB_WIDTH / 2, pad_bottom.bottom)
        return pins, track_count

    @staticmethod
    def _netlist(name, ports, chains, dev, width, length, switches):
        lines = [f".subckt {name} {' '.join(ports)}"]
        size = f"w={size_text(width)} l={size_text(length)}"
        for chain in chains:
            nodes = chain.nodes()
            for index in range(chain.count):
                lines.append(f"X{chain.name}_{index + 1} {nodes[index]} {nodes[index + 1]} {GROUND} {dev} {size}")
        for switch in switches:
            lines.append(f"X{switch.name} {switch.drain} {switch.gate} {switch.source} {GROUND} {SWITCH} "
                         f"w={size_text(switch.width)} l={size_text(SWITCH_LENGTH)} ng=1")
        for index in (1, 2):
            lines.append(f"X{DUMMY}_{index} {GROUND} {GROUND} {GROUND} {dev} {size}")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"
