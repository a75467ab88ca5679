"""Body-bias leakage run"""

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import catalogue, corners, spice
from ..models.diode_table import read_numbers

# The bench decks, at the top of a pegpump checkout
BENCHES = Path(__file__).resolve().parents[2] / "benches"
DECK = BENCHES / "body_leakage.sp"
CHAIN_DECK = BENCHES / "body_bias_chain.sp"

# The leakiest case: the fast corner at 80 C with low passives, at the highest VIN of the cell
CORNER = "ff_hot"
VIN = 0.5

# Largest p-well current of a block of BLOCK um of nFET width, A
LIMIT = 100e-9
BLOCK = 1000.0

# VIN of the runs at every corner, where the forward bias is needed
SURVEY_VIN = 0.30

# Figures that the first deck prints
FIGURES = ["tied_low_a", "tied_high_a", "segment_ohm", "points"]


@dataclass(frozen=True)
class Case:
    """The p-well current of a block, A, and its voltage, V, with the inverters' input low or high."""

    state: str
    current: float
    voltage: float


@dataclass(frozen=True)
class Leakage:
    """The figures of the run; every current is for BLOCK um of nFET width.

    `fed` is the block fed through the catalogue's body-bias resistor at the leakiest corner, and
    `survey` the same at every locked corner at SURVEY_VIN. `segments` is how many segments the
    sweep asks for.
    """

    tied: Case
    fed: Case
    voltages: np.ndarray
    currents: np.ndarray
    segment: float
    crossing: float
    resistance: float
    segments: int
    survey: dict


def nfet_width():
    """The isolated inverter's nFET width, um."""
    inverter = catalogue.ISOLATED_INVERTER.inverter
    return inverter.nfet_fingers * inverter.um["nfet_width"]


def copies():
    """How many isolated inverters make a block."""
    count = BLOCK / nfet_width()
    if abs(count - round(count)) > 1e-9:
        raise ValueError(f"body_leakage: {BLOCK:g} um is not a whole number of {nfet_width():g} um nFETs")
    return round(count)


# -- reductions


def worse(cases):
    """The case that draws the greater p-well current."""
    cases = list(cases)
    if not cases:
        raise ValueError("body_leakage: no case to choose from")
    for case in cases:
        if not (math.isfinite(case.current) and math.isfinite(case.voltage)):
            raise ValueError(f"body_leakage: the case with the input {case.state} has a figure that is not finite")
    return max(cases, key=lambda case: case.current)


def swept(sweep, scale):
    """Voltages and the worse input's current, scaled, from the sweep as wrdata writes it."""
    if sweep.ndim != 2 or sweep.shape[1] != 4:
        raise ValueError("body_leakage: the sweep does not have four columns")
    if np.any(np.abs(sweep[:, 0] - sweep[:, 2]) > 1e-9):
        raise ValueError("body_leakage: the sweep's columns do not share one p-well voltage")
    order = np.argsort(sweep[:, 0])
    return sweep[order, 0], scale * np.maximum(sweep[order, 1], sweep[order, 3])


def crossing(voltages, currents, limit):
    """The p-well voltage at which the current first reaches `limit`, interpolated in log current."""
    order = np.argsort(voltages)
    voltages, currents = np.asarray(voltages)[order], np.asarray(currents)[order]
    if not np.all(np.isfinite(currents)):
        raise ValueError("body_leakage: the sweep holds a current that is not finite")
    above = np.nonzero(currents >= limit)[0]
    if len(above) == 0:
        raise ValueError(f"body_leakage: the p-well current stays below {limit:g} A up to {voltages[-1]:g} V")
    index = above[0]
    if index == 0:
        raise ValueError(f"body_leakage: the p-well current is past {limit:g} A already at {voltages[0]:g} V")
    low, high = currents[index - 1], currents[index]
    share = math.log(limit / low) / math.log(high / low) if low > 0 else (limit - low) / (high - low)
    return float(voltages[index - 1] + share * (voltages[index] - voltages[index - 1]))


def required_resistance(vin, voltage, limit):
    """The feed resistance that leaves `limit` through the p-well at `voltage`, ohm."""
    if not voltage < vin:
        raise ValueError(f"body_leakage: the limit is reached at {voltage:g} V, not below VIN of {vin:g} V")
    return (vin - voltage) / limit


