"""Clock figures at the stage capacitors"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .diode_table import read_rising

# Whole clock periods measured at the end of a run
CYCLES = 4

# Part of each phase over which its level is averaged, as shares of the phase from its first
# crossing of VIN / 2. It starts once the edge has settled and ends before the next edge starts.
PLATEAU = (0.5, 0.8)

# Points along each averaging window
SAMPLES = 64

# Targets of the clock chain at every corner (booster architecture, section Clock chain)
SWING = 0.95
DROOP = 2e-3
DEAD = 0.02
SUPPLY = 100e-6

# Columns that the bench's wrdata writes, each after its own time column
COLUMNS = ("clock1", "clock2", "vin_current", "pwell", "vout")


@dataclass(frozen=True)
class Figures:
    """What the clocks do over the last CYCLES periods, in SI units and shares of VIN or the period.

    `swing` and `droop` are the worse of the two clocks, `dead` the shorter of the two gaps
    between one clock falling through VIN / 2 and the other rising through it, and `edge` the slower
    10 to 90% edge of either clock. `supply` is the mean current drawn from VIN.
    """

    frequency: float
    swing: float
    droop: float
    dead: float
    edge: float
    duty1: float
    duty2: float
    supply: float
    pwell: float
    vout: float

    def lines(self):
        """The figures as 'name = number' lines."""
        values = {
            "f_clk_hz": self.frequency,
            "swing_pct": 100 * self.swing,
            "droop_mv": 1e3 * self.droop,
            "dead_pct": 100 * self.dead,
            "edge_pct": 100 * self.edge,
            "duty1_pct": 100 * self.duty1,
            "duty2_pct": 100 * self.duty2,
            "iin_ua": 1e6 * self.supply,
            "pwell_v": self.pwell,
            "vout_v": self.vout,
        }
        return [f"{name} = {value:.6g}" for name, value in values.items()]


def read(path, columns=COLUMNS):
    """{column: array} and the time axis of a bench's wrdata file of `columns`; a garbled file raises ValueError."""
    table = read_rising(path, 2 * len(columns))

    # check that every column shares the time axis
    time = table[:, 0]
    for index in range(1, len(columns)):
        if np.any(np.abs(table[:, 2 * index] - time) > 1e-15):
            raise ValueError(f"{path}: column {columns[index]} has a time axis of its own")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(columns)}


def crossings(time, voltage, level, rising):
    """Times at which a waveform crosses a level, upwards or downwards, by straight lines between points."""
    above = voltage - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    step = time[index + 1] - time[index]
    return time[index] - above[index] * step / (above[index + 1] - above[index])


def mean(time, voltage, start, end):
    """Time average of a waveform between two times, from SAMPLES points interpolated along it.

    Interpolation keeps the average sound where the simulator's steps are long against the window.
    """
    if not (time[0] <= start < end <= time[-1]):
        raise ValueError(f"no waveform between {start:g} s and {end:g} s to average")
    grid = np.linspace(start, end, SAMPLES)
    return float(np.trapezoid(np.interp(grid, time, voltage), grid) / (end - start))


def phase_levels(time, voltage, rises, falls, start, end):
    """Mean high and low level of one clock, each over the plateau of its phases inside [start, end]."""
    highs, lows = [], []
    first, last = PLATEAU
    for rise in rises[(rises >= start) & (rises < end)]:
        after = falls[falls > rise]
        if not len(after):
            continue
        fall = after[0]
        following = rises[rises > fall]
        if fall > end or not len(following) or following[0] > end:
            continue
        highs.append(mean(time, voltage, rise + first * (fall - rise), rise + last * (fall - rise)))
        lows.append(mean(time, voltage, fall + first * (following[0] - fall), fall + last * (following[0] - fall)))
    if not highs:
        raise ValueError("no whole phase of the clock inside the measured periods")
    return float(np.mean(highs)), float(np.mean(lows))


def edge_time(time, voltage, high, low, start, end):
    """The slowest 10 to 90% edge of a clock inside [start, end], rising or falling."""
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    slowest = 0.0
    for rising in (True, False):
        first = crossings(time, voltage, ten if rising else ninety, rising)
        second = crossings(time, voltage, ninety if rising else ten, rising)
        for moment in second[(second > start) & (second <= end)]:
            before = first[first < moment]
            if len(before):
                slowest = max(slowest, moment - before[-1])
    if slowest == 0.0:
        raise ValueError("no whole clock edge inside the measured periods")
    return slowest


