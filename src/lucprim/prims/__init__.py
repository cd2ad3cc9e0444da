from .cap import Cap
from .mirror import Mirror
from .npn import Npn
from .pair import Pair
from .res import Res
from .ring import Ring

__all__ = ["Cap", "Mirror", "Npn", "Pair", "Res", "Ring"]