def segment_count(resistance, segment):
    """Segments in series that reach `resistance` at least."""
    if not segment > 0:
        raise ValueError(f"body_leakage: a segment of {segment:g} ohm")
    return math.ceil(resistance / segment)


def check_limit(case, limit):
    """Fail unless a case's p-well current is below the limit."""
    if not case.current < limit:
        raise ValueError(
            f"body_leakage: the body-bias resistor leaves {case.current:.4g} A through the p-well with the input "
            f"{case.state}, not below {limit:g} A"
        )


# -- the runs


def block():
    """The subcircuit of a block of isolated inverters in parallel, BLOCK um of nFET in all."""
    inverter = catalogue.ISOLATED_INVERTER
    ports = " ".join(inverter.ports)
    lines = [f".subckt block {ports}"]
    lines += [f"X{index + 1} {ports} {inverter.name}" for index in range(copies())]
    lines += [".ends", ""]
    return "\n".join(lines)


def chain_job(folder, corner, vin, files):
    """One run of the chain deck, in a folder named for its corner and VIN."""
    return dict(
        deck=CHAIN_DECK,
        folder=Path(folder) / f"{corner.name}_at_{vin:g}_v",
        corner=corner,
        parameters={"vin": vin},
        files=files,
        expect=["low_a", "high_a", "low_v", "high_v"],
    )


def chain_cases(result):
    """The two inputs' cases of a chain run."""
    figures = result.figures
    return [Case(state, figures[f"{state}_a"], figures[f"{state}_v"]) for state in ("low", "high")]


def simulate(spice_folder, out, workers=None):
    """The leakage run; a run that fails or a chain that passes the limit raises."""
    spice_folder, out = Path(spice_folder), Path(out)
    isolated = spice_folder / f"{catalogue.ISOLATED_INVERTER.name}.spice"
    resistor = spice_folder / f"{catalogue.BODY_BIAS.name}.spice"
    runs = out / "runs"
    runs.mkdir(parents=True, exist_ok=True)

    # run the tied p-well, one segment and the sweep at the leakiest corner
    segment = runs / "segment.spice"
    segment.write_text(dataclasses.replace(catalogue.BODY_BIAS, name="segment", segments=1).spice())
    print(f"body_leakage: {DECK.name} at {CORNER} with VIN {VIN:g} V")
    files = {"inverter_isolated.spice": isolated, "segment.spice": segment}
    first = spice.run(DECK, runs / CORNER, corners.named(CORNER), {"vin": VIN}, files=files, expect=FIGURES)
    figures, scale = first.figures, copies()
    tied = worse(Case(state, scale * figures[f"tied_{state}_a"], VIN) for state in ("low", "high"))

    # size the feed from the sweep
    voltages, currents = swept(read_numbers(first.file("sweep.txt"), 4), scale)
    voltage = crossing(voltages, currents, LIMIT)
    resistance = required_resistance(VIN, voltage, LIMIT)
    segments = segment_count(resistance, figures["segment_ohm"])
    print(f"body_leakage: {LIMIT:g} A at {voltage:.4f} V, so {resistance:.4g} ohm, {segments} segments for {BLOCK:g} um")

    # feed a block through the catalogue's resistor, at the leakiest corner and at every corner
    folder = runs / "chain"
    folder.mkdir(exist_ok=True)
    (folder / "block.spice").write_text(block())
    files = {"inverter_isolated.spice": isolated, "body_bias.spice": resistor, "block.spice": folder / "block.spice"}
    locked = corners.locked()
    jobs = [chain_job(folder, corners.named(CORNER), VIN, files)]
    jobs += [chain_job(folder, corner, SURVEY_VIN, files) for corner in locked]
    print(f"body_leakage: {len(jobs)} runs of {CHAIN_DECK.name} on {workers or 'all'} workers")
    results = spice.run_all(jobs, workers)
    fed = worse(chain_cases(results[0]))
    survey = {corner.name: worse(chain_cases(result)) for corner, result in zip(locked, results[1:])}

    # hold the catalogue's resistor to the limit
    check_limit(fed, LIMIT)
    return Leakage(tied, fed, voltages, currents, figures["segment_ohm"], voltage, resistance, segments, survey)


