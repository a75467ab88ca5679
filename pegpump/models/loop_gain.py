"""Ring loop gain"""

import math
from dataclasses import dataclass

import numpy as np

from .diode_table import read_rising

# Margin that a ring's loop gain must show where its phase reaches -180 degrees (booster architecture,
# section Clock drive: above 1 with margin); a factor of 2 is 6 dB
MARGIN = 2.0

# Phase, degrees, beyond which the loop gain at the lowest frequency counts as positive feedback
LATCH_PHASE = 90.0


@dataclass(frozen=True)
class Loop:
    """A ring's small-signal loop gain L at its balanced point.

    `low` and `low_phase` are |L| and its phase at the lowest frequency. A loop whose phase there lies
    beyond LATCH_PHASE either way feeds back positively at DC: its stages latch, and the balanced point
    is unstable whatever the gain at higher frequencies. `crossing` is the frequency at which the
    phase, unwrapped from the lowest frequency, first reaches -180 degrees, and `gain` is |L| there;
    both are None where it never does.
    """

    low: float
    low_phase: float
    crossing: float | None
    gain: float | None

    @property
    def latches(self):
        return abs(self.low_phase) > LATCH_PHASE

    def starts(self, margin=MARGIN):
        """Whether the loop check passes: a gain of at least `margin` where the phase reaches -180 degrees."""
        return self.gain is not None and self.gain >= margin

    def words(self):
        if self.latches:
            return f"latches at DC, |L| {self.low:.3g}"
        if self.crossing is None:
            return f"|L| {self.low:.3g} at DC, phase never reaches -180 degrees"
        return f"|L| {self.gain:.3g} at {self.crossing / 1e6:.3g} MHz, {self.low:.3g} at DC"


def read(path):
    """Frequency and complex loop gain from a wrdata file of L's real and imaginary parts on one frequency column."""
    table = read_rising(path, 3, "frequency", positive=True)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def measure(frequency, loop):
    """The Loop of a loop gain sampled on a rising frequency axis."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise ValueError("loop gain: need at least two frequencies, each with one value")
    if np.any(np.abs(loop) == 0):
        raise ValueError("loop gain: a value is zero, so its phase is undefined")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    low, low_phase = float(abs(loop[0])), float(phase[0])

    # find the first crossing of -180 degrees below the phase at the lowest frequency
    target = low_phase - 180.0 if abs(low_phase) > LATCH_PHASE else -180.0
    below = np.nonzero(phase <= target)[0]
    if not len(below) or below[0] == 0:
        return Loop(low, low_phase, None, None)
    after = below[0]
    before = after - 1
    share = (target - phase[before]) / (phase[after] - phase[before])
    crossing = float(math.exp(math.log(frequency[before]) + share * math.log(frequency[after] / frequency[before])))
    gain = float(np.exp(np.interp(math.log(crossing), np.log(frequency[before : after + 1]), np.log(np.abs(loop[before : after + 1])))))
    return Loop(low, low_phase, crossing, gain)


@dataclass(frozen=True)
class SingleStage:
    """The hand model of one inverter of a single-ended ring at its balanced point, in SI units.

    The pull-down's transconductance works against the pull-down's output conductance and the load's,
    which, with its gate on its own source, is its output conductance and its body transconductance.
    The node holds the next stage's gate, this stage's drain and the load's source, and a capacitor.
    """

    gm: float
    output_conductance: float
    capacitance: float

    @property
    def gain(self):
        return self.gm / self.output_conductance

    def loop(self):
        """A Loop of three equal single-pole stages: -180 degrees at sqrt(3) times the pole, where |L| is the gain cubed over 8."""
        pole = self.output_conductance / (2 * math.pi * self.capacitance)
        return Loop(self.gain**3, 0.0, math.sqrt(3) * pole, (self.gain / 2) ** 3)


def single_stage(figures, mim):
    """The hand model of a single-ended stage from the loop bench's printed figures and its capacitor, F."""
    needed = ("pull_down_gm", "pull_down_gds", "pull_down_cgg", "pull_down_cdd", "pull_down_cgso", "pull_down_cgdo", "pull_down_capbd",
              "load_gds", "load_gmbs", "load_css", "load_capbs")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"loop bench: no {', '.join(missing)} among the figures")
    value = {name: figures[name] for name in needed}
    if value["pull_down_gm"] <= 0:
        raise ValueError(f"loop bench: pull_down_gm of {value['pull_down_gm']:g} S is no transconductance")

    # sum the node's conductance and capacitance
    conductance = value["pull_down_gds"] + value["load_gds"] + value["load_gmbs"]
    gate = value["pull_down_cgg"] + value["pull_down_cgso"] + value["pull_down_cgdo"]
    drain = value["pull_down_cdd"] + value["pull_down_cgdo"] + value["pull_down_capbd"]
    source = value["load_css"] + value["load_capbs"]
    return SingleStage(value["pull_down_gm"], conductance, gate + drain + source + mim)
