from ..cell import Cell, CellError


class Cap(Cell):
    def __init__(self, *arguments, **options):
        raise CellError("the cap primitive is not built yet")
