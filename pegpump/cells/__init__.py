"""pegpump cells"""

from .body_bias import BodyBias
from .booster import Booster
from .clock_buffer import ClockBuffer
from .clock_drive import ClockDrive
from .dickson_pump import DicksonPump
from .dnw_ring import DnwRing
from .inverter import Inverter
from .isolated_inverter import IsolatedInverter
from .mim_array import MimArray
from .native_diode import NativeDiode
from .nonoverlap import Nonoverlap
from .nor import Nor
from .ring_oscillator import RingOscillator
from .tap_ring import TapRing

__all__ = [
    "BodyBias",
    "Booster",
    "ClockBuffer",
    "ClockDrive",
    "DicksonPump",
    "DnwRing",
    "Inverter",
    "IsolatedInverter",
    "MimArray",
    "NativeDiode",
    "Nonoverlap",
    "Nor",
    "RingOscillator",
    "TapRing",
]
