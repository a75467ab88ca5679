"""Clock frequency model"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import catalogue, corners, spice
from ..cells import Inverter, Nor
from ..cells.gate_row import Gate
from ..tech import sky130
from . import inverter_table
from .diode_table import read_numbers

# The checkout's committed inverter table and the bench deck
TOP = Path(__file__).resolve().parents[2]
TABLE = TOP / "views" / "characterisation" / "inverter.csv"
DECK = TOP / "benches" / "ring_loop.sp"

# The model's one fitted constant, each edge's time over C (VIN / 2) / I. It is the bench's period
# at the fit run's corner and voltages over the model's period with K of 1, 1.205 in the fit run of
# python -m pegpump.models.ring_model.
K = 1.205

# The fit run's corner, VIN and p-well voltage. The p-well sits at the table's biased point, so the
# fit rests on no interpolation.
FIT_CORNER = "tt"
FIT_VIN = 0.30
FIT_WELL = 0.30

# VIN and p-well voltage of the second simulation and the fifteen-corner run, V
VIN = 0.30
WELL = 0.20

# Widest ratio of the model's clock to the simulated one, either way, that counts as agreement
FACTOR = 1.3

# ngspice runs side by side, at most
WORKERS = 3


# -- the loop


@dataclass(frozen=True)
class Step:
    """One edge of the cycle: a net, its direction and the nets whose last edges it waits for."""

    net: str
    direction: str
    inputs: tuple


# One cycle of the loop from PHASE2's rise. The ring's three inverters run from PHASE2 to OUT, the
# generator's inverter gives INB and its pair DELAY1 and DELAY2, PHASE1 = NOR(DELAY2, PHASE2) and
# PHASE2 = NOR(INB, PHASE1). A NOR's output falls when one input rises and rises once both are low.
CYCLE = (
    Step("N1", "fall", ("PHASE2",)),
    Step("N2", "rise", ("N1",)),
    Step("OUT", "fall", ("N2",)),
    Step("INB", "rise", ("OUT",)),
    Step("DELAY1", "rise", ("OUT",)),
    Step("DELAY2", "fall", ("DELAY1",)),
    Step("PHASE2", "fall", ("INB",)),
    Step("PHASE1", "rise", ("DELAY2", "PHASE2")),
    Step("N1", "rise", ("PHASE2",)),
    Step("N2", "fall", ("N1",)),
    Step("OUT", "rise", ("N2",)),
    Step("INB", "fall", ("OUT",)),
    Step("DELAY1", "fall", ("OUT",)),
    Step("DELAY2", "rise", ("DELAY1",)),
    Step("PHASE1", "fall", ("DELAY2",)),
    Step("PHASE2", "rise", ("INB", "PHASE1")),
)

# The edge that starts the cycle
START = ("PHASE2", "rise")

DIRECTIONS = ("rise", "fall")


@dataclass(frozen=True)
class Device:
    """One transistor of a gate's SPICE view, with the loop's nets on its terminals, in um."""

    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float


def devices(gate, label):
    """The transistors of a gate's SPICE view; nets inside the gate take `label` as a prefix."""
    lines = gate.cell.subckt().splitlines()
    nets = dict(zip(lines[0].split()[2:], gate.connections()))
    kinds = {device.model: name for name, device in sky130.DEVICES.items()}

    # name a net of the loop, or one inside the gate
    def net(local):
        return nets.get(local, f"{label}.{local}")

    found = []
    for line in lines[1:]:
        if not line.startswith("X"):
            continue

        # read the terminals and the sizes
        words = line.split()
        drain, gate_net, source, model = words[1], words[2], words[3], words[5]
        sizes = {name: float(value) for name, value in (word.split("=") for word in words[6:])}
        if model not in kinds:
            raise ValueError(f"ring model: {gate.cell.name} holds {model}, which the kit does not list")
        found.append(
            Device(
                kinds[model], net(drain), net(gate_net), net(source), sizes["w"], sizes["l"],
                sizes["ad"], sizes["pd"], sizes["as"], sizes["ps"],
            )
        )
    return found


def gate_capacitance(device):
    """The gate capacitance of one device, F: oxide over the drawn area and overlap at both ends."""
    card = sky130.FET_CAPACITANCE[device.kind]
    return 1e-15 * device.width * (card.oxide * device.length + 2 * card.overlap)


def junction_capacitance(device, area, perimeter):
    """The capacitance of one source or drain junction at no bias, F."""
    card = sky130.FET_CAPACITANCE[device.kind]
    side = perimeter - device.width
    return 1e-15 * (area * card.junction_area + side * card.junction_side + device.width * card.junction_gate_side)


