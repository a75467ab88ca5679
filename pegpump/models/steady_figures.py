"""Steady-state figures of the booster"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import clock_figures
from .startup_figures import cpu_seconds, log_text

# Level that VOUT must reach (specification row vout_2meg)
LEVEL = 1.0

# Move of the extrapolated VOUT from one window to the next under which the run stops, V
TOLERANCE = 1e-3

# Windows between the three means that are extrapolated. Three neighbouring windows of 20 periods
# shrink by only 3% from one to the next at tt, where the output's time constant is about 32
# windows, so that a microvolt of ripple moves their extrapolation by a millivolt.
SPACING = 10

# Waveforms and log that the bench leaves in its run folder
WAVEFORMS = "steady.txt"
LOG = "run.log"

# Lines that the bench's control block echoes
SETUP_LINE = re.compile(r"^settle: period (\S+) s step (\S+) s window (\S+) s load (\S+) ohm tolerance (\S+) V spacing (\S+)$")
WINDOW_LINE = re.compile(r"^settle: window (\d+) from (\S+) to (\S+)$")
MEAN_LINE = re.compile(r"^window_mean\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)$")
END_LINE = re.compile(r"^settle: windows (\d+) settled (\S+)$")


@dataclass(frozen=True)
class Settling:
    """Where the settling rule stopped: the window count, the extrapolated VOUT, or None where it never settled."""

    windows: int
    vout: float | None


@dataclass(frozen=True)
class Figures:
    """What one steady run gives, in SI units and shares.

    `vout` is the settled, extrapolated VOUT, or None where the rule never settled. `clock` holds the
    clock figures over the last periods, or None where the clock does not run. `supply` is the VIN
    current extrapolated from the same windows as VOUT, or None where the run never settled. `window`
    and `output` are the mean VIN current and VOUT over the last window.
    """

    vout: float | None
    windows: int
    clock: clock_figures.Figures | None
    supply: float | None
    window: float
    output: float
    vin: float
    load: float
    cpu: float

    @property
    def efficiency(self):
        """Output power over VIN power when settled, or None."""
        if self.vout is None:
            return None
        return (self.vout ** 2 / self.load) / (self.vin * self.supply)

    def lines(self):
        """The figures as 'name = number' lines, leaving out those that the run did not give."""
        values = {}
        if self.vout is not None:
            values["vout_2meg"] = self.vout
            values["pass_2meg"] = 1 if self.vout >= LEVEL else 0
        values["settled"] = 0 if self.vout is None else 1
        values["windows"] = self.windows
        values["clock_runs"] = 0 if self.clock is None else 1
        if self.clock is not None:
            values["f_clk_hz"] = self.clock.frequency
            values["swing_pct"] = 100 * self.clock.swing
            values["droop_mv"] = 1e3 * self.clock.droop
            values["dead_pct"] = 100 * self.clock.dead
            values["edge_pct"] = 100 * self.clock.edge
            values["pwell_v"] = self.clock.pwell
        if self.supply is not None:
            values["iin_ua"] = 1e6 * self.supply
        values["iin_window_ua"] = 1e6 * self.window
        values["vout_window_v"] = self.output
        if self.efficiency is not None:
            values["eff_2meg_pct"] = 100 * self.efficiency
        values["cpu_s"] = self.cpu
        return [f"{name} = {value:.6g}" for name, value in values.items()]


def extrapolate(first, second, third):
    """The limit of three window means by Aitken's rule, or None where they do not close in on one.

    Means that turn (one rise and one fall) stand at the last of them, since they already lie within
    the ripple. A run whose rise does not shrink has no limit.
    """
    rise_one, rise_two = second - first, third - second
    if rise_one * rise_two <= 0:
        return third
    ratio = rise_two / rise_one
    if ratio >= 1:
        return None
    return third + rise_two * ratio / (1 - ratio)


def settle(means, tolerance=TOLERANCE, spacing=SPACING):
    """The settling rule over a run's window means, in order.

    From window 2 * spacing + 1 on, the means of each window and of the windows `spacing` and twice
    `spacing` before it are extrapolated, and the run settles at the first window whose
    extrapolation lies within `tolerance` of the one before.
    """
    previous = None
    for count in range(2 * spacing + 1, len(means) + 1):
        extrapolated = extrapolate(means[count - 1 - 2 * spacing], means[count - 1 - spacing], means[count - 1])
        if extrapolated is not None and previous is not None and abs(extrapolated - previous) < tolerance:
            return Settling(count, extrapolated)
        previous = extrapolated
    return Settling(len(means), None)


def window_mean(time, values, start, end):
    """The exact time average of a piecewise-linear waveform between two times."""
    if not (time[0] <= start < end <= time[-1] * (1 + 1e-9)):
        raise ValueError(f"no waveform between {start:g} s and {end:g} s to average")
    end = min(end, time[-1])
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.trapezoid(levels, points) / (end - start))


@dataclass(frozen=True)
class Log:
    """What the bench's control block echoes: the load, the tolerance, each window and its mean, and its own stop."""

    load: float
    tolerance: float
    spacing: int
    windows: list
    means: list
    settled: bool