def measure(time, columns, vin, cycles=CYCLES):
    """The clock figures over the last `cycles` periods of clock 1; fewer periods raise ValueError."""
    if not (isinstance(vin, (int, float)) and math.isfinite(vin) and vin > 0):
        raise ValueError(f"vin: {vin!r} is not a positive voltage")
    clock1, clock2 = columns["clock1"], columns["clock2"]
    middle = vin / 2

    # find the last whole periods of clock 1
    rises1, falls1 = crossings(time, clock1, middle, True), crossings(time, clock1, middle, False)
    rises2, falls2 = crossings(time, clock2, middle, True), crossings(time, clock2, middle, False)
    if len(rises1) < cycles + 1 or len(rises2) < cycles or len(falls2) < cycles:
        raise ValueError(f"fewer than {cycles} whole periods of both clocks through {middle:g} V")
    start, end = rises1[-1 - cycles], rises1[-1]
    period = (end - start) / cycles

    # average each clock's levels over the middle of its phases
    levels = [phase_levels(time, clock, rises, falls, start, end) for clock, rises, falls in ((clock1, rises1, falls1), (clock2, rises2, falls2))]
    swing = min(high - low for high, low in levels)
    droop = max(max(vin - high, low) for high, low in levels)

    # measure both gaps between one clock falling and the other rising
    gaps = []
    for falls, rises in ((falls1, rises2), (falls2, rises1)):
        for fall in falls[(falls >= start) & (falls < end)]:
            later = rises[rises > fall]
            if len(later) and later[0] <= end + period:
                gaps.append(later[0] - fall)
    if not gaps:
        raise ValueError("no gap between the clocks inside the measured periods")

    # measure each clock's share of the period above VIN / 2
    duties = []
    for rises, falls in ((rises1, falls1), (rises2, falls2)):
        highs = [falls[falls > rise][0] - rise for rise in rises[(rises >= start) & (rises < end)] if len(falls[falls > rise])]
        if not highs:
            raise ValueError("no whole high phase inside the measured periods")
        duties.append(float(np.mean(highs)) / period)

    # take the slower edge of the two clocks
    edge = max(edge_time(time, clock, high, low, start, end) for clock, (high, low) in zip((clock1, clock2), levels))
    return Figures(
        frequency=1 / period,
        swing=swing / vin,
        droop=droop,
        dead=min(gaps) / period,
        edge=edge / period,
        duty1=duties[0],
        duty2=duties[1],
        supply=-mean(time, columns["vin_current"], start, end),
        pwell=mean(time, columns["pwell"], start, end),
        vout=mean(time, columns["vout"], start, end),
    )


def misses(figures, floor):
    """The targets that the figures miss at a corner whose clock floor is `floor` Hz, as short texts.

    A corner with no floor (None) misses the clock target, since no clock there meets VOUT and
    start-up.
    """
    found = []
    if floor is None:
        found.append("no clock meets VOUT and start-up here")
    elif figures.frequency < floor:
        found.append(f"clock {figures.frequency / 1e3:.0f} kHz under the floor of {floor / 1e3:.0f} kHz")
    if figures.swing < SWING:
        found.append(f"swing {100 * figures.swing:.1f}% under {100 * SWING:.0f}%")
    if figures.droop > DROOP:
        found.append(f"droop {1e3 * figures.droop:.1f} mV over {1e3 * DROOP:.0f} mV")
    if figures.dead < DEAD:
        found.append(f"dead time {100 * figures.dead:.1f}% under {100 * DEAD:.0f}%")
    if figures.supply > SUPPLY:
        found.append(f"VIN current {1e6 * figures.supply:.0f} uA over {1e6 * SUPPLY:.0f} uA")
    return found


def post(name, figures_of):
    """Print, as signoff's post script `name`, what `figures_of(folder, vin)` gives for the run in $SIGNOFF_DIR at VIN $SIGNOFF_VDD."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = figures_of(folder, float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures.lines()))
    return 0


def figures_of(folder, vin):
    """The clock figures of the sizing bench's run in `folder`."""
    time, columns = read(Path(folder) / "clock_chain.txt")
    return measure(time, columns, vin)


def main(argv=None):
    """Print the figures of the run in $SIGNOFF_DIR, as signoff's post script."""
    return post("clock_figures", figures_of)


if __name__ == "__main__":
    sys.exit(main())
