"""Clock floor study"""

import argparse
import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import catalogue, corners, spice
from ..models import diode_table, pump_bench
from . import dickson_points


@dataclass(frozen=True)
class Shape:
    """A clock's shape at the stage capacitors: its swing as a share of VIN, and its 10% to 90% edge and
    the dead time between the phases, each as a share of the period.

    The ideal clocks of the floor runs take the edge as a straight ramp over the whole swing, which is
    the 10% to 90% edge over 0.8, so that a drive's measured edge is never taken as sharper than it is.
    """

    swing: float
    edge: float
    dead: float = 0.02

    def __post_init__(self):
        for name in ("swing", "edge", "dead"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name}: {value!r} is not a positive share")
        if self.swing > 1.0:
            raise ValueError(f"swing: {self.swing!r} is more than VIN")
        if self.ramp() + self.dead >= 0.5:
            raise ValueError(f"edge and dead: {self.edge:g} and {self.dead:g} of the period leave no flat top")

    def ramp(self):
        """The ideal clock's whole edge, as a share of the period."""
        return self.edge / 0.8

    def words(self):
        return f"swing {100 * self.swing:.1f}%, edges {100 * self.edge:.1f}%, dead time {100 * self.dead:.1f}%"


# The first clock chain's shape, which the first floors took: 95% swing and edges of 15%, counted
# as whole ramps, with the ideal bench's dead time
FIRST = Shape(0.95, 0.15 * 0.8)

# The third clock drive's targets at every corner, 97% swing and edges of 5%, with 99% at tt_cold
# (booster architecture, section Clock drive)
TARGET = Shape(0.97, 0.05)
TARGETS = {"tt_cold": Shape(0.99, 0.05)}

# Load and the start-up limit of the specification, in SI units
LOAD = 2e6
LIMIT = 2e-3

# Clocks searched, twenty a decade from 100 kHz to 10 MHz
CLOCKS = tuple(float(f"{1e5 * 10 ** (step / 20):.3g}") for step in range(41))

# Grid steps that the ngspice search may move away from the model's floor, each way
STEPS_AWAY = 3


def point(corner, frequency, shape=FIRST):
    """The signed-off pump at a corner and clock into the load, with a clock shape."""
    return dickson_points.Point(corner.name, frequency, LOAD, swing=shape.swing, edge=shape.ramp(), dead=shape.dead)


def targets(names):
    """The third clock drive's target shape at each named corner."""
    return {name: TARGETS.get(name, TARGET) for name in names}


