"""pegpump: SKY130 layout primitives and a low-voltage booster"""

from .builder import build
from .units import um

__all__ = ["build", "um"]
