"""pegpump cells"""

from .dickson_pump import DicksonPump
from .mim_array import MimArray
from .native_diode import NativeDiode
from .tap_ring import TapRing

__all__ = ["DicksonPump", "MimArray", "NativeDiode", "TapRing"]
