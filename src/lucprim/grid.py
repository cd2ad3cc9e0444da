import math

from .cell import CellError

# a length within this many database units of a whole one is that whole one (float noise of um arithmetic)
NOISE = 1e-6


def refuse_off_grid(kit, key, value):
    """A size given by the user, refused unless it is a whole number of the kit's grid steps."""
    grid = kit.rule("grid")
    if abs(value / grid - round(value / grid)) > NOISE:
        raise CellError(f"{key} {value:.10g} um is not a multiple of the kit's {grid:g} um grid")
    return value


class Grid:
    """The kit's manufacturing grid on a layout's database unit; lengths in um go in and come out."""

    def __init__(self, kit, dbu):
        self.size = kit.rule("grid")
        self.dbu = dbu
        self.step = round(self.size / dbu)
        if self.step < 1 or abs(self.step * dbu - self.size) > NOISE * dbu:
            raise CellError(f"the kit's grid of {self.size:g} um is not a whole number of database units of {dbu:g} um")

    def _units(self, value):
        exact = value / self.dbu
        units = round(exact)
        if abs(exact - units) > NOISE:
            return None
        return units

    def on(self, value):
        units = self._units(value)
        return units is not None and units % self.step == 0

    def units(self, value, what="coordinate"):
        """A length on the grid as whole database units. A length off the grid is a fault of the primitive."""
        units = self._units(value)
        if units is None or units % self.step:
            raise CellError(f"{what} {value:.6g} um lies off the kit's {self.size:g} um grid (a fault of the primitive)")
        return units

    def _length(self, steps):
        return round(steps * self.step * self.dbu, 9)

    def _steps(self, value):
        return value / (self.step * self.dbu)

    def down(self, value):
        return self._length(math.floor(self._steps(value) + NOISE))

    def up(self, value):
        return self._length(math.ceil(self._steps(value) - NOISE))

    def even_up(self, value):
        """Rounded up to an even number of grid steps, so that half of it is on the grid as well."""
        return self._length(2 * math.ceil(self._steps(value) / 2 - NOISE))

    def span(self, centre, width):
        """Low and high edge of a length width about centre, the low edge rounded down onto the grid."""
        low = self.down(centre - width / 2)
        return low, self._length(round(self._steps(low) + self._steps(width)))
