from .cap import Cap
from .mirror import Mirror
from .mos import Mos
from .npn import Npn
from .pair import Pair
from .res import Res
from .ring import Ring

__all__ = ["Cap", "Mirror", "Mos", "Npn", "Pair", "Res", "Ring"]
