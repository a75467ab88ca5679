"""Clock chain sizing study"""

import argparse
import csv
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import catalogue, corners, spice
from ..cells import ClockBuffer, Inverter
from ..units import um
from ..models import clock_figures, diode_table, dickson, inverter_table, ring_model
from . import clock_floor

# The project's root and the sizing bench, at the top of a pegpump checkout
ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "clock_chain.sp"
CONFIG = "signoff/booster.toml"

# Benches of the sizing that signoff sim runs on the schematic: the chain near its working point, and
# the chain from rest
BENCHES = ("clock_chain", "clock_start")

# Clock floor at each project corner, Hz, or None where no clock up to 10 MHz meets VOUT and start-up
# (hand models guide, section Clock floor)
FLOORS = {
    "tt": 562e3,
    "tt_cold": None,
    "tt_hot": 1.12e6,
    "ss_cold": None,
    "ss": 794e3,
    "ss_hot": 891e3,
    "ff_cold": 1.0e6,
    "ff": 708e3,
    "ff_hot": 2.24e6,
    "sf_cold": 708e3,
    "sf": 891e3,
    "sf_hot": 3.55e6,
    "fs_cold": None,
    "fs": 1.78e6,
    "fs_hot": 708e3,
}

# VIN of every sizing run, V
VIN = 0.3

# The taper that the specification describes, four stages each four times the last, to the chosen
# buffer's final stage, and the corners at which it is compared
FOUR_BY_FOUR = ClockBuffer(
    name="clock_buffer",
    inverters=(
        Inverter(name="taper_stage1", nfet_width=16 * um, nfet_fingers=1, pfet_width=1 * um, pfet_fingers=4, length=0.35 * um),
        catalogue.BUFFER_UNIT,
        catalogue.BUFFER_UNIT,
        catalogue.BUFFER_UNIT,
    ),
    copies=(1, 1, 4, 16),
)
TAPER_CORNERS = ("ss", "tt")

# Corners at which an own run, with the body-bias resistor's temperature coefficients, checks signoff's
# runs, which take the resistor at its 27 C value
RESISTOR_CORNERS = ("ff_hot", "tt_cold")


@dataclass(frozen=True)
class Outcome:
    """One corner's run of a bench: its figures, or why it gave none."""

    corner: str
    figures: object = None
    reason: str = ""


def parse(text, bench):
    """{corner: Outcome} from what signoff sim printed for one bench.

    A run prints 'BENCH CORNER: name=value, ...'. A corner that signoff names with no figures, or whose
    figures lack one of clock_figures' names, gives an Outcome with a reason.
    """
    names = [line.split(" = ")[0] for line in clock_figures.Figures(*[1.0] * 10).lines()]
    found = {}
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        head, _, rest = line.partition(":")
        corner = head.split()[1]
        values = {}
        for pair in rest.split(","):
            name, equals, value = pair.strip().partition("=")
            if equals:
                try:
                    values[name] = float(value)
                except ValueError:
                    values = {}
                    break
        if all(name in values for name in names):
            found[corner] = Outcome(corner, from_printed(values))
        else:
            found[corner] = Outcome(corner, reason=rest.strip()[:160] or "no figures")
    return found


def from_printed(values):
    """Figures from the printed names and units of `Figures.lines`."""
    return clock_figures.Figures(
        frequency=values["f_clk_hz"],
        swing=values["swing_pct"] / 100,
        droop=values["droop_mv"] / 1e3,
        dead=values["dead_pct"] / 100,
        edge=values["edge_pct"] / 100,
        duty1=values["duty1_pct"] / 100,
        duty2=values["duty2_pct"] / 100,
        supply=values["iin_ua"] / 1e6,
        pwell=values["pwell_v"],
        vout=values["vout_v"],
    )


