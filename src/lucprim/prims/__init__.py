from .npn import Npn
from .ring import Ring

__all__ = ["Npn", "Ring"]
