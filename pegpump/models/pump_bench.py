"""Pump runs with ideal clocks"""

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from .dickson import clock_times

# The bench decks, at the top of a pegpump checkout
DECK = Path(__file__).resolve().parents[2] / "benches" / "pump_ideal_clocks.sp"
STARTUP_DECK = Path(__file__).resolve().parents[2] / "benches" / "pump_startup.sp"

# VOUT at which the start-up deck stops, as the deck writes it, V
TARGET = 1.0

# Clock cycles in a run unless it sets its own, and the cycles averaged in each of the last two windows
CYCLES = 1500
WINDOW = 20

# Largest change between the last two windows of a settled run, V
SETTLED = 2e-4

# Time steps in a clock cycle, at most, unless a run sets its own
STEPS = 100

# Largest change of VOUT when a run's step limit is halved, V
STEP_CHANGE = 2e-3


@dataclass(frozen=True)
class Clocked:
    """A pump cell driven by ideal trapezoid clocks, in SI units.

    The clocks swing by `swing`, VIN unless it is given, and take the edge and dead time of the Dickson
    model, 2% of the period each unless they are given. A load of math.inf leaves the output open with
    only its capacitor. Each time step is at most a `steps`th of the clock period.
    """

    pump: object
    corner: object
    frequency: float
    load: float
    vin: float = 0.3
    swing: float = None
    edge_time: float = None
    dead_time: float = None
    output_capacitance: float = 1e-9
    steps: int = STEPS

    def __post_init__(self):
        if isinstance(self.steps, bool) or not isinstance(self.steps, int) or self.steps < 1:
            raise ValueError(f"steps: {self.steps!r} is not a whole number of at least 1")
        for name in ("frequency", "vin", "output_capacitance"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name}: {value!r} is not a positive number")
        if not isinstance(self.load, (int, float)) or math.isnan(self.load) or self.load <= 0:
            raise ValueError(f"load: {self.load!r} is not a positive resistance")
        if self.swing is not None and (not isinstance(self.swing, (int, float)) or not math.isfinite(self.swing) or self.swing <= 0):
            raise ValueError(f"swing: {self.swing!r} is not a positive number")
        if self.width() <= 0:
            raise ValueError(f"edge_time and dead_time: {self.edge():g} s and {self.width():g} s of flat top in a period of {1 / self.frequency:g} s")

    def edge(self):
        """Each clock edge, s."""
        return clock_times(self.frequency, self.edge_time, self.dead_time)[0]

    def width(self):
        """Each clock's flat top, so that the mid-swing crossings part by the dead time, s."""
        edge, dead = clock_times(self.frequency, self.edge_time, self.dead_time)
        return 0.5 / self.frequency - edge - dead

    def initial(self):
        """Cards that set where the nodes start; none leaves every node at 0 V."""
        return ""

    def files(self, folder):
        """The pump's netlist, its wrapper with the start cards and the load, written beside the run folder."""
        netlist, wrapper = folder.parent / f"{folder.name}.pump.spice", folder.parent / f"{folder.name}.dut.spice"
        netlist.write_text(self.pump.spice())
        wrapper.write_text(f".subckt dut IN CLK1 CLK2 OUT VSS\nx1 IN CLK1 CLK2 OUT VSS {self.pump.name}\n.ends\n" + self.initial())

        # write the load, or none for an open output
        load = folder.parent / f"{folder.name}.load.spice"
        load.write_text("* open output\n" if math.isinf(self.load) else f"rload out 0 {self.load:g}\n")
        return {"pump.spice": netlist, "dut.spice": wrapper, "load.spice": load}

    def parameters(self):
        """The deck's parameters of supply, clocks, output capacitor and time step."""
        return {
            "vin": f"{self.vin:g}",
            "swing": f"{self.vin if self.swing is None else self.swing:g}",
            "frequency": f"{self.frequency:g}",
            "edge": f"{self.edge():.6g}",
            "width": f"{self.width():.6g}",
            "ccp": f"{self.output_capacitance:g}",
            "step": f"{1 / self.frequency / self.steps:.6g}",
        }


@dataclass(frozen=True)
class Run(Clocked):
    """A steady-state run of `cycles` clock cycles.

    Every pumped node and the output start from `preset`, a model's operating point, or at VIN without one.
    """

    preset: object = None
    cycles: int = CYCLES

    def __post_init__(self):
        if isinstance(self.cycles, bool) or not isinstance(self.cycles, int) or self.cycles < 3 * WINDOW:
            raise ValueError(f"cycles: {self.cycles!r} is not a whole number of at least {3 * WINDOW}")
        super().__post_init__()

    def initial(self):
        """The .ic card of every pumped node and the output."""
        if self.preset is None:
            levels, vout = [self.vin] * self.pump.stages, self.vin
        else:
            levels, vout = self.preset.rest(), self.preset.vout
            if len(levels) != self.pump.stages:
                raise ValueError(f"preset: {len(levels)} nodes for a pump of {self.pump.stages} stages")
        nodes = " ".join(f"v(xdut.x1.{self.pump.node(index).lower()})={level:.5f}" for index, level in enumerate(levels, 1))
        return f".ic v(out)={vout:.5f} {nodes}\n"

    def window(self):
        """Each of the last two windows that the deck averages, s."""
        return WINDOW / self.frequency

    def job(self, folder):
        """The keywords of spice.run for this run in its own folder."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        parameters = self.parameters() | {"stop": f"{self.cycles / self.frequency:.6g}", "window": f"{self.window():.6g}"}
        expect = ["vout_v", "earlier_v", "iin_a", "window_start_v", "window_end_v"]
        return dict(deck=DECK, folder=folder, corner=self.corner, parameters=parameters, files=self.files(folder), expect=expect)


@dataclass(frozen=True)
class Startup(Clocked):
    """A start-up run from rest: VIN steps at 1 us with a 1 us rise and the clocks start at 2 us.

    The run ends when VOUT passes TARGET or at `limit`.
    """

    limit: float = 2e-3

    def __post_init__(self):
        if not isinstance(self.limit, (int, float)) or not math.isfinite(self.limit) or self.limit <= 0:
            raise ValueError(f"limit: {self.limit!r} is not a positive time")
        super().__post_init__()

    def job(self, folder):
        """The keywords of spice.run for this run in its own folder."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        parameters = self.parameters() | {"stop": f"{self.limit:.6g}"}
        return dict(deck=STARTUP_DECK, folder=folder, corner=self.corner, parameters=parameters, files=self.files(folder), expect=["vout_end_v", "end_s"])


