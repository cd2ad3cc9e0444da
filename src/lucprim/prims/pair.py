from ..cell import Cell, CellError, check_name
from ..kit import Kit
from .mos import DUMMY, MAX_DUMMIES, MAX_UNITS, count, device, draw_units, name_part, netlist, size

STYLES = ("abab", "abba", "quad")


def arrangement(style, fingers):
    """Rows of 'A' and 'B' units, before dummies are added at the row ends."""
    if style not in STYLES:
        raise CellError(f"unknown style {style!r}: use {', '.join(STYLES)}")
    fingers = count("fingers", fingers, 1, MAX_UNITS // 2)
    if style == "abab":
        return [["A", "B"] * fingers]
    if fingers % 2:
        raise CellError(f"fingers {fingers}: style {style} needs an even count for a common centroid")
    if style == "abba":
        return [["A", "B", "B", "A"] * (fingers // 2)]
    return [["A", "B"] * (fingers // 2), ["B", "A"] * (fingers // 2)]


class Pair(Cell):
    """Two matched devices A and B of equal unit fingers with a common source S."""

    def __init__(self, dev="sg13_lv_nmos", w=2, l=1, fingers=2, style="abba", dummies=1, name=None, kit=None):
        info = device(dev)
        kit = kit or Kit()
        w = size(kit, dev, "w", w)
        l = size(kit, dev, "l", l)
        rows = arrangement(style, fingers)
        dummies = count("dummies", dummies, 0, MAX_DUMMIES)
        rows = [[DUMMY] * dummies + row + [DUMMY] * dummies for row in rows]
        name = check_name(name or f"pair_{info['kind']}_{style}_{fingers}_w{name_part(w)}_l{name_part(l)}")
        bulk = info["bulk"]
        nets = {"A": ("DA", "GA", "S"), "B": ("DB", "GB", "S")}
        layout, pins, pitch = draw_units(kit, name, dev, w, l, rows, nets, ["GA", "GB"], "S", ["DA", "DB"])
        spice = netlist(name, ["DA", "DB", "GA", "GB", "S", bulk], rows, nets, bulk, dev, w, l)
        super().__init__(name, layout, spice, pins)
        self.rows = rows
        self.style = style
        self.fingers = fingers
        self.pitch = pitch