class Loop:
    """The ring oscillator closed through the non-overlap generator, with a buffer's first stage on each phase.

    The ring's IN is PHASE2 and the generator's IN is the ring's OUT. The outputs of the buffers' first
    stages are LOAD1 and LOAD2. Construction checks CYCLE against the cells' netlists and raises
    ValueError where they differ.
    """

    def __init__(self, ring=catalogue.RING_OSCILLATOR, nonoverlap=catalogue.NONOVERLAP, buffer=catalogue.BUFFER):
        # rename each cell's nets to the loop's
        first_stage = [gate for gate in buffer.gates() if gate.nets["IN"] == buffer.node(0)]
        rows = [
            (ring.gates(), {"IN": "PHASE2"}),
            (nonoverlap.gates(), {"IN": "OUT"}),
            (first_stage, {"IN": "PHASE1", buffer.node(1): "LOAD1"}),
            (first_stage, {"IN": "PHASE2", buffer.node(1): "LOAD2"}),
        ]
        self.gates = []
        for row, renames in rows:
            self.gates += [Gate(gate.cell, {port: renames.get(net, net) for port, net in gate.nets.items()}) for gate in row]

        # read every device, then check the cycle against the gates
        self.devices = [device for index, gate in enumerate(self.gates) for device in devices(gate, f"gate{index + 1}")]
        self.check()

    def driver(self, net):
        """The one gate whose output is a net."""
        found = [gate for gate in self.gates if gate.nets["OUT"] == net]
        if len(found) != 1:
            raise ValueError(f"ring model: {len(found)} gates drive {net}, where the cycle needs one")
        return found[0]

    def inputs(self, gate):
        """A gate's input nets, in its ports' order."""
        return tuple(gate.nets[port] for port in gate.cell.ports if port != "OUT" and port in gate.nets)

    def check(self):
        """Check each step of CYCLE against the gate that drives its net."""
        last = {START[0]: START[1]}
        for step in CYCLE:
            if step.direction not in DIRECTIONS:
                raise ValueError(f"ring model: {step.net} has the direction {step.direction!r}")
            gate = self.driver(step.net)
            inputs = self.inputs(gate)
            if not isinstance(gate.cell, (Inverter, Nor)):
                raise ValueError(f"ring model: {step.net} is driven by a {type(gate.cell).__name__}, not an inverter or a NOR")

            # check the inputs that the step waits for
            if isinstance(gate.cell, Nor) and step.direction == "rise":
                if sorted(step.inputs) != sorted(inputs):
                    raise ValueError(f"ring model: {step.net} rises once {' and '.join(step.inputs)} are low, but its NOR takes {' and '.join(inputs)}")
            elif len(step.inputs) != 1 or step.inputs[0] not in inputs:
                raise ValueError(f"ring model: {step.net} turns on {' and '.join(step.inputs)}, but its gate takes {' and '.join(inputs)}")

            # check that each input last moved the other way
            for net in step.inputs:
                if net not in last or last[net] == step.direction:
                    raise ValueError(f"ring model: {step.net} {step.direction}s on {net}, which has not last moved the other way")
            last[step.net] = step.direction

        # check that every driven net rises and falls once
        for net in {step.net for step in CYCLE}:
            directions = sorted(step.direction for step in CYCLE if step.net == net)
            if directions != ["fall", "rise"]:
                raise ValueError(f"ring model: {net} moves {', '.join(directions)} in one cycle, not once each way")

    def capacitance(self, net):
        """Every capacitance on a net, F: the gates it drives and the junctions on it."""
        total = 0.0
        for device in self.devices:
            if device.gate == net:
                total += gate_capacitance(device)
            if device.drain == net:
                total += junction_capacitance(device, device.drain_area, device.drain_perimeter)
            if device.source == net:
                total += junction_capacitance(device, device.source_area, device.source_perimeter)
        if total <= 0:
            raise ValueError(f"ring model: no device of the loop touches {net}")
        return total

    def pull_width(self, net, direction):
        """The width of the device that pulls a net, um, counting a NOR's series pFET stacks at half."""
        cell = self.driver(net).cell
        if direction == "fall":
            return cell.nfet_fingers * cell.um["nfet_width"]
        width = cell.pfet_fingers * cell.um["pfet_width"]
        return width / 2 if isinstance(cell, Nor) else width


# -- currents


