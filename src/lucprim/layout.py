import klayout.db as db

from .cell import Cell, CellError, Pin, check_name
from .kit import Kit
from .route import METALS, VIAS, Drawing

__all__ = ["Block", "Drawing", "METALS", "Placed", "VIAS", "assemble", "copy_cell"]

DBU = 0.001


def copy_cell(source_layout, name, target_layout):
    """Copy a cell and the cells under it from one layout into another, under the same name."""
    target = target_layout.create_cell(name)
    target.copy_tree(source_layout.cell(name))
    return target


def assemble(kit, pieces, name, parts):
    """A new layout with an empty top cell, a Drawing on it, and a copy of each named PCell piece."""
    layout = db.Layout()
    layout.dbu = pieces.dbu
    top = layout.create_cell(name)
    copies = [copy_cell(pieces, part, layout) for part in parts]
    return layout, top, Drawing(kit, layout, top), copies


class Placed:
    """A cell placed in a block at (x, y), with its box and pins in the block's coordinates."""

    def __init__(self, cell, x, y):
        self.cell = cell
        self.x = x
        self.y = y
        left, bottom, right, top = cell.bbox()
        self.box = tuple(round(value, 3) for value in (left + x, bottom + y, right + x, top + y))

    def pins(self, name):
        moved = []
        for pin in self.cell.pins:
            if pin.name == name:
                x1, y1, x2, y2 = pin.box
                box = tuple(round(value, 3) for value in (x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y))
                moved.append(Pin(pin.name, pin.layer, box, pin.direction))
        return moved

    def pin(self, name):
        found = self.pins(name)
        if len(found) != 1:
            raise CellError(f"cell {self.cell.name} has {len(found)} pins {name}, not one")
        return found[0]


class Block:
    """A top cell built from placed cells and the block's own wires, vias and pins."""

    def __init__(self, name, kit=None):
        self.name = check_name(name)
        self.kit = kit or Kit()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.draw = Drawing(self.kit, self.layout, self.top)
        self.placed = []
        self._copies = {}

    def place(self, cell, x, y):
        """An instance of a cell at (x, y). Each cell's layout is copied in once, and two different cells
        of one name are refused, since the second would silently take the first one's shapes.

        The copy keeps no labels or pin shapes of its own, so that only the block's ports name nets: a
        flattened layout would otherwise join two pins of one name in different cells, such as the
        sources S of two primitives."""
        if abs(cell.layout.dbu - DBU) > 1e-12:
            raise CellError(f"cell {cell.name} has a database unit of {cell.layout.dbu:g} um, not {DBU:g} um")
        copied = self._copies.get(cell.name)
        if copied is None:
            names = [cell.name] + [cell.layout.cell(index).name for index in cell.top.called_cells()]
            for name in names:
                if name == self.name or self.layout.has_cell(name):
                    raise CellError(f"block {self.name} already holds a cell named {name}")
            copied = (cell, copy_cell(cell.layout, cell.top.name, self.layout))
            self._strip(copied[1])
            self._copies[cell.name] = copied
        elif copied[0] is not cell:
            raise CellError(f"block {self.name} already holds another cell named {cell.name}")
        self.draw.place(copied[1], x, y)
        placed = Placed(cell, x, y)
        self.placed.append(placed)
        return placed

    def _strip(self, cell):
        """Takes the labels and pin shapes off a copied cell's own top; the kit's device cells under it keep theirs."""
        pin_layers = {self.layout.find_layer(*self.kit.layer(*key.split(".")))
                      for key in self.kit.layers if key.endswith(".pin")}
        for index in self.layout.layer_indexes():
            shapes = cell.shapes(index)
            if index in pin_layers:
                shapes.clear()
                continue
            for shape in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(shape)

    def port(self, layer, name, box, direction="inout"):
        """A labelled pin of the block on metal."""
        Pin(name, layer, tuple(box), direction)
        drawn = self.draw.pin(layer, name, *box)
        return Pin(name, layer, drawn, direction)

    def wire(self, layer, width, points):
        """A path of straight segments of one width through the points, each joint covered by a square."""
        if len(points) < 2:
            raise CellError("a wire needs at least two points")
        half = width / 2
        segments = list(zip(points, points[1:]))
        for (x1, y1), (x2, y2) in segments:
            if x1 != x2 and y1 != y2:
                raise CellError(f"wire segment ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) is neither horizontal nor vertical")
        for (x1, y1), (x2, y2) in segments:
            self.draw.rect(layer, round(min(x1, x2) - half, 3), round(min(y1, y2) - half, 3),
                           round(max(x1, x2) + half, 3), round(max(y1, y2) + half, 3))

    def cell(self, spice, pins):
        return Cell(self.name, self.layout, spice, pins)
