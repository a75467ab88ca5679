"""Routes A and B hand checks"""

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import catalogue, corners
from ..cells.gate_row import SUPPLIES, Gate
from ..models import diode_table, inverter_table, ring_model
from ..units import um
from . import clock_floor
from .clock_sizing import FLOORS, VIN

# -- route A, the chain from VIN

# Clock at ff_hot that keeps a chain with its final stage doubled within 100 uA, and the widest ratio
# of the clock at ff_hot to that at ss_hot that still leaves ss_hot at its floor (booster plan,
# section Clock drive)
CEILING = 2.9e6
RATIO = 3.3

# The corners that route A is judged at
HOT_SLOW, HOT_FAST, SLOW = "ss_hot", "ff_hot", "ss"
CORNERS = (HOT_SLOW, HOT_FAST, SLOW)

# P-well voltage at each corner in the sizing runs of the studied chain, whose NORs had four pFET
# stacks, V
PRESENT_WELLS = {HOT_SLOW: 0.198, HOT_FAST: 0.200, SLOW: 0.287}

# The ring model's clock over the studied chain's simulated clock in the same runs. The model reads
# the 80 C ratio 12% low and the ss clock 14% high there.
MODEL_OVER_CLOCK = {HOT_SLOW: 1.000, HOT_FAST: 0.876, SLOW: 1.137}

# P-well voltages of a feed that sets the p-well by process, V
BY_PROCESS = {HOT_SLOW: 0.30, HOT_FAST: 0.0, SLOW: 0.30}

# Steps of the search for the highest p-well voltage at ff_hot
HALVINGS = 40

# The extracted booster's clock at tt as a share below the schematic's (clock chain guide, section The
# extracted booster at tt)
EXTRACTED_SLOWER = 0.35

# -- route B, boosted gate drive

# VOUT's margin over 1.0 V at tt. Neither the hand models guide nor the clock chain guide states one,
# so this is the booster plan's "about 50 mV" (section Clock drive).
MARGIN = 0.050

# The plan's rail voltage, V
RAIL = 0.45

# The studied chain's clock at tt in the same runs, Hz, at which the Dickson model gives each pump
# node's level
TT_CLOCK = 1.432e6

# Buffer stages that the plan's rail feeds, up to stage 3 or stage 4 (1.3 to 2.3 pF in the booster
# plan, section Clock drive)
PLANNED = (3, 4)


# -- the levers


class PfetBias:
    """An inverter table whose pFET with its n-well at its source carries the current at a forward bias.

    The ring model always takes the pFET with its n-well at VIN. This view of the table moves that entry
    along the table's two biases on the model's own logarithmic scale, so that the model sees pFETs
    whose n-wells sit `bias` below VIN.
    """

    def __init__(self, table, bias):
        ring_model.check_range("pfet bias", bias, inverter_table.BIASES[0], inverter_table.BIASES[-1])
        self.table = table
        self.bias = bias
        self.source = table.source

    def corners(self):
        return self.table.corners()

    def __getitem__(self, wanted):
        corner, device, vin, bias = wanted
        if device != "pfet" or bias != inverter_table.BIASES[0]:
            return self.table[wanted]
        low, high = (self.table[corner, device, vin, level] for level in inverter_table.BIASES)
        share = (self.bias - inverter_table.BIASES[0]) / (inverter_table.BIASES[-1] - inverter_table.BIASES[0])
        return ring_model.between(low, high, share)


@dataclass(frozen=True)
class Lever:
    """One way to set the loop at the three corners of route A, as the ring model can take it.

    `wells` gives the p-well voltage at each corner and `supplies` the loop's supply where it is not
    VIN. `pfet_bias` puts every pFET's n-well that far below VIN. `loop` holds the loop's cells where
    they differ from the studied chain's, and `added_stages` lengthens the ring by an even number of
    inverters.
    """

    name: str
    wells: dict
    supplies: dict = field(default_factory=dict)
    pfet_bias: float = 0.0
    loop: object = None
    added_stages: int = 0