def study_config(out):
    """A configuration of the booster's with the skewed corners added, written under `out` for signoff sim.

    The booster's own configuration holds the locked corners alone, and the skewed corners stand in one of
    their own, which holds the booster cell alone.
    """
    lines = ["# Written by pegpump.studies.clock_sizing: the booster's configuration at every project corner",
             'name = "clock_sizing"', f'include = "{CONFIG}"']
    for corner in corners.project()[len(corners.locked()):]:
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"', f"vdd = {corner.vdd}",
                  f"temp = {corner.temperature:g}", f'res = "{corner.passives}"', f'cap = "{corner.passives}"']
    path = Path(out) / "clock_sizing.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def signoff_runs(out, workers):
    """Run both benches with signoff sim on the schematic at every corner, keeping what it printed."""
    command = ["signoff", "sim", str(study_config(out)), *BENCHES, "--schematic", "-j", str(workers), "--out", str(Path(out) / "signoff")]
    print("clock_sizing: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(out) / "signoff.log").write_text(done.stdout + "\n" + done.stderr + f"\nexit {done.returncode}\n")


def signoff_outcomes(out):
    """{bench: {corner: Outcome}} from the printed lines kept by `signoff_runs`."""
    log = Path(out) / "signoff.log"
    if not log.is_file():
        raise ValueError(f"{log}: no signoff sim run to read")
    text = log.read_text()
    outcomes = {bench: parse(text, bench) for bench in BENCHES}

    # give every corner that printed nothing its reason
    for found in outcomes.values():
        for corner in corners.project():
            found.setdefault(corner.name, Outcome(corner.name, reason="signoff sim printed no figures"))
    return outcomes


def own_job(folder, corner, buffer):
    """A run of the sizing bench by pegpump's own runner, with the resistor's temperature coefficients.

    `buffer` takes the place of the catalogue's clock buffer.
    """
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)

    # write the cells and the deck with its includes after the title
    cells = folder.parent / f"{folder.name}.cells.spice"
    parts = [catalogue.CHAIN_BIAS, catalogue.RING_OSCILLATOR, catalogue.NONOVERLAP, buffer, catalogue.PUMP]
    cells.write_text("\n".join(part.spice() for part in parts))
    title, _, body = DECK.read_text().partition("\n")
    deck = folder.parent / f"{folder.name}.sp"
    deck.write_text(f"{title}\n.include setup.spice\n.include cells.spice\n{body}")
    return dict(deck=deck, folder=folder, corner=corner, parameters={"vdd": VIN}, files={"cells.spice": cells})


def own_outcome(folder, corner):
    """The Outcome of an own run from the file that its deck wrote."""
    try:
        time, columns = clock_figures.read(Path(folder) / "clock_chain.txt")
        return Outcome(corner, clock_figures.measure(time, columns, VIN))
    except ValueError as error:
        return Outcome(corner, reason=str(error)[:160])


def first_look(corner, figures, table):
    """The Dickson model's VOUT into 2 MOhm and start-up time at a corner's measured clocks, or a reason."""
    # refuse overlapping clocks, which the dead-time measure reads as a gap of nearly a period where
    # each clock stands above VIN / 2 for over half of it
    if figures.dead <= 0 or figures.duty1 + figures.duty2 > 1:
        return None, None, "the phases overlap"
    frequency = figures.frequency

    # give the model's refusal of a clock shape as the reason, as for a load it can't carry
    try:
        pump = dickson.Pump(
            stages=catalogue.PUMP.stages,
            capacitance=catalogue.PUMP.stage_capacitance(corner.mim).to("F").magnitude,
            frequency=frequency,
            swing=figures.swing * VIN,
            vin=VIN,
            diode=table[corner.name],
            edge_time=figures.edge / 0.8 / frequency,
            dead_time=figures.dead / frequency,
        )
        loaded, heavier = pump.solve(clock_floor.LOAD).vout, pump.solve(clock_floor.LOAD / 2).vout
        return loaded, clock_floor.startup_time(loaded, heavier), ""
    except ValueError as error:
        return None, None, str(error)[:80]


def own_runs():
    """(label, corner, buffer) of each own run: both tapers at the taper corners, then the resistor check."""
    runs = [(f"taper_{name}_{label}", name, buffer) for name in TAPER_CORNERS for label, buffer in (("four", FOUR_BY_FOUR), ("chosen", catalogue.BUFFER))]
    return runs + [(f"resistor_{name}", name, catalogue.BUFFER) for name in RESISTOR_CORNERS]


