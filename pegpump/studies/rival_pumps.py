"""Rival pump study"""

import argparse
import sys
from pathlib import Path

from .. import catalogue, corners, spice
from ..cells import DicksonPump
from ..models import diode_table, dickson, pump_bench

# Clocks, load and supply of the runs, in SI units: the clock the pump needs for 1.0 V into 2 MOhm, and
# the published booster's clock
FREQUENCIES = (500e3, 1.7e6)
LOAD = 2e6
VIN = 0.3

# Clock cycles in a run at each clock, enough to settle from a preset at VIN
CYCLES = {500e3: 3000, 1.7e6: 6000}

# The rival pump: the signed-off pump's stages and capacitors with nfet_03v3_nvt diodes
RIVAL = DicksonPump(name="dickson_pump_03v3", diode=catalogue.RIVAL_DIODE, capacitor=catalogue.STAGE, stages=catalogue.PUMP.stages)

PUMPS = {"nfet_05v0_nvt": catalogue.PUMP, "nfet_03v3_nvt": RIVAL}


def preset(pump, table, corner, frequency):
    """The model's operating point for a pump at a corner, or None where the model does not settle."""
    model = dickson.Pump(
        stages=pump.stages,
        capacitance=pump.stage_capacitance(corner.mim).to("F").magnitude,
        frequency=frequency,
        swing=VIN,
        vin=VIN,
        diode=table[corner.name],
    )
    try:
        return model.solve(LOAD)
    except ValueError as error:
        print(f"rival_pumps: no model of {pump.name} at {corner.name} and {frequency:g} Hz, so the run starts at VIN: {error}")
        return None


def study(tables, out, workers=None):
    """Simulated VOUT and model of both pumps at both clocks and every locked corner.

    Returns {(device, frequency, corner name): (simulated outcome, model operating point or None)}.
    """
    runs, models = {}, {}
    for device, pump in PUMPS.items():
        table = diode_table.read(Path(tables) / f"{pump.diode.name}.csv")
        for frequency in FREQUENCIES:
            for corner in corners.locked():
                key = (device, frequency, corner.name)
                models[key] = preset(pump, table, corner, frequency)
                runs[key] = pump_bench.Run(
                    pump=pump, corner=corner, frequency=frequency, load=LOAD, vin=VIN, preset=models[key], cycles=CYCLES[frequency]
                )
    print(f"rival_pumps: {len(runs)} runs of {pump_bench.DECK.name}")
    named = {pump_name(key): run for key, run in runs.items()}
    outcomes = pump_bench.simulate(named, Path(out) / "runs", workers, keep_going=True)
    return {key: (outcomes[pump_name(key)], models[key]) for key in runs}


def pump_name(key):
    """The run folder's name of a (device, frequency, corner) key."""
    device, frequency, corner = key
    return f"{PUMPS[device].name}_{frequency / 1e3:g}k_{corner}"


def report(results):
    """The study's tables in Markdown, one for each clock."""
    lines = []
    for frequency in FREQUENCIES:
        lines += [
            f"VOUT into 2 MOhm and 1 nF with ideal {VIN:g} V clocks at {frequency / 1e3:g} kHz:",
            "",
            "| Corner | nfet_05v0_nvt, ngspice | nfet_05v0_nvt, model | nfet_03v3_nvt, ngspice | nfet_03v3_nvt, model |",
            "|---|---|---|---|---|",
        ]
        for corner in corners.locked():
            cells = [corner.name]
            for device in PUMPS:
                outcome, model = results[(device, frequency, corner.name)]
                simulated = "run failed" if isinstance(outcome, spice.SimulationError) else f"{outcome['vout']:.3f} V"
                cells += [simulated, "does not settle" if model is None else f"{model.vout:.3f} V"]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the nfet_03v3_nvt pump against the nfet_05v0_nvt pump with ideal clocks.")
    parser.add_argument("--tables", default="views/characterisation", help="folder of the diode tables")
    parser.add_argument("--out", default="build/study/rival_pumps", help="folder for the runs and the table")
    parser.add_argument("--workers", type=int, help="ngspice runs side by side (default: every core)")
    arguments = parser.parse_args(argv)
    try:
        results = study(arguments.tables, arguments.out, arguments.workers)
    except (ValueError, spice.SimulationError) as error:
        print(f"rival_pumps: {error}", file=sys.stderr)
        return 1
    text = report(results)
    path = Path(arguments.out) / "rival_pumps.md"
    path.write_text(text)
    print(text, end="")
    print(f"rival_pumps: wrote {path}")

    # fail when any run did
    failed = [outcome for outcome, model in results.values() if isinstance(outcome, spice.SimulationError)]
    for error in failed:
        print(f"rival_pumps: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