# The first chain's latch as routes A and B were studied on it, with four pFET stacks in each NOR, and
# the ring model's K as fitted to that loop, so that the study's figures stand as the choice was made
STUDIED_NONOVERLAP = dataclasses.replace(catalogue.NONOVERLAP, nor=dataclasses.replace(catalogue.NONOVERLAP_NOR, pfet_fingers=4))
STUDIED_K = 1.25


def lighter_loop():
    """The loop with each buffer's first stage at half the size, 4 um of nFET and 1 um of pFET."""
    first = dataclasses.replace(catalogue.BUFFER_STAGES[0], nfet_width=4 * um, pfet_fingers=1)
    buffer = dataclasses.replace(catalogue.BUFFER, inverters=(first,) + catalogue.BUFFER.inverters[1:])
    return ring_model.Loop(nonoverlap=STUDIED_NONOVERLAP, buffer=buffer)


def wider_pfets():
    """The loop with every pFET of the ring, the latch and the buffers' first stage twice as wide."""
    replace = dataclasses.replace
    ring = replace(catalogue.RING_OSCILLATOR, inverter=replace(catalogue.RING_INVERTER, pfet_fingers=4))
    nonoverlap = replace(
        STUDIED_NONOVERLAP,
        inverter=replace(catalogue.NONOVERLAP_INVERTER, pfet_fingers=4),
        nor=replace(STUDIED_NONOVERLAP.nor, pfet_fingers=8),
    )
    first = replace(catalogue.BUFFER_STAGES[0], pfet_fingers=4)
    buffer = replace(catalogue.BUFFER, inverters=(first,) + catalogue.BUFFER.inverters[1:])
    return ring_model.Loop(ring, nonoverlap, buffer)


def levers():
    """The process levers that the ring model can express, after the present chain."""
    return [
        Lever("present chain", PRESENT_WELLS),
        Lever("p-well held at 0.30 V at every corner", {name: 0.30 for name in CORNERS}),
        Lever("p-well by process, 0 V at ff_hot", BY_PROCESS),
        Lever("loop supply by process, 0.25 V at ff_hot", PRESENT_WELLS, supplies={HOT_FAST: 0.25}),
        Lever("pFET n-wells 0.3 V below VIN", PRESENT_WELLS, pfet_bias=0.3),
        Lever("pFETs twice as wide", PRESENT_WELLS, loop=wider_pfets()),
        Lever("ring of seven stages", PRESENT_WELLS, added_stages=4),
        Lever("p-well by process and pFET n-wells 0.3 V below VIN", BY_PROCESS, pfet_bias=0.3),
        Lever("as above, with the buffers' first stage at half size", BY_PROCESS, pfet_bias=0.3, loop=lighter_loop()),
    ]


# The process levers that the model cannot express, with the reason
NOT_EXPRESSED = [
    ("another device flavour or gate length", "the inverter table holds only the inverter cell's nfet_01v8_lvt and pfet_01v8_lvt at 0.35 um"),
    ("a supply above VIN or below 0.25 V", "the table's supplies run from 0.25 V to 0.30 V, and route A has no rail above VIN"),
    ("more than 0.3 V of forward bias, or reverse bias", "the table holds each device at no bias and at 0.3 V forward only, and 0.3 V is all that VIN gives"),
    ("the feed that sets a p-well by process", "the model takes the p-well voltage as given, so it shows what a feed must deliver and not that any feed does"),
    ("a current-starved or replica-biased ring", "each edge is the table's device with its gate and drain at VIN, with no bias current to set"),
    ("the currents of forward-biased wells", "the table reads the drain alone, so the source junctions' current at 0.3 V counts against no limit"),
]


# -- the ring model at route A's corners


