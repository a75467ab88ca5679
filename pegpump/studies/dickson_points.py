"""Dickson model against ngspice"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import catalogue, corners, spice
from ..models import diode_table, dickson, pump_bench

# Supply of every point, V
VIN = 0.3

# Output capacitor, F, and the output time constants that a run lasts, with its least cycles
OUTPUT_CAPACITANCE = 1e-9
TIME_CONSTANTS = 5
LEAST_CYCLES = 1500


@dataclass(frozen=True)
class Point:
    """One condition of the pump with ideal clocks: a corner, a clock, a load and the clocks' shape.

    `swing` is the clocks' swing as a share of VIN, `edge` each edge as a share of the period and `dead`
    the dead time between the phases as a share of the period. A load of math.inf leaves the output open.
    """

    corner: str
    frequency: float
    load: float
    swing: float = 1.0
    edge: float = dickson.DEFAULT_SHARE
    dead: float = dickson.DEFAULT_SHARE

    def name(self):
        """The point's run folder name."""
        load = "open" if math.isinf(self.load) else f"{self.load / 1e3:g}k"
        shape = "" if (self.swing, self.edge) == (1.0, dickson.DEFAULT_SHARE) else f"_swing{self.swing:g}_edge{self.edge:g}"
        shape += "" if self.dead == dickson.DEFAULT_SHARE else f"_dead{self.dead:g}"
        return f"{self.corner}_{self.frequency / 1e3:g}kHz_{load}{shape}"

    def model(self, table, stages=None, frequency=None):
        """The Dickson model of the signed-off pump at this point, with the stages or clock changed if given."""
        corner = corners.named(self.corner)
        frequency = frequency or self.frequency
        return dickson.Pump(
            stages=stages or catalogue.PUMP.stages,
            capacitance=catalogue.PUMP.stage_capacitance(corner.mim).to("F").magnitude,
            frequency=frequency,
            swing=self.swing * VIN,
            vin=VIN,
            diode=table[self.corner],
            edge_time=self.edge / frequency,
            dead_time=self.dead / frequency,
            output_capacitance=OUTPUT_CAPACITANCE,
        )

    def cycles(self):
        """Cycles of the run, enough output time constants to settle from the model's preset.

        The time constant is taken by hand from the load in parallel with the pump's N / (f C). Even an
        open output then lasts no more than TIME_CONSTANTS * N * CCP / C cycles, 4000 for the signed-off pump.
        """
        corner = corners.named(self.corner)
        capacitance = catalogue.PUMP.stage_capacitance(corner.mim).to("F").magnitude
        conductance = self.frequency * capacitance / catalogue.PUMP.stages + (0 if math.isinf(self.load) else 1 / self.load)
        cycles = TIME_CONSTANTS * self.frequency * OUTPUT_CAPACITANCE / conductance
        return int(max(math.ceil(cycles / 100) * 100, LEAST_CYCLES))

    def clocked(self):
        """The fields that every ngspice run of this point shares."""
        return dict(
            pump=catalogue.PUMP,
            corner=corners.named(self.corner),
            frequency=self.frequency,
            load=self.load,
            vin=VIN,
            swing=self.swing * VIN,
            edge_time=self.edge / self.frequency,
            dead_time=self.dead / self.frequency,
            output_capacitance=OUTPUT_CAPACITANCE,
        )

    def run(self, preset):
        """The ngspice run of the signed-off pump at this point, from a preset."""
        return pump_bench.Run(**self.clocked(), preset=preset, cycles=self.cycles())

    def startup(self, limit):
        """The ngspice start-up run of the signed-off pump at this point, from rest, ending at `limit` s."""
        return pump_bench.Startup(**self.clocked(), limit=limit)


# The points of the comparison: the locked corners at two clocks into 2 MOhm, the loads and a slower
# clock at tt, the ends of the booster's expected clock range, and the booster's clock shape at tt
POINTS = (
    [Point(corner.name, frequency, 2e6) for frequency in (500e3, 1.7e6) for corner in corners.locked()]
    + [Point("tt", 500e3, load) for load in (100e3, 500e3, math.inf)]
    + [Point("tt", 250e3, 2e6), Point("ss_cold", 200e3, 2e6), Point("ff_hot", 5e6, 2e6)]
    + [Point("tt", 500e3, 2e6, swing=0.95, edge=0.15), Point("tt", 500e3, 2e6, edge=0.15), Point("tt", 500e3, 2e6, swing=0.95)]
)


