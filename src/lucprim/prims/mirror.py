import re

from ..cell import Cell, CellError, check_name
from ..kit import Kit
from .mos import DUMMY, MAX_DUMMIES, MAX_UNITS, count, device, draw_units, name_part, netlist, size

MAX_BRANCHES = 8
SOURCES = {"common": "", "separate": "_ss", "bulk": "_sb"}  # each option and its suffix to the default name


def parse_ratio(ratio):
    """Unit counts of the reference and each output, from a text such as '1:1:2'."""
    text = str(ratio).strip()
    if not re.fullmatch(r"\d+(\s*:\s*\d+)+", text):
        raise CellError(f"ratio {ratio!r} is not of the form R:N1[:N2...] with whole numbers")
    try:
        counts = [int(part) for part in text.split(":")]
    except ValueError:
        # int() refuses a text of more than 4300 digits
        raise CellError(f"ratio has a count of more than 4300 digits, above the bound of {MAX_UNITS} units") from None
    if any(value == 0 for value in counts):
        raise CellError(f"ratio {ratio}: every count must be at least 1")
    if len(counts) > MAX_BRANCHES:
        raise CellError(f"ratio {ratio}: at most {MAX_BRANCHES} branches (a reference and {MAX_BRANCHES - 1} outputs)")
    return counts


def arrangement(counts):
    """Branch indices along the row, mirror-symmetric so that every branch's centroid is the row's centre.

    A symmetric row holds at most one branch with an odd count, at its centre; where more are odd, every
    count is doubled. Returns the order and the multiplier.
    """
    factor = 1 if sum(value % 2 for value in counts) <= 1 else 2
    ratio = ":".join(map(str, counts))
    counts = [value * factor for value in counts]
    if sum(counts) > MAX_UNITS:
        raise CellError(f"ratio {ratio} needs {sum(counts)} units in all, more than {MAX_UNITS}")
    middle = [index for index, value in enumerate(counts) if value % 2]
    keys = []
    for branch, value in enumerate(counts):
        half = value // 2
        keys += [((step + 0.5) / half, branch) for step in range(half)]
    left = [branch for _, branch in sorted(keys)]
    return left + middle + left[::-1], factor


def source_nets(sources, branches, bulk):
    """The source net of each branch and the nets that get a source track, for one of the SOURCES options."""
    if not isinstance(sources, str) or sources not in SOURCES:
        raise CellError(f"unknown sources {sources!r}: use {', '.join(SOURCES)}")
    if sources == "separate":
        nets = [f"S{index}" for index in range(branches)]
        return nets, nets
    net = bulk if sources == "bulk" else "S"
    return [net] * branches, [net]


class Mirror(Cell):
    """Unit MOS devices in one row, a reference D0 and outputs D1..Dn sharing gate G.

    With sources "common" every branch has source S, with "separate" branch k has its own source Sk, and
    with "bulk" the sources lie on the bulk net and their track is joined to the tap ring.
    """

    def __init__(self, dev="sg13_lv_pmos", w=4, l=1, ratio="1:1", dummies=1, sources="common", name=None, kit=None):
        info = device(dev)
        kit = kit or Kit()
        w = size(kit, dev, "w", w)
        l = size(kit, dev, "l", l)
        counts = parse_ratio(ratio)
        dummies = count("dummies", dummies, 0, MAX_DUMMIES)
        bulk = info["bulk"]
        branch_sources, tracks = source_nets(sources, len(counts), bulk)
        order, factor = arrangement(counts)
        drains = [f"D{index}" for index in range(len(counts))]
        roles = [DUMMY] * dummies + [drains[branch] for branch in order] + [DUMMY] * dummies
        default = f"mirror_{info['kind']}_{'_'.join(map(str, counts))}_w{name_part(w)}_l{name_part(l)}{SOURCES[sources]}"
        name = check_name(name or default)
        nets = {drain: (drain, "G", source) for drain, source in zip(drains, branch_sources)}
        layout, pins, pitch = draw_units(kit, name, dev, w, l, [roles], nets, ["G"], tracks, drains)
        ports = drains + ["G"] + [track for track in tracks if track != bulk] + [bulk]
        spice = netlist(name, ports, [roles], nets, bulk, dev, w, l)
        super().__init__(name, layout, spice, pins)
        self.roles = roles
        self.units = {drain: counts[index] * factor for index, drain in enumerate(drains)}
        self.factor = factor
        self.sources = sources
        self.pitch = pitch
