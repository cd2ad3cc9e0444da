import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
VIA_RULES = {"Via1": ("V1_a", "V1_c1"), "Via2": ("Vn_a", "Vn_c1"), "Via3": ("Vn_a", "Vn_c1"), "Via4": ("Vn_a", "Vn_c1")}


class Drawing:
    """Shapes in um on one cell, on the kit's layers by name."""

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self._index = {}

    def index(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._index:
            self._index[key] = self.layout.layer(*self.kit.layer(name, purpose))
        return self._index[key]

    def rect(self, layer, x1, y1, x2, y2, purpose="drawing"):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index(layer, purpose)).insert(box)
        return box

    def region(self, layer, region, purpose="drawing"):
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
        """A pin shape and a label of its net, on the metal's pin and text purposes."""
        box = self.rect(layer, x1, y1, x2, y2, purpose="pin")
        self.cell.shapes(self.index(layer, "text")).insert(db.DText(name, box.center().x, box.center().y))
        return tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))

    def label(self, layer, name, x, y):
        """A text label of a net on the metal's label purpose, without a pin shape."""
        self.cell.shapes(self.index(layer, "label")).insert(db.DText(name, x, y))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
