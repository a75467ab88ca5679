"""Start-up figures of the booster"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import clock_figures
from .clock_figures import crossings

# Level that VOUT must pass (specification row startup_1v)
LEVEL = 1.0

# Clock periods over which the VIN current is averaged (booster architecture, section Clock drive)
CYCLES = 20

# Columns that the bench's wrdata writes, each after its own time column
COLUMNS = ("vout", "clock1", "vin_current")

# Waveforms and log that the bench leaves in its run folder
WAVEFORMS = "booster_start.txt"
LOG = "run.log"

# A line that `shell cat /proc/$$/stat` prints for ngspice: process id, name, state and the rest
STAT_LINE = re.compile(r"^(\d+) \(ngspice\) (\S) (.*)$")

# Places of utime and stime among the fields after the state (fields 14 and 15 of /proc/PID/stat)
USER_FIELD, SYSTEM_FIELD = 10, 11


@dataclass(frozen=True)
class Figures:
    """What one start-up run gives, in SI units.

    `crossing` is the time at which VOUT first passes LEVEL, or None where it never does. `supply` is
    the greatest mean VIN current over CYCLES clock periods from the first period to the crossing
    (to the run's end without one), and where the run holds fewer periods, the mean VIN current over
    the whole run to that time. `windowed` tells which. `simulated` is the
    transient's length, `final` VOUT at its end and `cpu` the CPU time that ngspice spent on it.
    """

    crossing: float | None
    supply: float
    windowed: bool
    simulated: float
    final: float
    cpu: float

    def lines(self):
        """The figures as 'name = number' lines, leaving out those that the run did not give."""
        values = {}
        if self.crossing is not None:
            values["t_1v_ms"] = 1e3 * self.crossing
        values["iin_peak_ua"] = 1e6 * self.supply
        values["iin_windowed"] = 1 if self.windowed else 0
        values["sim_us"] = 1e6 * self.simulated
        values["vout_end_v"] = self.final
        values["cpu_s"] = self.cpu
        values["cpu_per_us"] = self.cpu / (1e6 * self.simulated)
        return [f"{name} = {value:.6g}" for name, value in values.items()]


def read(path):
    """{column: array} and the time axis of the start-up bench's wrdata file; a garbled file raises ValueError."""
    return clock_figures.read(path, COLUMNS)


def cpu_seconds(text, ticks_per_second):
    """CPU seconds between the two /proc/PID/stat lines of ngspice in a run's log.

    The log must hold exactly two such lines of one process, printed before and after the
    transient, and the second must not count fewer ticks than the first.
    """
    found = [STAT_LINE.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 2:
        raise ValueError(f"{len(found)} lines of ngspice's CPU time where two belong")
    if found[0].group(1) != found[1].group(1):
        raise ValueError("the two lines of CPU time come from different processes")

    # add user and system ticks of each line
    totals = []
    for match in found:
        fields = match.group(3).split()
        try:
            totals.append(int(fields[USER_FIELD]) + int(fields[SYSTEM_FIELD]))
        except (IndexError, ValueError):
            raise ValueError(f"not a line of /proc/PID/stat: {match.group(0)}") from None
    if totals[1] < totals[0]:
        raise ValueError("CPU time falls between the lines before and after the transient")
    return (totals[1] - totals[0]) / ticks_per_second


def first_crossing(time, vout):
    """The time at which VOUT first rises through LEVEL, or None."""
    found = crossings(time, vout, LEVEL, True)
    return float(found[0]) if len(found) else None


def peak_supply(time, clock1, current, vin, end):
    """The greatest mean current drawn from VIN over CYCLES periods of clock 1 that end by `end`.

    Periods run from one rise of clock 1 through VIN / 2 to the next. The run's current i(vin) is
    negative while VIN delivers, so its sign is turned. None where fewer than CYCLES whole periods
    end by `end`.
    """
    rises = crossings(time, clock1, vin / 2, True)
    rises = rises[rises <= end]
    if len(rises) < CYCLES + 1:
        return None

    # integrate the current once, then difference it over every window of CYCLES periods
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    starts, ends = rises[:-CYCLES], rises[CYCLES:]
    means = -(np.interp(ends, time, charge) - np.interp(starts, time, charge)) / (ends - starts)
    return float(np.max(means))


def measure(time, columns, vin, cpu):
    """The start-up figures of one run at VIN `vin` that took `cpu` seconds of CPU."""
    if not (isinstance(vin, (int, float)) and math.isfinite(vin) and vin > 0):
        raise ValueError(f"vin: {vin!r} is not a positive voltage")
    if time[-1] <= 0:
        raise ValueError("the run simulated no time")
    crossing = first_crossing(time, columns["vout"])
    end = time[-1] if crossing is None else crossing
    supply = peak_supply(time, columns["clock1"], columns["vin_current"], vin, end)

    # take the whole run's mean current where the clock gives too few periods
    windowed = supply is not None
    if not windowed:
        inside = time <= end
        supply = -float(np.trapezoid(columns["vin_current"][inside], time[inside]) / time[inside][-1])
    return Figures(crossing=crossing, supply=supply, windowed=windowed, simulated=float(time[-1]), final=float(columns["vout"][-1]), cpu=cpu)


def log_text(folder):
    """The text of the run's log in `folder`, which must exist."""
    log = Path(folder) / LOG
    if not log.is_file():
        raise ValueError(f"{log}: no such file")
    return log.read_text(errors="replace")


def figures_of(folder, vin):
    """The start-up figures of the run in `folder` at VIN `vin`."""
    cpu = cpu_seconds(log_text(folder), os.sysconf("SC_CLK_TCK"))
    time, columns = read(Path(folder) / WAVEFORMS)
    return measure(time, columns, vin, cpu)


def main(argv=None):
    """Print the figures of the run in $SIGNOFF_DIR, as signoff's post script."""
    return clock_figures.post("startup_figures", figures_of)


if __name__ == "__main__":
    sys.exit(main())
