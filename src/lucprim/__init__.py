from .cell import Cell, CellError, Pin
from .kit import Kit, KitError
from .pcell import PCellError
from .prims import Cap, Mirror, Mos, Npn, Pair, Res, Ring

__all__ = ["Cap", "Cell", "CellError", "Kit", "KitError", "Mirror", "Mos", "Npn", "Pair", "PCellError", "Pin", "Res", "Ring"]