def check_range(name, value, low, high):
    """Refuse a value that is not a number within [low, high]."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not a number")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise ValueError(f"{name}: {value:g} V lies outside the table's {low:g} V to {high:g} V")


def between(low, high, share):
    """The value a share of the way from low to high on a logarithmic scale."""
    return low * (high / low) ** share


def current(table, corner, device, vin, bias):
    """Drain current per um at a VIN and forward body bias within the table, A/um.

    Both are interpolated between the table's points on a logarithmic scale.
    """
    check_range("vin", vin, inverter_table.VINS[0], inverter_table.VINS[-1])
    check_range("well", bias, inverter_table.BIASES[0], inverter_table.BIASES[-1])
    low_bias, high_bias = inverter_table.BIASES

    # take the current at a tabled VIN, between the two biases
    def at(supply):
        share = (bias - low_bias) / (high_bias - low_bias)
        return between(table[corner, device, supply, low_bias], table[corner, device, supply, high_bias], share)

    # find the VINs on either side
    vins = inverter_table.VINS
    index = min(max(int(np.searchsorted(vins, vin)), 1), len(vins) - 1)
    low_vin, high_vin = vins[index - 1], vins[index]
    return between(at(low_vin), at(high_vin), (vin - low_vin) / (high_vin - low_vin))


# -- the cycle


def later(*arrivals):
    """The later of some arrival times, s."""
    if not arrivals:
        raise ValueError("ring model: no arrival to choose from")
    for arrival in arrivals:
        if isinstance(arrival, bool) or not isinstance(arrival, (int, float)) or not math.isfinite(arrival):
            raise ValueError(f"ring model: the arrival {arrival!r} is not a finite time")
    return max(arrivals)


def arrivals(delays, cycle=CYCLE):
    """The time of each edge of one cycle from PHASE2's rise at 0, s: {(net, direction): time}.

    `delays` gives each edge's own time, {(net, direction): s}. An edge starts at the later of its
    inputs' last edges and its own net's last edge within the cycle, since no output can fall before it
    has risen. The cycle's last edge is PHASE2's next rise, so its time is the period.
    """
    last = {START[0]: 0.0}
    times = {}
    for step in cycle:
        edge = (step.net, step.direction)
        if edge not in delays:
            raise ValueError(f"ring model: no delay for {step.net}'s {step.direction}")
        waits = [last[net] for net in step.inputs] + ([last[step.net]] if step.net in last else [])
        times[edge] = later(*waits) + delays[edge]
        last[step.net] = times[edge]
    return times


@dataclass(frozen=True)
class Clock:
    """The model's cycle at one corner, VIN and p-well voltage, in SI units."""

    corner: str
    vin: float
    well: float
    k: float
    capacitances: dict
    currents: dict
    delays: dict
    times: dict

    @property
    def period(self):
        return self.times[START]

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def skew(self):
        """A ring inverter's pull-up current over its pull-down current."""
        return self.currents[("N1", "rise")] / self.currents[("N1", "fall")]


def clock(table, corner, vin=VIN, well=WELL, k=K, loop=None):
    """The model's clock at a corner of an inverter table, with VIN and the p-well voltage in V.

    Each edge takes K C (VIN / 2) / I, with C every capacitance on its net and I the current of the
    device that pulls it at |VGS| = |VDS| = VIN. A falling net is pulled by the nFET, with its body at
    the p-well voltage, and a rising one by the pFET, with its n-well at VIN.
    """
    loop = loop or Loop()
    if corner not in table.corners():
        raise ValueError(f"corner: {table.source} holds no corner named {corner!r}")
    if isinstance(k, bool) or not isinstance(k, (int, float)) or not math.isfinite(k) or k <= 0:
        raise ValueError(f"k: {k!r} is not a positive number")

    # take each device's current per um
    per_um = {"fall": current(table, corner, "nfet", vin, well), "rise": current(table, corner, "pfet", vin, 0.0)}

    # time each edge of the cycle
    capacitances, currents, delays = {}, {}, {}
    for step in CYCLE:
        edge = (step.net, step.direction)
        capacitances[step.net] = loop.capacitance(step.net)
        currents[edge] = per_um[step.direction] * loop.pull_width(step.net, step.direction)
        delays[edge] = k * capacitances[step.net] * (vin / 2) / currents[edge]
    return Clock(corner, vin, well, k, capacitances, currents, delays, arrivals(delays))


