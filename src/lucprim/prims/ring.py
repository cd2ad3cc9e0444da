import math
import numbers
import re

import klayout.db as db

from ..cell import Cell, CellError, Pin, check_name
from ..grid import refuse_off_grid
from ..kit import Kit
from ..pcell import run_pcells
from ..layout import assemble

GROUND_NETS = ("VSS", "GND", "VSUB")
SUPPLY_NETS = ("VDD", "VCC")
TAPS = ("ptap1", "ntap1")
TILE_GAP = 0.1  # keeps the contact arrays of neighbouring tap tiles 0.24 um apart
MAX_WIDTH = 10.0
# two ring sides of the largest width make 980 um, and the NWell's margin keeps the cell below 1 mm
MAX_BOX_SIDE = 960.0
# keeps the ring well inside the 2.1 mm that a 32-bit coordinate reaches at the 1 nm database unit
MAX_COORDINATE = 1000.0


def tap_for(net):
    """ptap1 for a ground net, ntap1 for a supply net, judged by the net's name."""
    upper = net.upper()
    if upper.startswith(GROUND_NETS):
        return "ptap1"
    if upper.startswith(SUPPLY_NETS):
        return "ntap1"
    raise CellError(f"unknown net {net}: a ring net starts with {', '.join(GROUND_NETS + SUPPLY_NETS)}, or give the tap")


def check_ring_options(kit, net, tap, width):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", net or ""):
        raise CellError(f"net name {net!r} is not a plain identifier")
    tap = tap or tap_for(net)
    if tap not in TAPS:
        raise CellError(f"unknown tap {tap}: use {' or '.join(TAPS)}")
    if isinstance(width, bool) or not isinstance(width, numbers.Real) or not math.isfinite(width):
        raise CellError(f"ring width {width!r} is not a finite number of um")
    minimum = float(kit.rules[f"{tap}_minLW"].rstrip("u"))
    if tap == "ntap1":
        minimum = max(minimum, kit.rule("NBL_a"))
    if not width >= minimum:
        raise CellError(f"ring width {width} um is below the {tap} minimum of {minimum} um")
    if width > MAX_WIDTH:
        raise CellError(f"ring width {width} um is above the maximum of {MAX_WIDTH:g} um")
    refuse_off_grid(kit, "ring width", width)
    return tap


def check_ring_box(kit, box):
    """The inner edge x1, y1, x2, y2 as floats, finite, on the grid, non-empty and within the bounds."""
    try:
        x1, y1, x2, y2 = (float(value) for value in box)
    except (TypeError, ValueError):
        raise CellError(f"ring box {box!r} is not four numbers x1,y1,x2,y2 in um") from None
    for value in (x1, y1, x2, y2):
        if not math.isfinite(value):
            raise CellError(f"ring box {box}: coordinate {value} is not a finite number")
        if abs(value) > MAX_COORDINATE:
            raise CellError(f"ring box {box}: coordinate {value:.10g} um lies outside -{MAX_COORDINATE:g} to {MAX_COORDINATE:g} um")
    for key, value in zip(("x1", "y1", "x2", "y2"), (x1, y1, x2, y2)):
        refuse_off_grid(kit, f"ring box {key}", value)
    if not (x2 > x1 and y2 > y1):
        raise CellError(f"ring box {box} is empty")
    for side in (x2 - x1, y2 - y1):
        if side > MAX_BOX_SIDE:
            raise CellError(f"ring box {box}: side {side:.10g} um is above the maximum of {MAX_BOX_SIDE:g} um")
    return x1, y1, x2, y2


def check_ring_hole(kit, tap, box):
    """Refuses a box whose hole would break a spacing or enclosed-area rule of the ring's own layers.

    The implant (ptap1) or the NWell and nBuLay (ntap1) are grown into the hole as well, so the hole in them
    is narrower than the box by twice the growth.
    """
    x1, y1, x2, y2 = box
    width, height = x2 - x1, y2 - y1
    least = max(kit.rule("Act_b"), kit.rule("M1_b"))
    areas = [(width * height, kit.rule("Act_e"))]
    if tap == "ptap1":
        grow = kit.rule("pSD_c1")
        least = max(least, 2 * grow + kit.rule("pSD_b"))
        areas.append(((width - 2 * grow) * (height - 2 * grow), kit.rule("pSD_l")))
    else:
        least = max(least, 2 * kit.rule("NW_e") + max(kit.rule("NW_b"), kit.rule("NBL_b")))
    for side in (width, height):
        if side < least - 1e-9:
            raise CellError(f"ring box {box}: side {side:.10g} um is below the {least:g} um that the hole of the {tap} ring needs")
    if any(area < smallest - 1e-9 for area, smallest in areas):
        raise CellError(f"ring box {box}: the hole of the {tap} ring is below the kit's smallest enclosed area")