def read_shapes(path):
    """{corner: Shape} from a CSV of corner, swing_pct, edge_pct and dead_pct; a missing or garbled file raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"shapes: no file at {path}")
    shapes = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                name = row["corner"]
                shapes[name] = Shape(float(row["swing_pct"]) / 100, float(row["edge_pct"]) / 100, float(row["dead_pct"]) / 100)
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"shapes: {path}: can't read the row {row}: {error}") from None
    if not shapes:
        raise ValueError(f"shapes: {path} holds no corner")
    return shapes


@dataclass(frozen=True)
class Estimate:
    """The model's VOUT into the load and its start-up time at one clock, in SI units.

    Where the model does not settle, VOUT is NaN and the clock does not pass, which only moves the seed of
    the ngspice search; the study prints each such clock.
    """

    frequency: float
    vout: float
    startup: float

    def passes(self):
        return math.isfinite(self.vout) and self.vout >= pump_bench.TARGET and self.startup <= LIMIT


def estimate(corner, frequency, table, shape=FIRST):
    """The model's figures at a clock.

    Start-up is taken by hand from the pump's Thevenin source through its VOUT into the load and into
    half the load, which charges the output capacitor and load from 0 V. Those two loads hold VOUT where
    start-up spends its time. The open-circuit VOUT would not do, because the diodes' drop collapses near
    no current and makes the source look weaker than it is.
    """
    model = point(corner, frequency, shape).model(table)
    try:
        loaded, heavier = model.solve(LOAD).vout, model.solve(LOAD / 2).vout
    except ValueError as error:
        print(f"clock_floor: {corner.name} at {frequency / 1e3:g} kHz: {error}")
        return Estimate(frequency, math.nan, math.inf)
    return Estimate(frequency, loaded, startup_time(loaded, heavier))


def startup_time(loaded, heavier):
    """The time for a Thevenin source to charge the output to TARGET from 0 V, s, or math.inf.

    `loaded` and `heavier` are the source's VOUT into the load and into half of it.
    """
    for name, value in (("loaded", loaded), ("heavier", heavier)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: {value!r} is not a positive voltage")
    if loaded <= pump_bench.TARGET:
        return math.inf
    if heavier / (LOAD / 2) <= loaded / LOAD:
        raise ValueError(f"heavier: {heavier:g} V into half the load gives no more current than {loaded:g} V into the load")
    resistance = (loaded - heavier) / (heavier / (LOAD / 2) - loaded / LOAD)
    constant = dickson_points.OUTPUT_CAPACITANCE * LOAD * resistance / (LOAD + resistance)
    return -constant * math.log(1 - pump_bench.TARGET / loaded)


def model_floor(corner_name, tables, shape=FIRST):
    """The lowest clock of the grid at which the model passes at a corner, by bisection, or None.

    Returns the index of that clock, or None, and every estimate made.
    """
    corner = corners.named(corner_name)
    table = diode_table.read(Path(tables) / f"{catalogue.PUMP_DIODE.name}.csv")
    made = {}

    # judge one clock of the grid
    def passes(index):
        made[index] = estimate(corner, CLOCKS[index], table, shape)
        return made[index].passes()

    # bisect between a failing and a passing clock, taking the grid's ends as they come
    if not passes(len(CLOCKS) - 1):
        return None, made
    if passes(0):
        return 0, made
    failing, passing = 0, len(CLOCKS) - 1
    while passing - failing > 1:
        middle = (failing + passing) // 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing, made


@dataclass
class Search:
    """The ngspice search at one corner: each grid index tried and its start-up outcome."""

    corner: object
    model_index: int
    tried: dict

    def passing(self):
        """The grid indices whose run reached 1.0 V in time."""
        return [index for index, outcome in self.tried.items() if not isinstance(outcome, spice.SimulationError) and outcome["time"] is not None]

    def next_index(self):
        """The next grid index to try, or None once the floor is found or the search may go no further."""
        if not self.tried:
            return self.model_index
        passing = self.passing()
        failing = [index for index in self.tried if index not in passing]
        lowest = min(passing) if passing else None
        if lowest is not None:
            below = lowest - 1
            if below < 0 or below in failing or self.model_index - below > STEPS_AWAY:
                return None
            return below
        above = max(failing) + 1
        if above >= len(CLOCKS) or above - self.model_index > STEPS_AWAY:
            return None
        return above

    def floor(self):
        """The grid index of the floor once it lies between a pass and a failure next to it, or None."""
        passing = self.passing()
        if not passing:
            return None
        lowest = min(passing)
        below = self.tried.get(lowest - 1)
        if lowest == 0 or (below is not None and not isinstance(below, spice.SimulationError) and below["time"] is None):
            return lowest
        return None


@dataclass
class Floor:
    """What the study found at one corner."""

    corner: object
    model_index: int
    made: dict
    search: Search
    steady: float
    shape: Shape = FIRST
    settled: object = None
    model_vout: float = None

    def steady_name(self):
        return f"{self.corner.name}_{self.steady / 1e3:g}kHz_steady"


def study(tables, out, workers=None, names=None, shapes=None):
    """The floor at each corner from the model and from ngspice, with the runs behind them.

    `shapes` gives the clock's shape at each corner, {corner: Shape}; a corner that it leaves out takes
    the first clock chain's shape.
    """
    out = Path(out)
    chosen = [corner for corner in corners.project() if names is None or corner.name in names]
    table = diode_table.read(Path(tables) / f"{catalogue.PUMP_DIODE.name}.csv")
    shape = {corner.name: (shapes or {}).get(corner.name, FIRST) for corner in chosen}
    for name, each in shape.items():
        print(f"clock_floor: {name}: {each.words()}")

    # find the model's floor at every corner side by side
    print(f"clock_floor: the model's floor at {len(chosen)} corners")
    names = [corner.name for corner in chosen]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        found = dict(zip(names, pool.map(model_floor, names, [tables] * len(chosen), [shape[name] for name in names])))
    for name, (index, made) in found.items():
        floor = "none up to 10 MHz" if index is None else f"{CLOCKS[index] / 1e6:g} MHz"
        print(f"clock_floor: {name}: model floor {floor} after {len(made)} clocks")

    # search with start-up runs, one round of every open corner at a time
    searches = {corner.name: Search(corner, index, {}) for corner in chosen for index in [found[corner.name][0]] if index is not None}
    for round_number in range(1, 2 * STEPS_AWAY + 3):
        wanted = {name: search.next_index() for name, search in searches.items()}
        wanted = {name: index for name, index in wanted.items() if index is not None}
        if not wanted:
            break
        jobs = {name: point(searches[name].corner, CLOCKS[index], shape[name]).startup(LIMIT).job(out / "runs" / f"{name}_{CLOCKS[index] / 1e3:g}kHz_startup") for name, index in wanted.items()}
        print(f"clock_floor: round {round_number}: start-up at {', '.join(f'{name} {CLOCKS[index] / 1e3:g} kHz' for name, index in wanted.items())}")
        results = spice.run_all(list(jobs.values()), workers, keep_going=True)
        for (name, index), result in zip(wanted.items(), results):
            outcome = result if isinstance(result, spice.SimulationError) else pump_bench.startup_outcome(result)
            searches[name].tried[index] = outcome
            if isinstance(outcome, spice.SimulationError):
                print(f"clock_floor: {name} at {CLOCKS[index] / 1e3:g} kHz: {outcome}")
            else:
                time = "not reached" if outcome["time"] is None else f"{1e3 * outcome['time']:.3f} ms"
                print(f"clock_floor: {name} at {CLOCKS[index] / 1e3:g} kHz: 1.0 V {time}, VOUT {outcome['vout_end']:.3f} V at the end")

    # run the steady state at each floor, and at the top clock where the model finds none
    floors = []
    for corner in chosen:
        index, made = found[corner.name]
        search = searches.get(corner.name)
        floor = search.floor() if search else None
        steady = CLOCKS[floor] if floor is not None else (CLOCKS[-1] if search is None else None)
        floors.append(Floor(corner, index, made, search, steady, shape[corner.name]))
    runs = {}
    for floor in floors:
        if floor.steady is not None:
            steady = point(floor.corner, floor.steady, floor.shape)
            runs[floor.steady_name()] = steady.run(steady.model(table).solve(LOAD))
    print(f"clock_floor: steady runs at {len(runs)} corners")
    outcomes = pump_bench.simulate(runs, out / "runs", workers, keep_going=True)
    for floor in floors:
        if floor.steady is not None:
            floor.settled = outcomes[floor.steady_name()]
            floor.model_vout = point(floor.corner, floor.steady, floor.shape).model(table).solve(LOAD).vout
    return floors


def clock(frequency):
    """A clock in words."""
    return f"{frequency / 1e6:.3g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:.3g} kHz"


def describe(outcome):
    """A start-up outcome in words."""
    if isinstance(outcome, spice.SimulationError):
        return "run failed"
    if outcome["time"] is None:
        return f"{outcome['vout_end']:.3f} V at {1e3 * outcome['end']:.3g} ms"
    return f"{1e3 * outcome['time']:.3f} ms"


def report(floors):
    """The floors as a Markdown table, with the start-up at the floor and one grid step below."""
    lines = [
        "| Corner | Clock shape | Floor | Model's floor | VOUT, ngspice | VOUT, model | Start-up | Start-up one step below | Model's start-up |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for floor in floors:
        vout = "" if floor.settled is None else ("run failed" if isinstance(floor.settled, spice.SimulationError) else f"{floor.settled['vout']:.3f} V")
        model_vout = "" if floor.model_vout is None else f"{floor.model_vout:.3f} V"
        cells = [floor.corner.name, floor.shape.words()]
        if floor.search is None:
            cells += ["none up to 10 MHz", "none", f"{vout} at 10 MHz", f"{model_vout} at 10 MHz", "", "", ""]
        elif floor.search.floor() is None:
            tried = ", ".join(f"{describe(value)} at {clock(CLOCKS[key])}" for key, value in sorted(floor.search.tried.items()))
            cells += [f"not found within {STEPS_AWAY} steps", clock(CLOCKS[floor.model_index]), "", "", tried, "", ""]
        else:
            index = floor.search.floor()
            below = floor.search.tried.get(index - 1)
            cells += [clock(CLOCKS[index]), clock(CLOCKS[floor.model_index]), vout, model_vout, describe(floor.search.tried[index])]
            cells += [f"{describe(below)} at {clock(CLOCKS[index - 1])}" if below is not None else "", f"{1e3 * floor.made[floor.model_index].startup:.2f} ms at its floor"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the lowest clock at which the signed-off pump meets VOUT and start-up at each corner.")
    parser.add_argument("--tables", default="views/characterisation", help="folder of the diode tables")
    parser.add_argument("--out", default="build/study/clock_floor", help="folder for the runs and the table")
    parser.add_argument("--workers", type=int, help="runs side by side (default: every core)")
    parser.add_argument("--corner", action="append", help="a corner to study (default: every project corner)")
    shaped = parser.add_mutually_exclusive_group()
    shaped.add_argument("--shapes", help="CSV of each corner's clock shape: corner, swing_pct, edge_pct, dead_pct (default: the first chain's)")
    shaped.add_argument("--targets", action="store_true", help="take the third clock drive's target shape at every corner")
    arguments = parser.parse_args(argv)
    try:
        names = arguments.corner or [corner.name for corner in corners.project()]
        shapes = read_shapes(arguments.shapes) if arguments.shapes else (targets(names) if arguments.targets else None)
        floors = study(arguments.tables, arguments.out, arguments.workers, arguments.corner, shapes)
    except (ValueError, spice.SimulationError) as error:
        print(f"clock_floor: {error}", file=sys.stderr)
        return 1
    text = report(floors)
    path = Path(arguments.out) / "clock_floor.md"
    path.write_text(text)
    print(text, end="")
    print(f"clock_floor: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
