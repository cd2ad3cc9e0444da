from .cell import Cell, CellError, Pin
from .kit import Kit, KitError
from .pcell import PCellError
from .prims import Npn, Ring

__all__ = ["Cell", "CellError", "Kit", "KitError", "Npn", "PCellError", "Pin", "Ring"]