def startup_outcome(result):
    """The time at which VOUT passed TARGET, or None, and VOUT and the time when the run ended."""
    figures = result.figures
    reached = figures["vout_end_v"] >= TARGET
    if reached and "t_target_s" not in figures:
        raise spice.SimulationError(f"{result.folder}: VOUT ended at the target but the run printed no t_target_s")
    return {"time": figures["t_target_s"] if reached else None, "vout_end": figures["vout_end_v"], "end": figures["end_s"]}


def figure(result, name):
    """A figure that the run printed, which must be a finite number."""
    value = result.figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise spice.SimulationError(f"{result.folder}: figure {name} is {value!r}, not a finite number")
    return value


def balance(result, run):
    """The mean VIN current over the output's current in the last window, 1.0 when the run keeps its charge.

    The output takes VOUT over the load and the output capacitor's change of charge across the window.
    The capacitor's share is near zero in a settled run but is kept so that a slow drift of VOUT does not
    read as charge that the step made or lost. The pump's own nodes are not counted, and junction
    leakage from them to VSS also draws on VIN. An open output has no balance, None.
    """
    if math.isinf(run.load):
        return None

    # take the load's and the capacitor's currents over the window
    drift = figure(result, "window_end_v") - figure(result, "window_start_v")
    output = figure(result, "vout_v") / run.load + run.output_capacitance * drift / run.window()
    if output <= 0:
        raise spice.SimulationError(f"{result.folder}: the output lost charge over the last window, {output:.4g} A")
    return -figure(result, "iin_a") / output


def outcome(result, run=None):
    """VOUT and the VIN current of a finished run, which must have settled, and its balance if the run is given."""
    vout, earlier, current = (figure(result, name) for name in ("vout_v", "earlier_v", "iin_a"))
    if abs(vout - earlier) > SETTLED:
        raise spice.SimulationError(
            f"{result.folder}: VOUT moved {1000 * abs(vout - earlier):.2f} mV between the last two windows, more than {1000 * SETTLED:g} mV"
        )
    found = {"vout": vout, "iin": -current}
    if run is not None:
        found["balance"] = balance(result, run)
    return found


def simulate(runs, out, workers=None, keep_going=False):
    """Run each of {name: Run} in its own folder under `out`; {name: outcome}.

    With `keep_going` a run that fails or does not settle gives its SimulationError as its outcome.
    """
    names = list(runs)
    results = spice.run_all([runs[name].job(Path(out) / name) for name in names], workers, keep_going)
    outcomes = {}
    for name, result in zip(names, results):
        try:
            outcomes[name] = result if isinstance(result, spice.SimulationError) else outcome(result, runs[name])
        except spice.SimulationError as error:
            if not keep_going:
                raise
            outcomes[name] = error
    return outcomes


def halved(run):
    """The same run with half its step limit."""
    return dataclasses.replace(run, steps=2 * run.steps)


@dataclass(frozen=True)
class StepCheck:
    """A run's outcome at its step limit and at half of it."""

    full: dict
    half: dict

    def vout_change(self):
        """VOUT at half the step less VOUT at the full step, V."""
        return self.half["vout"] - self.full["vout"]

    def balance_change(self):
        """The balance at half the step less the balance at the full step, or None for an open output."""
        if self.full["balance"] is None:
            return None
        return self.half["balance"] - self.full["balance"]

    def passes(self):
        return abs(self.vout_change()) < STEP_CHANGE


def step_check(run, out, workers=2):
    """Make a run at its step limit and at half of it, side by side in folders under `out`."""
    steps = f"steps of 1/{run.steps} and 1/{2 * run.steps} of the period"
    print(f"pump_bench: {run.corner.name} at {run.frequency / 1e3:g} kHz, {run.cycles} cycles at {steps}")
    outcomes = simulate({"step": run, "half_step": halved(run)}, out, workers)
    check = StepCheck(outcomes["step"], outcomes["half_step"])

    # report both runs and their change
    for label, found in (("full step", check.full), ("half step", check.half)):
        shown = "none" if found["balance"] is None else f"{found['balance']:.5f}"
        print(f"pump_bench: {label}: VOUT {found['vout']:.5f} V, VIN current {1e6 * found['iin']:.4f} uA, balance {shown}")
    change = "none" if check.balance_change() is None else f"{check.balance_change():+.5f}"
    verdict = "passes" if check.passes() else "fails"
    print(f"pump_bench: halving the step moves VOUT {1000 * check.vout_change():+.3f} mV and the balance {change}; the check {verdict}")
    return check