def tile_side(kit, width):
    """The side of the square tap tile for a ring of this width: the width, less one grid step where the width
    is an odd number of steps, since the kit's tap PCell centres its contacts in the tile."""
    grid = kit.rule("grid")
    steps = round(width / grid)
    return round((steps - steps % 2) * grid, 6)


def tile_variant(kit, prefix, tap, width):
    """The one tap tile that a ring of this width is built from, as a PCell variant."""
    side = tile_side(kit, width)
    return {f"{prefix}_tap": (tap, {"w": f"{side:g}u", "l": f"{side:g}u"})}


def draw_ring(draw, tile, tap, outer, width, net):
    """A ring of tap tiles from the kit's PCell, joined into one loop by own Activ, implant, well and Metal1.

    Returns the ring's pin, a labelled piece of its Metal1 at the middle of the bottom side.
    """
    kit = draw.kit
    x1, y1, x2, y2 = outer
    pitch = tile_side(kit, width) + TILE_GAP
    grid = draw.grid
    for low, high, fixed in ((x1, x2, y1), (x1, x2, y2 - width)):
        for x in _tile_positions(low, high, pitch, grid):
            draw.place(tile, x, fixed)
    for low, high, fixed in ((y1 + width + TILE_GAP, y2 - width - TILE_GAP, x1), (y1 + width + TILE_GAP, y2 - width - TILE_GAP, x2 - width)):
        for y in _tile_positions(low, high, pitch, grid):
            draw.place(tile, fixed, y)

    dbu = draw.layout.dbu
    loop = _box_region(outer, dbu) - _box_region((x1 + width, y1 + width, x2 - width, y2 - width), dbu)
    draw.region("Activ", loop)
    draw.region("Metal1", loop)
    if tap == "ptap1":
        draw.region("pSD", loop.sized(round(kit.rule("pSD_c1") / dbu)))
    else:
        grow = round(kit.rule("NW_e") / dbu)
        draw.region("NWell", loop.sized(grow))
        draw.region("nBuLay", loop.sized(grow))
    low, high = draw.grid.span((x1 + x2) / 2, width)
    box = draw.pin("Metal1", net, low, y1, high, y1 + width)
    return Pin(net, "Metal1", box, "supply")


def _tile_positions(low, high, pitch, grid):
    """Tile origins centred between low and high, on the kit's drawing grid."""
    count = int((high - low + TILE_GAP + 1e-9) // pitch)
    if count < 1:
        return []
    start = grid.down(low + ((high - low) - (count * pitch - TILE_GAP)) / 2)
    return [grid.down(start + index * pitch) for index in range(count)]


def _box_region(box, dbu):
    return db.Region(db.DBox(*box).to_itype(dbu))


class Ring(Cell):
    """A closed tap ring whose inner edge is the given box, Metal1 over the tap, labelled with its net."""

    def __init__(self, net="VSS", box=(0.0, 0.0, 20.0, 20.0), width=1.0, tap=None, name=None, kit=None):
        kit = kit or Kit()
        tap = check_ring_options(kit, net, tap, width)
        x1, y1, x2, y2 = check_ring_box(kit, box)
        check_ring_hole(kit, tap, (x1, y1, x2, y2))
        name = check_name(name or f"ring_{net.lower()}")
        pieces = run_pcells(kit, tile_variant(kit, name, tap, width))
        layout, top, draw, (tile,) = assemble(kit, pieces, name, [f"{name}_tap"])
        pin = draw_ring(draw, tile, tap, (x1 - width, y1 - width, x2 + width, y2 + width), width, net)
        spice = f".subckt {name} {net}\n.ends {name}\n"
        super().__init__(name, layout, spice, [pin])
        self.net = net
        self.tap = tap
        self.box = (x1, y1, x2, y2)