def read_log(text):
    """The Log of a run; a missing or garbled line raises ValueError.

    The window means are the ones that ngspice measured and printed, which it keeps to seven digits,
    so that the rule here sees the same numbers as the bench's own.
    """
    load = tolerance = spacing = ended = None
    windows, means = [], []
    for line in text.splitlines():
        line = line.strip()
        try:
            if match := MEAN_LINE.match(line):
                means.append(float(match[1]))
            elif not line.startswith("settle:"):
                continue
            elif match := SETUP_LINE.match(line):
                load, tolerance, spacing = float(match[4]), float(match[5]), float(match[6])
            elif match := WINDOW_LINE.match(line):
                if int(match[1]) != len(windows) + 1:
                    raise ValueError(f"window {match[1]} follows window {len(windows)}")
                windows.append((float(match[2]), float(match[3])))
            elif match := END_LINE.match(line):
                ended = (int(match[1]), float(match[2]))
            else:
                raise ValueError("no such line")
        except ValueError as error:
            raise ValueError(f"a settling line that can't be read ({error}): {line}") from None
    if load is None or not (math.isfinite(load) and load > 0 and math.isfinite(tolerance) and tolerance > 0):
        raise ValueError("the log gives no load and tolerance")
    if spacing < 1 or spacing != int(spacing):
        raise ValueError(f"the log's spacing of {spacing:g} windows is not a whole number")
    if not windows or ended is None or ended[0] != len(windows) or len(means) != len(windows):
        raise ValueError(f"the log's {len(windows)} windows, {len(means)} means and its end don't agree")
    return Log(load, tolerance, int(spacing), windows, means, ended[1] == 1)


def measure(time, columns, vin, log, cpu):
    """The steady figures of one run at VIN `vin` from its waveforms and the Log of its windows."""
    if not (isinstance(vin, (int, float)) and math.isfinite(vin) and vin > 0):
        raise ValueError(f"vin: {vin!r} is not a positive voltage")

    # apply the rule, which must stop where the bench stopped
    settling = settle(log.means, log.tolerance, log.spacing)
    if (settling.vout is not None) != log.settled or settling.windows != len(log.means):
        raise ValueError(f"the rule settles at window {settling.windows} ({settling.vout}), but the bench ran "
                         f"{len(log.means)} windows and says settled {int(log.settled)}")
    windows = log.windows

    # take the clock figures where the clock runs in the last window
    start, end = windows[-1]
    inside = time >= start
    try:
        clock = clock_figures.measure(time[inside], {name: values[inside] for name, values in columns.items()}, vin)
    except ValueError:
        clock = None

    # extrapolate VIN's current over the windows that settled VOUT. An unsettled run has no steady
    # current, since its output capacitor may still be driving current back into VIN.
    currents = [-window_mean(time, columns["vin_current"], first, last) for first, last in windows]
    supply = None
    if settling.vout is not None:
        count = settling.windows
        supply = extrapolate(currents[count - 1 - 2 * log.spacing], currents[count - 1 - log.spacing], currents[count - 1])
        supply = currents[count - 1] if supply is None else supply
        if supply <= 0:
            raise ValueError(f"VIN delivers {supply:g} A, no current, in a settled run")
    output = window_mean(time, columns["vout"], start, end)
    return Figures(settling.vout, settling.windows, clock, supply, currents[-1], output, vin, log.load, cpu)


def figures_of(folder, vin):
    """The steady figures of the run in `folder` at VIN `vin`."""
    text = log_text(folder)
    cpu = cpu_seconds(text, os.sysconf("SC_CLK_TCK"))
    time, columns = clock_figures.read(Path(folder) / WAVEFORMS)
    return measure(time, columns, vin, read_log(text), cpu)


def main(argv=None):
    """Print the figures of the run in $SIGNOFF_DIR, as signoff's post script."""
    return clock_figures.post("steady_figures", figures_of)


if __name__ == "__main__":
    sys.exit(main())