@dataclass(frozen=True)
class Judgement:
    """The model's VOUT at a point, with one stage fewer and with the clock halved, against ngspice's."""

    point: Point
    model: float
    seven: float
    half: float
    simulated: float

    def tolerance(self):
        return dickson.tolerance(self.model, self.seven, self.half)

    def agrees(self):
        return dickson.agrees(self.model, self.simulated, self.tolerance())

    def separable(self):
        """Whether any tolerance passes the clean pump and fails both faulty figures."""
        error = abs(self.model - self.simulated)
        return error < min(abs(self.seven - self.simulated), abs(self.half - self.simulated))


def models(point, table):
    """The model's VOUT at a point, with one stage fewer and with half the clock, and its operating point."""
    nominal = point.model(table).solve(point.load)
    seven = point.model(table, stages=catalogue.PUMP.stages - 1).solve(point.load).vout
    half = point.model(table, frequency=point.frequency / 2).solve(point.load).vout
    return nominal, seven, half


def study(tables, out, workers=None, points=POINTS):
    """Every point's model figures and ngspice run; {point: Judgement or the run's SimulationError}."""
    table = diode_table.read(Path(tables) / f"{catalogue.PUMP_DIODE.name}.csv")

    # solve the model at every point, then simulate from its operating point
    figures, runs = {}, {}
    for point in points:
        nominal, seven, half = models(point, table)
        print(f"dickson_points: {point.name()}: model {nominal.vout:.4f} V, seven stages {seven:.4f} V, half clock {half:.4f} V")
        figures[point] = (nominal.vout, seven, half)
        runs[point.name()] = point.run(nominal)
    cycles = sum(run.cycles for run in runs.values())
    print(f"dickson_points: {len(runs)} runs of {pump_bench.DECK.name}, {cycles} cycles in all")
    outcomes = pump_bench.simulate(runs, Path(out) / "runs", workers, keep_going=True)

    # judge each point that ran
    judged = {}
    for point in points:
        outcome = outcomes[point.name()]
        judged[point] = outcome if isinstance(outcome, spice.SimulationError) else Judgement(point, *figures[point], outcome["vout"])
    return judged


def describe(point):
    """The conditions of a point in words for the table."""
    load = "open" if math.isinf(point.load) else f"{point.load / 1e6:g} MOhm"
    shape = []
    if point.swing != 1.0:
        shape.append(f"swing {100 * point.swing:g}%")
    if point.edge != dickson.DEFAULT_SHARE:
        shape.append(f"edges {100 * point.edge:g}%")
    if point.dead != dickson.DEFAULT_SHARE:
        shape.append(f"dead time {100 * point.dead:g}%")
    clock = f"{point.frequency / 1e6:g} MHz" if point.frequency >= 1e6 else f"{point.frequency / 1e3:g} kHz"
    return point.corner, clock, load, ", ".join(shape) or "ideal"


def report(judged):
    """The comparison as a Markdown table, and the points that miss or that no tolerance can judge."""
    lines = [
        "| Corner | Clock | Load | Clock shape | ngspice | Model | Seven stages | Half clock | Error | Tolerance | Agrees |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point, judgement in judged.items():
        cells = list(describe(point))
        if isinstance(judgement, spice.SimulationError):
            lines.append("| " + " | ".join(cells + ["run failed"] + [""] * 6) + " |")
            continue
        error = 1000 * (judgement.model - judgement.simulated)
        verdict = "yes" if judgement.agrees() else ("no" if judgement.separable() else "no, none can")
        cells += [f"{value:.3f} V" for value in (judgement.simulated, judgement.model, judgement.seven, judgement.half)]
        cells += [f"{error:+.0f} mV", f"{1000 * judgement.tolerance():.0f} mV", verdict]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Set the Dickson model beside ngspice runs of the signed-off pump.")
    parser.add_argument("--tables", default="views/characterisation", help="folder of the diode tables")
    parser.add_argument("--out", default="build/study/dickson_points", help="folder for the runs and the table")
    parser.add_argument("--workers", type=int, help="ngspice runs side by side (default: every core)")
    arguments = parser.parse_args(argv)
    try:
        judged = study(arguments.tables, arguments.out, arguments.workers)
    except (ValueError, spice.SimulationError) as error:
        print(f"dickson_points: {error}", file=sys.stderr)
        return 1
    text = report(judged)
    path = Path(arguments.out) / "dickson_points.md"
    path.write_text(text)
    print(text, end="")
    print(f"dickson_points: wrote {path}")

    # fail when any run did
    failed = [judgement for judgement in judged.values() if isinstance(judgement, spice.SimulationError)]
    for error in failed:
        print(f"dickson_points: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