def within(model_hz, simulated_hz, factor=FACTOR):
    """Whether the model's clock lies within a factor of the simulated one, either way."""
    for name, value in (("model_hz", model_hz), ("simulated_hz", simulated_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: {value!r} is not a positive frequency")
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 1:
        raise ValueError(f"factor: {factor!r} is not a number above 1")
    ratio = model_hz / simulated_hz
    return 1 / factor <= ratio <= factor


def fit(simulated_hz, table, corner=FIT_CORNER, vin=FIT_VIN, well=FIT_WELL):
    """The K that puts the model's clock on a simulated one; every edge scales with K, so one ratio gives it."""
    if isinstance(simulated_hz, bool) or not isinstance(simulated_hz, (int, float)) or not math.isfinite(simulated_hz) or simulated_hz <= 0:
        raise ValueError(f"simulated_hz: {simulated_hz!r} is not a positive frequency")
    return clock(table, corner, vin, well, k=1.0).frequency / simulated_hz


# -- the bench

# Model periods in a run, and those at its start before the period is measured
RUN_PERIODS = 60
SKIPPED_PERIODS = 20

# Time steps in a model period
STEPS = 200

# Fewest whole cycles in the measured part of a run that oscillates
LEAST_CYCLES = 8

# Largest change of the mean period between the two halves of the measured part
DRIFT = 0.01

# Rise of the supply at the start of a run, s
RAMP = 10e-9


def files(folder, loop_cells=(catalogue.RING_OSCILLATOR, catalogue.NONOVERLAP), buffer=catalogue.BUFFER):
    """The loop's netlists and the load subcircuit, written beside the run folder; {name in the run: path}."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    written = {}
    for cell in loop_cells:
        path = folder.parent / f"{folder.name}.{cell.name}.spice"
        path.write_text(cell.spice())
        written[f"{cell.name}.spice"] = path

    # write the load: the buffer's first stage, each copy on the same input
    first_stage = [gate for gate in buffer.gates() if gate.nets["IN"] == buffer.node(0)]
    lines = [first_stage[0].cell.subckt(), ".subckt load IN VDD VSS PWELL"]
    lines += [f"x{index} IN STAGE1 VDD VSS PWELL VDD {gate.cell.name}" for index, gate in enumerate(first_stage, 1)]
    lines += [".ends", ""]
    path = folder.parent / f"{folder.name}.load.spice"
    path.write_text("\n".join(lines))
    written["load.spice"] = path
    return written


def job(corner, folder, expected_period, vin=VIN, well=WELL):
    """The keywords of spice.run for one bench run, timed from the model's period."""
    check_range("vin", vin, inverter_table.VINS[0], inverter_table.VINS[-1])
    check_range("well", well, inverter_table.BIASES[0], inverter_table.BIASES[-1])
    parameters = {
        "vin": f"{vin:g}",
        "well": f"{well:g}",
        "ramp": f"{RAMP:g}",
        "step": f"{expected_period / STEPS:.6g}",
        "stop": f"{RUN_PERIODS * expected_period:.6g}",
    }
    return dict(deck=DECK, folder=Path(folder), corner=corner, parameters=parameters, files=files(folder), expect=["points"])


def rising_crossings(times, values, level):
    """The times at which a waveform rises through a level, interpolated between points."""
    below, above = values[:-1] < level, values[1:] >= level
    found = np.nonzero(below & above)[0]
    share = (level - values[found]) / (values[found + 1] - values[found])
    return times[found] + share * (times[found + 1] - times[found])


def measure_numbers(waves, vin, start, source):
    """The loop's clock, Hz, from the bench's waveforms of PHASE1 and PHASE2 after `start`.

    A run whose PHASE2 rises through VIN / 2 fewer than LEAST_CYCLES + 1 times, whose PHASE1 does not
    follow it, or whose period still drifts raises SimulationError, so that a loop that does not
    oscillate is never read as a clock.
    """
    if waves.ndim != 2 or waves.shape[1] != 4:
        raise ValueError(f"{source}: the waveforms do not have four columns")
    if np.any(np.abs(waves[:, 0] - waves[:, 2]) > 1e-15):
        raise ValueError(f"{source}: the waveforms' columns do not share one time")
    kept = waves[waves[:, 0] >= start]
    times, phase1, phase2 = kept[:, 0], kept[:, 1], kept[:, 3]
    if len(times) < 2:
        raise spice.SimulationError(f"{source}: the run wrote no points after {start:g} s")

    # count PHASE2's cycles
    rises = rising_crossings(times, phase2, vin / 2)
    if len(rises) < LEAST_CYCLES + 1:
        raise spice.SimulationError(
            f"{source}: the loop did not oscillate; PHASE2 rose through VIN / 2 {len(rises)} times after {start:g} s, "
            f"fewer than {LEAST_CYCLES + 1}, and stayed between {phase2.min():.3f} V and {phase2.max():.3f} V"
        )

    # check that PHASE1 follows and that the period has settled
    followers = rising_crossings(times, phase1, vin / 2)
    if abs(len(followers) - len(rises)) > 1:
        raise spice.SimulationError(
            f"{source}: PHASE1 rose through VIN / 2 {len(followers)} times against PHASE2's {len(rises)}, "
            f"between {phase1.min():.3f} V and {phase1.max():.3f} V"
        )
    periods = np.diff(rises)
    half = len(periods) // 2
    earlier, recent = periods[:half].mean(), periods[half:].mean()
    if abs(recent - earlier) > DRIFT * recent:
        raise spice.SimulationError(f"{source}: the period moved from {earlier:.4g} s to {recent:.4g} s, more than {100 * DRIFT:g}%")
    return 1 / periods.mean()


def measure(result, vin, expected_period):
    """The loop's clock of a finished run, Hz."""
    waves = read_numbers(result.file("phases.txt"), 4)
    return measure_numbers(waves, vin, SKIPPED_PERIODS * expected_period, result.folder)


def simulate(corner_names, out, table, vin=VIN, well=WELL, workers=WORKERS):
    """The bench's clock at each corner, Hz, or the SimulationError of a run that failed: {name: outcome}."""
    out = Path(out)
    expected = {name: clock(table, name, vin, well).period for name in corner_names}
    jobs = [job(corners.named(name), out / name, expected[name], vin, well) for name in corner_names]
    results = spice.run_all(jobs, workers, keep_going=True)
    outcomes = {}
    for name, result in zip(corner_names, results):
        try:
            outcomes[name] = result if isinstance(result, spice.SimulationError) else measure(result, vin, expected[name])
        except (ValueError, spice.SimulationError) as error:
            outcomes[name] = spice.SimulationError(str(error))
    return outcomes


# -- the fifteen-corner run


def frequency_text(hertz):
    """A clock in words."""
    return f"{hertz / 1e6:.3g} MHz" if hertz >= 1e6 else f"{hertz / 1e3:.3g} kHz"


def report(table, fitted, outcomes, vin=VIN, well=WELL):
    """The model beside the bench at each corner, as Markdown, with the fit run's line first."""
    lines = []
    if isinstance(fitted, spice.SimulationError):
        lines.append(f"The fit run at {FIT_CORNER} failed: {fitted}")
    else:
        lines.append(
            f"The fit run at {FIT_CORNER}, VIN {FIT_VIN:g} V and the p-well at {FIT_WELL:g} V gives {frequency_text(fitted)}, "
            f"and K refitted to it is {fit(fitted, table):.4g} against the module's {K:g}."
        )
    lines += [
        "",
        f"At VIN {vin:g} V with the p-well held at {well:g} V:",
        "",
        f"| Corner | Pull-up over pull-down | Model | ngspice | Model over ngspice | Within {FACTOR:g} |",
        "|---|---|---|---|---|---|",
    ]
    for name, outcome in outcomes.items():
        model = clock(table, name, vin, well)
        cells = [name, f"{model.skew:.3g}", frequency_text(model.frequency)]
        if isinstance(outcome, spice.SimulationError):
            reason = str(outcome).split(": ", 1)[-1].split(";")[0]
            cells += [f"run failed, {reason}", "", "no, run failed"]
        else:
            agrees = "yes" if within(model.frequency, outcome) else "no"
            cells += [frequency_text(outcome), f"{model.frequency / outcome:.3f}", agrees]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Set the clock frequency model beside the ring's bench at every project corner.")
    parser.add_argument("--table", default=str(TABLE), help="the inverter table")
    parser.add_argument("--out", default="build/study/ring_model", help="folder for the runs and the report")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs side by side (default {WORKERS})")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        table = inverter_table.read(arguments.table)

        # run the fit point, then every project corner
        print(f"ring_model: the fit run at {FIT_CORNER} with the p-well at {FIT_WELL:g} V")
        fitted = simulate([FIT_CORNER], out / "fit", table, FIT_VIN, FIT_WELL, arguments.workers)[FIT_CORNER]
        names = [corner.name for corner in corners.project()]
        print(f"ring_model: {len(names)} corners with the p-well at {WELL:g} V on {arguments.workers} workers")
        outcomes = simulate(names, out / "runs", table, VIN, WELL, arguments.workers)
    except (ValueError, spice.SimulationError) as error:
        print(f"ring_model: {error}", file=sys.stderr)
        return 1
    for name, outcome in outcomes.items():
        found = outcome if isinstance(outcome, spice.SimulationError) else frequency_text(outcome)
        print(f"ring_model: {name}: {found}")
    text = report(table, fitted, outcomes)
    path = out / "ring_model.md"
    path.write_text(text)
    print(text, end="")
    print(f"ring_model: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