# -- the report


def at(leakage, voltage):
    """The swept p-well current of a block at a voltage, A."""
    return float(np.interp(voltage, leakage.voltages, leakage.currents))


def report(leakage):
    """The run's figures in Markdown."""
    resistor = catalogue.BODY_BIAS
    catalogue_resistance = resistor.segments * leakage.segment
    low, high = at(leakage, SURVEY_VIN), at(leakage, VIN)
    lines = [
        "# Body-bias leakage",
        "",
        "This report is generated by `python -m pegpump.studies.body_leakage`.",
        "",
        f"`{catalogue.ISOLATED_INVERTER.name}` runs with VDD and deep n-well at VIN and VSS at 0 V. Every current is "
        f"the p-well's, for {BLOCK:,.0f} um of nFET width ({copies()} inverters of {nfet_width():g} um on one p-well), "
        "with the input at whichever of 0 V (low) and VIN (high) draws more.",
        "",
        f"At {CORNER} with VIN {VIN:g} V:",
        "",
        "| P-well feed | Worse input | P-well current | P-well voltage |",
        "|---|---|---|---|",
        f"| tied to VIN | {leakage.tied.state} | {leakage.tied.current * 1e6:.2f} uA | {leakage.tied.voltage:.3f} V |",
        f"| `{resistor.name}`, {resistor.segments} segments, {catalogue_resistance / 1e6:.2f} MOhm in all | "
        f"{leakage.fed.state} | {leakage.fed.current * 1e9:.1f} nA | {leakage.fed.voltage:.3f} V |",
        "",
        f"The swept junction current is {low / BLOCK * 1e9:.3f} nA per um at a p-well of {SURVEY_VIN:g} V and "
        f"{high / BLOCK * 1e9:.1f} nA per um at {VIN:g} V, {high / low:.0f} times more.",
        "",
        "ngspice drops the kit's temperature coefficients of `res_xhigh_po`, and every run here puts them back "
        "(`pegpump.tech.sky130.resistor_correction`).",
        "",
        f"Feed resistance that keeps the p-well current below {LIMIT * 1e9:g} nA:",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| p-well voltage V* where the swept current reaches the limit | {leakage.crossing:.4f} V |",
        f"| R = ({VIN:g} V - V*) / limit, for {BLOCK:,.0f} um | {leakage.resistance / 1e6:.3f} MOhm |",
        f"| R times nFET width | {leakage.resistance * BLOCK / 1e6:,.0f} MOhm um |",
        f"| one segment at {CORNER}, with the kit's temperature coefficients | {leakage.segment / 1e3:.2f} kOhm |",
        f"| segments for {BLOCK:,.0f} um | {leakage.segments} |",
        "",
        f"P-well voltage through `{resistor.name}` at VIN {SURVEY_VIN:g} V:",
        "",
        "| Corner | Worse input | P-well voltage | P-well current |",
        "|---|---|---|---|",
    ]
    for name, case in leakage.survey.items():
        lines.append(f"| {name} | {case.state} | {case.voltage:.3f} V | {case.current * 1e9:.3g} nA |")
    lines += [
        "",
        "At -20 C most of the current is ngspice's minimum conductance of 1 pS across each junction rather than "
        "junction current, so read it as an upper bound.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the isolated inverter's p-well leakage and size its feed resistor.")
    parser.add_argument("--spice", default="build/spice", help="folder of the cells' SPICE views (default build/spice)")
    parser.add_argument("--out", default="build/leakage", help="folder for the runs and the report")
    parser.add_argument("--workers", type=int, help="ngspice runs side by side (default: every core)")
    arguments = parser.parse_args(argv)
    try:
        leakage = simulate(arguments.spice, arguments.out, arguments.workers)
    except (ValueError, spice.SimulationError) as error:
        print(f"body_leakage: {error}", file=sys.stderr)
        return 1
    text = report(leakage)
    path = Path(arguments.out) / "body_leakage.md"
    path.write_text(text)
    print(text, end="")
    print(f"body_leakage: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
