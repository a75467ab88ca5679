"""Pump runs with ideal clocks"""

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

# Time steps in a clock cycle, at most
STEPS = 100


@dataclass(frozen=True)
class Clocked:
    """A pump cell driven by ideal trapezoid clocks, in SI units.

    The clocks swing by `swing`, VIN unless it is given, and take the edge and dead time of the Dickson
    model, 2% of the period each unless they are given. A load of math.inf leaves the output open with
    only its capacitor.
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

    def __post_init__(self):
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
            "step": f"{1 / self.frequency / STEPS:.6g}",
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

    def job(self, folder):
        """The keywords of spice.run for this run in its own folder."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        period = 1 / self.frequency
        parameters = self.parameters() | {"stop": f"{self.cycles * period:.6g}", "window": f"{WINDOW * period:.6g}"}
        return dict(deck=DECK, folder=folder, corner=self.corner, parameters=parameters, files=self.files(folder), expect=["vout_v", "earlier_v", "iin_a"])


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


def outcome(result):
    """VOUT and the VIN current of a finished run, which must have settled."""
    vout, earlier = result.figures["vout_v"], result.figures["earlier_v"]
    if abs(vout - earlier) > SETTLED:
        raise spice.SimulationError(
            f"{result.folder}: VOUT moved {1000 * abs(vout - earlier):.2f} mV between the last two windows, more than {1000 * SETTLED:g} mV"
        )
    return {"vout": vout, "iin": -result.figures["iin_a"]}


def simulate(runs, out, workers=None, keep_going=False):
    """Run each of {name: Run} in its own folder under `out`; {name: outcome}.

    With `keep_going` a run that fails or does not settle gives its SimulationError as its outcome.
    """
    names = list(runs)
    results = spice.run_all([runs[name].job(Path(out) / name) for name in names], workers, keep_going)
    outcomes = {}
    for name, result in zip(names, results):
        try:
            outcomes[name] = result if isinstance(result, spice.SimulationError) else outcome(result)
        except spice.SimulationError as error:
            if not keep_going:
                raise
            outcomes[name] = error
    return outcomes
