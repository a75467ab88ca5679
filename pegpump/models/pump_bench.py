"""Pump runs with ideal clocks"""

import math
from dataclasses import dataclass
from pathlib import Path

from .. import spice

# The bench deck, at the top of a pegpump checkout
DECK = Path(__file__).resolve().parents[2] / "benches" / "pump_ideal_clocks.sp"

# Clock cycles in a run unless it sets its own, and the cycles averaged in each of the last two windows
CYCLES = 1500
WINDOW = 20

# Largest change between the last two windows of a settled run, V
SETTLED = 2e-4

# Time steps in a clock cycle, at most
STEPS = 100


@dataclass(frozen=True)
class Run:
    """One run of a pump cell with ideal clocks of VIN's swing, in SI units.

    Every pumped node and the output start from `preset`, a model's operating point, or at VIN without one.
    """

    pump: object
    corner: object
    frequency: float
    load: float
    vin: float = 0.3
    output_capacitance: float = 1e-9
    preset: object = None
    cycles: int = CYCLES

    def __post_init__(self):
        if isinstance(self.cycles, bool) or not isinstance(self.cycles, int) or self.cycles < 3 * WINDOW:
            raise ValueError(f"cycles: {self.cycles!r} is not a whole number of at least {3 * WINDOW}")
        for name in ("frequency", "load", "vin", "output_capacitance"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name}: {value!r} is not a positive number")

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
        netlist, wrapper = folder.parent / f"{folder.name}.pump.spice", folder.parent / f"{folder.name}.dut.spice"
        netlist.write_text(self.pump.spice())
        wrapper.write_text(f".subckt dut IN CLK1 CLK2 OUT VSS\nx1 IN CLK1 CLK2 OUT VSS {self.pump.name}\n.ends\n" + self.initial())
        period = 1 / self.frequency
        parameters = {
            "vin": f"{self.vin:g}",
            "swing": f"{self.vin:g}",
            "frequency": f"{self.frequency:g}",
            "ccp": f"{self.output_capacitance:g}",
            "rload": f"{self.load:g}",
            "step": f"{period / STEPS:.6g}",
            "stop": f"{self.cycles * period:.6g}",
            "window": f"{WINDOW * period:.6g}",
        }
        return dict(
            deck=DECK,
            folder=folder,
            corner=self.corner,
            parameters=parameters,
            files={"pump.spice": netlist, "dut.spice": wrapper},
            expect=["vout_v", "earlier_v", "iin_a"],
        )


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
