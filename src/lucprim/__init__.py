from .cell import Cell, CellError, Pin
from .kit import Kit, KitError
from .pcell import PCellError
from .prims import Mirror, Npn, Pair, Ring

__all__ = ["Cell", "CellError", "Kit", "KitError", "Mirror", "Npn", "Pair", "PCellError", "Pin", "Ring"]