def frequency(table, lever, corner):
    """The ring model's clock at a corner under a lever, Hz."""
    if lever.added_stages < 0 or lever.added_stages % 2:
        raise ValueError(f"added_stages: {lever.added_stages!r} is not an even number of at least 0")
    supply = lever.supplies.get(corner, VIN)
    loop = lever.loop or ring_model.Loop(nonoverlap=STUDIED_NONOVERLAP)
    clock = ring_model.clock(PfetBias(table, lever.pfet_bias), corner, supply, lever.wells[corner], k=STUDIED_K, loop=loop)

    # lengthen the ring by an inner node's rise and fall for each added stage
    inner = clock.delays[("N1", "rise")] + clock.delays[("N1", "fall")]
    return 1 / (clock.period + lever.added_stages * inner)


def held(slow, fast, ceiling=CEILING):
    """The ss clock once the whole loop is slowed, where it must be, to hold ff_hot within the ceiling."""
    for name, value in (("slow", slow), ("fast", fast), ("ceiling", ceiling)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: {value!r} is not a positive frequency")
    return slow * min(1.0, ceiling / fast)


def meets(ratio, slow, limit=RATIO, floor=FLOORS[SLOW]):
    """Whether a ratio at 80 C and an ss clock meet route A's test."""
    for name, value in (("ratio", ratio), ("slow", slow)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: {value!r} is not a positive number")
    return ratio <= limit and slow >= floor


@dataclass(frozen=True)
class Judged:
    """One lever's clocks at route A's corners, on the model and with its known errors taken out."""

    lever: Lever
    clocks: dict

    def corrected(self):
        return {name: self.clocks[name] / MODEL_OVER_CLOCK[name] for name in CORNERS}

    def ratio(self, clocks=None):
        clocks = clocks or self.clocks
        return clocks[HOT_FAST] / clocks[HOT_SLOW]

    def slow(self, clocks=None):
        clocks = clocks or self.clocks
        return held(clocks[SLOW], clocks[HOT_FAST])

    def meets(self, clocks=None):
        return meets(self.ratio(clocks), self.slow(clocks))


def judge(table, lever):
    """A lever's clocks at the three corners."""
    return Judged(lever, {name: frequency(table, lever, name) for name in CORNERS})


def fastest(judged):
    """The judged lever whose ss clock, held, is the fastest on the model."""
    if not judged:
        raise ValueError("routes: no lever to choose from")
    return max(judged, key=lambda outcome: outcome.slow())


def fast_limit(slow_hot, ceiling=CEILING, limit=RATIO):
    """The most that ff_hot may run, the lower of the ceiling and the ratio over ss_hot's clock."""
    return min(ceiling, limit * slow_hot)


def highest_well(table, lever):
    """The highest p-well voltage at ff_hot that holds ff_hot within its limit, V, or None if 0 V does not."""
    target = fast_limit(frequency(table, lever, HOT_SLOW))

    # take ff_hot's clock at a p-well voltage
    def fast(well):
        return frequency(table, dataclasses.replace(lever, wells={**lever.wells, HOT_FAST: well}), HOT_FAST)

    low, high = inverter_table.BIASES
    if fast(low) > target:
        return None
    if fast(high) <= target:
        return high

    # halve the bracket
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        low, high = (middle, high) if fast(middle) <= target else (low, middle)
    return low


# -- route B's switched capacitance


def chain_gates(ring=catalogue.RING_OSCILLATOR, nonoverlap=STUDIED_NONOVERLAP, buffer=catalogue.BUFFER):
    """(stage, gate) of the whole chain with the booster's nets; stage 0 is the ring and latch, then each buffer stage."""
    gates = [(0, Gate(gate.cell, {port: {"IN": "PHASE2"}.get(net, net) for port, net in gate.nets.items()})) for gate in ring.gates()]
    gates += [(0, Gate(gate.cell, {port: {"IN": "OUT"}.get(net, net) for port, net in gate.nets.items()})) for gate in nonoverlap.gates()]

    # rename each buffer's nodes after its phase
    for phase in (1, 2):
        renames = {buffer.node(0): f"PHASE{phase}", buffer.node(len(buffer.inverters)): f"CLK{phase}"}
        for stage in range(1, len(buffer.inverters) + 1):
            wanted = buffer.node(stage - 1)
            for gate in buffer.gates():
                if gate.nets["IN"] == wanted:
                    nets = {port: renames.get(net, f"CLK{phase}.{net}") for port, net in gate.nets.items()}
                    gates.append((stage, Gate(gate.cell, nets)))
    return gates


def switched_capacitance(stages, gates=None):
    """The capacitance that a rail feeding the ring, the latch and the buffers' first `stages` stages charges each period, F.

    Each net that a gate on the rail drives, its internal nets included, counts with every gate input and
    junction on it, the next stage's gates included when they stand on VIN. Every such net rises once a
    period, at the clock, so each counts once.
    """
    gates = gates or chain_gates()
    last = max(stage for stage, _ in gates)
    if isinstance(stages, bool) or not isinstance(stages, int) or not 0 <= stages < last:
        raise ValueError(f"stages: {stages!r} is not a whole number from 0 to {last - 1}; the final stage stays on VIN")
    devices = [(stage, device) for index, (stage, gate) in enumerate(gates) for device in ring_model.devices(gate, f"gate{index + 1}")]

    # find the nets that the rail's gates drive
    supplies = set(SUPPLIES.values())
    driven = {net for stage, device in devices if stage <= stages for net in (device.drain, device.source) if net not in supplies}

    # add every gate input and junction on them
    total = 0.0
    for _, device in devices:
        if device.gate in driven:
            total += ring_model.gate_capacitance(device)
        if device.drain in driven:
            total += ring_model.junction_capacitance(device, device.drain_area, device.drain_perimeter)
        if device.source in driven:
            total += ring_model.junction_capacitance(device, device.source_area, device.source_perimeter)
    return total


def loss(node, switched, rail, capacitance):
    """VOUT lost to a rail drawn from pump node `node`, V: node * Csw * VR / C."""
    if isinstance(node, bool) or not isinstance(node, int) or node < 1:
        raise ValueError(f"node: {node!r} is not a pump node of 1 or more")
    for name, value in (("switched", switched), ("rail", rail), ("capacitance", capacitance)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: {value!r} is not a positive number")
    return node * switched * rail / capacitance


def deepest(losses, margin=MARGIN):
    """The deepest pump node, counted from 1, whose loss lies within the margin, or 0 if none does."""
    within = [node for node, value in enumerate(losses, 1) if value <= margin]
    return max(within, default=0)


def node_levels(diodes):
    """Each pump node's high level at tt and the chain's tt clock with the booster's clock shape, V."""
    point = clock_floor.point(corners.named("tt"), TT_CLOCK)
    return point.model(diodes).solve(clock_floor.LOAD).high


# -- the report


def feeds_name(stages):
    """What a rail feeding the first `stages` buffer stages feeds, in words."""
    if stages == 0:
        return "ring and latch"
    if stages == 1:
        return "ring, latch and buffer stage 1"
    return "ring, latch and buffer stages 1 and 2" if stages == 2 else f"ring, latch and buffer stages 1 to {stages}"


def column_name(stages):
    """A loss table's column for a rail feeding the first `stages` buffer stages."""
    return "Ring and latch" if stages == 0 else f"To stage {stages}"


def kilohertz(value):
    return f"{value / 1e3:,.0f}"


def report(inverters, diodes):
    """Both routes' hand checks and their verdicts, as Markdown."""
    lines = ["# Routes A and B hand checks", ""]

    # judge each lever of route A
    judged = [judge(inverters, lever) for lever in levers()]
    lines += [
        "## Route A, the chain from VIN",
        "",
        f"Each lever must bring ff_hot over ss_hot to {RATIO:g} or less and keep ss at {kilohertz(FLOORS[SLOW])} kHz or more "
        f"once the loop is slowed, where it must be, to hold ff_hot within {CEILING / 1e6:g} MHz. "
        "The corrected columns divide each clock by the ring model's reading of the present chain at that corner.",
        "",
        "| Lever | ss_hot kHz | ff_hot kHz | ss kHz | Ratio | ss held kHz | Meets | Ratio, corrected | ss held, corrected kHz | Meets, corrected |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for outcome in judged:
        clocks, fixed = outcome.clocks, outcome.corrected()
        lines.append(
            f"| {outcome.lever.name} | {kilohertz(clocks[HOT_SLOW])} | {kilohertz(clocks[HOT_FAST])} | {kilohertz(clocks[SLOW])} "
            f"| {outcome.ratio():.2f} | {kilohertz(outcome.slow())} | {'yes' if outcome.meets() else 'no'} "
            f"| {outcome.ratio(fixed):.2f} | {kilohertz(outcome.slow(fixed))} | {'yes' if outcome.meets(fixed) else 'no'} |"
        )
    well = highest_well(inverters, Lever("p-well by process", BY_PROCESS))
    lines += [
        "",
        f"With ss_hot's p-well at {BY_PROCESS[HOT_SLOW]:.2f} V, ff_hot stays within {CEILING / 1e6:g} MHz and {RATIO:g} times ss_hot "
        + (f"up to a p-well of {well:.3f} V at ff_hot." if well is not None else "at no p-well voltage at ff_hot."),
        "",
        "| Lever the model can't express | Why |",
        "|---|---|",
    ]
    lines += [f"| {name} | {why} |" for name, why in NOT_EXPRESSED]

    # set out route B's switched capacitance and its loss
    capacitance = catalogue.PUMP.stage_capacitance("tt").to("F").magnitude
    options = range(len(catalogue.BUFFER.inverters))
    switched = {stages: switched_capacitance(stages) for stages in options}
    levels = node_levels(diodes)
    nodes = range(1, catalogue.PUMP.stages + 1)
    at_rail = {stages: [loss(node, switched[stages], RAIL, capacitance) for node in nodes] for stages in options}
    at_level = {stages: [loss(node, switched[stages], levels[node - 1], capacitance) for node in nodes] for stages in options}
    lines += [
        "",
        "## Route B, boosted gate drive",
        "",
        f"A rail drawn from pump node k costs VOUT k Csw VR / C. C is the stage capacitance at tt, {capacitance * 1e12:.2f} pF, and the margin at tt is "
        f"{MARGIN * 1e3:.0f} mV. Csw is every gate input and junction on the nets that the rail's gates drive, in both buffers, the next stage's gates included. "
        "Each of these nets rises once a period, so each counts once.",
        "",
        "| The rail feeds | Csw pF | Loss from node 1 at 0.45 V, mV | Deepest node within the margin at 0.45 V |",
        "|---|---|---|---|",
    ]
    for stages in options:
        lines.append(f"| {feeds_name(stages)} | {switched[stages] * 1e12:.3f} | {at_rail[stages][0] * 1e3:.1f} | {deepest(at_rail[stages]) or 'none'} |")
    lines += [
        "",
        f"In the loss tables below, each column adds the buffers' stages up to the one named. The first holds the rail at {RAIL:g} V from every node. "
        f"The second puts the rail at its node's high level, the most that a rail taken from the node can reach. The Dickson model gives that level "
        f"at tt into 2 MOhm, at the chain's tt clock of {kilohertz(TT_CLOCK)} kHz with the booster's clock shape.",
    ]
    for title, table in ((f"Loss with the rail held at {RAIL:g} V, mV", at_rail), ("Loss with the rail at its node's high level, mV", at_level)):
        lines += ["", f"### {title}", "", "| Node | High level V | " + " | ".join(column_name(stages) for stages in options) + " |"]
        lines.append("|---|---|" + "---|" * len(options))
        for node in nodes:
            lines.append(f"| {node} | {levels[node - 1]:.3f} | " + " | ".join(f"{table[stages][node - 1] * 1e3:.0f}" for stages in options) + " |")

    # give each route's verdict
    lines += ["", "## Verdicts", "", *verdict_a(judged, well), "", *verdict_b(switched, at_rail)]
    return "\n".join(lines) + "\n"


def verdict_a(judged, well):
    """Route A's verdict, from the levers' figures."""
    both = [outcome for outcome in judged if outcome.meets() and outcome.meets(outcome.corrected())]
    if both:
        best = both[0]
        return [f"Route A is worth building with the lever '{best.lever.name}', which meets the test on the model and corrected, with ss held at {kilohertz(best.slow(best.corrected()))} kHz corrected."]
    best = fastest(judged)
    model_only = [outcome.lever.name for outcome in judged if outcome.meets()]
    text = (
        f"Route A is not worth building. The fastest ss with ff_hot held within {CEILING / 1e6:g} MHz is "
        f"{kilohertz(best.slow())} kHz on the model and {kilohertz(best.slow(best.corrected()))} kHz corrected, "
        f"under '{best.lever.name}', against the {kilohertz(FLOORS[SLOW])} kHz floor."
    )
    if model_only:
        text += f" Only '{', '.join(model_only)}' meets the test on the model, and it misses once the model's reading at ss is taken out."
    text += (
        f" The extracted booster's clock at tt is {100 * EXTRACTED_SLOWER:.0f}% below the schematic's, so layout takes ss further from its floor."
    )
    if well is not None:
        text += (
            f" The ratio at 80 C is within reach of a p-well fed by process, which must sit at {well:.3f} V or less at ff_hot and at "
            f"{BY_PROCESS[HOT_SLOW]:.2f} V at ss_hot. The model can ask for that feed but not show it."
        )
    return [text]


def verdict_b(switched, at_rail):
    """Route B's verdict, from the losses at the plan's rail voltage from node 1."""
    fits = [stages for stages in switched if at_rail[stages][0] <= MARGIN]
    planned = [at_rail[stages][0] for stages in PLANNED]
    if all(value <= MARGIN for value in planned):
        return [f"Route B is worth building. From node 1 at {RAIL:g} V the plan's rail costs at most {max(planned) * 1e3:.0f} mV, within the {MARGIN * 1e3:.0f} mV margin at tt."]
    text = (
        f"Route B as planned is not worth building. From node 1 at {RAIL:g} V, the cheapest rail there is, the plan's rail through "
        f"buffer stage {PLANNED[0]} or {PLANNED[-1]} costs {min(planned) * 1e3:.0f} to {max(planned) * 1e3:.0f} mV against the "
        f"{MARGIN * 1e3:.0f} mV margin at tt."
    )
    if fits:
        largest = max(fits)
        text += (
            f" A smaller rail that feeds the {feeds_name(largest)} from node 1 costs {at_rail[largest][0] * 1e3:.0f} mV and passes, "
            f"while the same rail from node 2 costs {at_rail[largest][1] * 1e3:.0f} mV. Only that reduced route B is worth a bench run."
        )
    return [text]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the hand checks of routes A and B of the clock drive.")
    parser.add_argument("--tables", default="views/characterisation", help="folder of the inverter and diode tables")
    parser.add_argument("--out", default="build/study/routes", help="folder for the report")
    arguments = parser.parse_args(argv)
    tables = Path(arguments.tables)
    try:
        print(f"routes: reading the tables in {tables}")
        inverters = inverter_table.read(tables / "inverter.csv")
        diodes = diode_table.read(tables / f"{catalogue.PUMP_DIODE.name}.csv")
        print("routes: judging route A's levers and route B's rails")
        text = report(inverters, diodes)
    except (ValueError, KeyError) as error:
        print(f"routes: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "routes.md"
    path.write_text(text)
    print(text, end="")
    print(f"routes: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
