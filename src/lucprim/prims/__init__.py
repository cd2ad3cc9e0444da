from .mirror import Mirror
from .npn import Npn
from .pair import Pair
from .ring import Ring

__all__ = ["Mirror", "Npn", "Pair", "Ring"]
