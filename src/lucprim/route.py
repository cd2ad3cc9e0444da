import klayout.db as db

from .cell import CellError
from .grid import Grid

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
VIA_RULES = {"Via1": ("V1_a", "V1_c1"), "Via2": ("Vn_a", "Vn_c1"), "Via3": ("Vn_a", "Vn_c1"), "Via4": ("Vn_a", "Vn_c1")}


class Drawing:
    """Shapes in um on one cell, on the kit's layers by name, stored in whole database units on the kit's grid.

    A coordinate off the grid raises CellError rather than being rounded, since rounding one edge of a shape
    can break the rule that its neighbour was placed by.
    """

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.grid = Grid(kit, layout.dbu)
        self._index = {}

    def index(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._index:
            self._index[key] = self.layout.layer(*self.kit.layer(name, purpose))
        return self._index[key]

    def rect(self, layer, x1, y1, x2, y2, purpose="drawing"):
        what = f"{layer} edge"
        x1, y1, x2, y2 = (self.grid.units(value, what) for value in (x1, y1, x2, y2))
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index(layer, purpose)).insert(box)
        return box.to_dtype(self.layout.dbu)

    def region(self, layer, region, purpose="drawing"):
        """A region in database units, every vertex of which must lie on the grid."""
        for polygon in region.each():
            for point in list(polygon.each_point_hull()) + [point for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)]:
                if point.x % self.grid.step or point.y % self.grid.step:
                    raise CellError(f"{layer} vertex ({point.x * self.layout.dbu:.6g}, {point.y * self.layout.dbu:.6g}) um lies "
                                    f"off the kit's {self.grid.size:g} um grid (a fault of the primitive)")
        self.cell.shapes(self.index(layer, purpose)).insert(region)

    def pad(self, lower, upper):
        """Half the side of the square metal pad that via() draws between two adjacent metals."""
        size_key, enclosure_key = VIA_RULES[VIAS[(lower, upper)]]
        return round(self.kit.rule(size_key) / 2 + self.kit.rule(enclosure_key), 3)

    def via(self, lower, upper, x, y):
        """One via between two adjacent metals at (x, y), with square pads on both."""
        name = VIAS[(lower, upper)]
        half = self.kit.rule(VIA_RULES[name][0]) / 2
        pad = self.pad(lower, upper)
        self.rect(name, x - half, y - half, x + half, y + half)
        self.rect(lower, x - pad, y - pad, x + pad, y + pad)
        self.rect(upper, x - pad, y - pad, x + pad, y + pad)

    def stack(self, lower, upper, x, y):
        """Vias from metal lower up to metal upper at one point."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            self.via(METALS[level], METALS[level + 1], x, y)

    def pin(self, layer, name, x1, y1, x2, y2):
        """A pin shape and a label of its net, on the metal's pin and text purposes, the label on the grid point
        at or below and left of the box's centre."""
        box = self.rect(layer, x1, y1, x2, y2, purpose="pin")
        self._text(layer, "text", name, self.grid.down(box.center().x), self.grid.down(box.center().y))
        return tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))

    def label(self, layer, name, x, y):
        """A text label of a net on the metal's label purpose, without a pin shape."""
        self._text(layer, "label", name, x, y)

    def _text(self, layer, purpose, name, x, y):
        what = f"{layer} label {name}"
        position = db.Trans(self.grid.units(x, what), self.grid.units(y, what))
        self.cell.shapes(self.index(layer, purpose)).insert(db.Text(name, position))

    def place(self, child, x, y, mirror=False):
        """An instance of child at (x, y), mirrored about its own x axis where mirror is set."""
        what = f"origin of {child.name}"
        displacement = db.Vector(self.grid.units(x, what), self.grid.units(y, what))
        transform = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, displacement)
        self.cell.insert(db.CellInstArray(child.cell_index(), transform))