def study(tables, out, workers=4, simulate=True):
    """Run the sizing benches and the own runs, unless told not to, and write the report; returns its text."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # run signoff sim, then the own runs side by side, keeping the failed ones as they are
    if simulate:
        signoff_runs(out, workers)
        jobs = [own_job(out / "own" / label, corners.named(name), buffer) for label, name, buffer in own_runs()]
        print(f"clock_sizing: {len(jobs)} own runs", flush=True)
        for result in spice.run_all(jobs, workers, keep_going=True):
            if isinstance(result, spice.SimulationError):
                print(f"clock_sizing: {result}", flush=True)

    # read every run back and write the report
    outcomes = signoff_outcomes(out)
    own = {label: own_outcome(out / "own" / label, name) for label, name, _ in own_runs()}
    table = diode_table.read(Path(tables) / f"{catalogue.PUMP_DIODE.name}.csv")
    inverters = inverter_table.read(Path(tables) / "inverter.csv")
    text = report(outcomes, own, table, inverters)
    (out / "clock_chain.md").write_text(text)
    return text


def cell(value, scale, digits):
    """A table cell of a number, or a dash."""
    return "-" if value is None or not math.isfinite(value) else f"{value * scale:.{digits}f}"


def ring_ratio(inverters, corner, figures):
    """The ring model's clock at a corner over the simulated one, with the run's p-well voltage."""
    well = min(max(figures.pwell, 0.0), 0.3)
    model = ring_model.clock(inverters, corner, VIN, well)
    return model.frequency, model.frequency / figures.frequency


def report(outcomes, own, table, inverters):
    """The sizing report as Markdown."""
    lines = ["# Clock chain sizing", ""]
    lines += ["Figures of `signoff sim " + CONFIG + " clock_chain clock_start --schematic`, VIN 0.30 V, 2 MOhm and 1 nF.", ""]

    # tabulate the chain near its working point
    lines += ["| Corner | Floor kHz | Clock kHz | Swing % | Droop mV | Dead % | Edge % | Duty 1/2 % | VIN uA | P-well V | VOUT model V | Start-up model ms | From rest | Misses |"]
    lines += ["|" + "---|" * 14]
    for corner in corners.project():
        floor = FLOORS[corner.name]
        chain, start = outcomes["clock_chain"][corner.name], outcomes["clock_start"][corner.name]
        started = "starts" if start.figures else "no clock in 200 us"
        if chain.figures is None:
            lines.append(f"| {corner.name} | {cell(floor, 1e-3, 0)} | no clock | | | | | | | | | | {started} | {chain.reason} |")
            continue
        figures = chain.figures
        vout, startup, why = first_look(corner, figures, table)
        misses = "; ".join(clock_figures.misses(figures, floor) + ([why] if why else []))
        lines.append(
            f"| {corner.name} | {cell(floor, 1e-3, 0)} | {figures.frequency / 1e3:.0f} | {100 * figures.swing:.1f} | {1e3 * figures.droop:.1f} "
            f"| {100 * figures.dead:.1f} | {100 * figures.edge:.1f} | {100 * figures.duty1:.0f}/{100 * figures.duty2:.0f} | {1e6 * figures.supply:.1f} "
            f"| {figures.pwell:.3f} | {cell(vout, 1, 3)} | {cell(startup, 1e3, 2)} | {started} | {misses} |"
        )

    # set the ring model beside each simulated clock
    lines += ["", "## Ring model", "", "| Corner | P-well V | Clock kHz | Model kHz | Model / clock | Within 1.3 |", "|---|---|---|---|---|---|"]
    for corner in corners.project():
        chain = outcomes["clock_chain"][corner.name]
        if chain.figures is None:
            lines.append(f"| {corner.name} | | no clock | | | no clock to judge |")
            continue
        model, ratio = ring_ratio(inverters, corner.name, chain.figures)
        judged = "yes" if ring_model.within(model, chain.figures.frequency) else "no"
        lines.append(f"| {corner.name} | {chain.figures.pwell:.3f} | {chain.figures.frequency / 1e3:.0f} | {model / 1e3:.0f} | {ratio:.3f} | {judged} |")

    # set the two tapers side by side
    lines += ["", "## Taper", "", "| Corner | Buffer | Clock kHz | Swing % | Droop mV | Dead % | VIN uA |", "|---|---|---|---|---|---|---|"]
    for name in TAPER_CORNERS:
        for label, title in (("four", "four stages, each four times the last"), ("chosen", "eight stages, each twice the last")):
            outcome = own[f"taper_{name}_{label}"]
            if outcome.figures is None:
                lines.append(f"| {name} | {title} | no clock at the stage capacitors: {outcome.reason} | | | | |")
                continue
            figures = outcome.figures
            lines.append(f"| {name} | {title} | {figures.frequency / 1e3:.0f} | {100 * figures.swing:.1f} | {1e3 * figures.droop:.1f} | {100 * figures.dead:.1f} | {1e6 * figures.supply:.1f} |")

    # compare signoff's runs with the resistor corrected
    lines += ["", "## Body-bias resistor", "", "| Corner | Run | Clock kHz | P-well V | VIN uA |", "|---|---|---|---|---|"]
    for name in RESISTOR_CORNERS:
        for label, outcome in (("signoff sim, resistor at 27 C", outcomes["clock_chain"][name]), ("own, resistor corrected", own[f"resistor_{name}"])):
            if outcome.figures is None:
                lines.append(f"| {name} | {label} | no figures: {outcome.reason} | | |")
                continue
            figures = outcome.figures
            lines.append(f"| {name} | {label} | {figures.frequency / 1e3:.0f} | {figures.pwell:.3f} | {1e6 * figures.supply:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the clock chain on the schematic at every project corner.")
    parser.add_argument("--tables", default="views/characterisation", help="folder of the diode tables")
    parser.add_argument("--out", default="build/study/clock_chain", help="folder for the runs and the report")
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at a time")
    parser.add_argument("--report-only", action="store_true", help="write the report from the runs already in --out")
    arguments = parser.parse_args(argv)
    print(study(arguments.tables, arguments.out, arguments.workers, simulate=not arguments.report_only))
    return 0


if __name__ == "__main__":
    sys.exit(main())
