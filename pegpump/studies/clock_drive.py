"""Boosted clock study"""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..models import clock_figures, startup_figures
from ..tech import sky130
from ..models.clock_figures import crossings
from . import route_c

# The project's root, the study's decks and the specification that gives their corners
ROOT = Path(__file__).resolve().parents[2]
LIMITS = "signoff/booster.limits.toml"
DECKS = {"start": "benches/route_c_start.sp", "unloaded": "benches/route_c_unloaded.sp", "switches": "benches/route_c_switches.sp"}
POSTS = {"start": ".venv/bin/python -m pegpump.models.startup_figures"}

# Locked corners at which each attempt is measured (issue of the second clock drive design)
CORNERS = ("tt", "ss", "ss_cold", "tt_cold", "ff_hot")

# VIN of the unloaded runs, V, and the level that VOUT must reach, V
UNLOADED_VIN = 0.5
LEVEL = startup_figures.LEVEL

# Supply limit, A, and the margin for signoff's 27 C body-bias resistor at the hot corners
SUPPLY_LIMIT = 100e-6
HOT_MARGIN = 0.01

# VIN range and step of the search for the lowest VIN at which the oscillator starts at tt, V
SEARCH = (0.10, 0.30, 0.01)

# Length of each run of that search, s, and the clock periods that count as a start
SEARCH_STOP = 200e-6
SEARCH_PERIODS = 10

# Clock periods over which the settled figures are averaged, at the end of a start-up run, and the
# least swing, over VIN, that counts as a clock there
SETTLED_PERIODS = 20
SWING = 0.1


@dataclass(frozen=True)
class Settled:
    """What the end of a start-up run gives, in SI units."""

    vout: float
    slope: float
    supply: float
    frequency: float
    rail: float
    high: float


@dataclass(frozen=True)
class Rise:
    """The rail and clock before and after the rail has risen, in SI units, and when it rose."""

    rail_before: float
    clock_before: float
    risen: float | None
    rail_after: float
    clock_after: float


def attempts():
    """The three attempts of route C."""
    return (route_c.ATTEMPT_1, route_c.ATTEMPT_2, route_c.ATTEMPT_3)


def config(out, benches):
    """The study's signoff configuration, with one bench for each attempt and deck."""
    lines = ["# Route C study benches, written by pegpump.studies.clock_drive", f'include = "{LIMITS}"', ""]
    lines += ["[library]", 'cells = ["chain_bias", "inverter"]', 'layout = "build/gds/{cell}.gds"']
    lines += ['schematic = "views/spice/{cell}.spice"', 'lef = "views/lef/{cell}.lef"', ""]
    for name, deck, post in benches:
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"', "minutes = 240"]
        lines += [f'post = "{post}"'] if post else []
        lines += [""]
    path = Path(out) / "study.toml"
    path.write_text("\n".join(lines))
    return path


def prepare(out):
    """Write every attempt's netlist and decks and the configuration; returns the configuration's path."""
    out = (ROOT / out).resolve()
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    (out / "decks").mkdir(parents=True, exist_ok=True)
    benches = []
    for attempt in attempts():
        (out / "netlists" / f"{attempt.name}.spice").write_text(route_c.netlist(attempt))
        for kind in ("start", "unloaded"):
            text = (ROOT / DECKS[kind]).read_text().replace("ATTEMPT", attempt.name)
            deck = out / "decks" / f"{attempt.name}_{kind}.sp"
            deck.write_text(text)
            benches.append((f"{attempt.name}_{kind}", str(deck.relative_to(ROOT)), POSTS.get(kind)))
    benches.append(("route_c_switches", DECKS["switches"], None))
    return config(out, benches)


def simulate(configuration, benches, corners, out, workers, at=()):
    """Run benches with signoff sim on the schematic, keeping what it printed; returns the text."""
    command = ["signoff", "sim", str(configuration), *benches, "--schematic", "--corner", ",".join(corners)]
    command += ["-j", str(workers), "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    print("clock_drive: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + "\n" + done.stderr
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(text + f"\nexit {done.returncode}\n")
    return text


def parse(text):
    """{(bench, corner, setting): {name: value} or reason} from signoff sim's printed lines."""
    found = {}
    for line in text.splitlines():
        head, colon, rest = line.partition(": ")
        words = head.split()
        if not colon or len(words) < 2 or not words[0].startswith(("route_c_",)):
            continue
        key = (words[0], words[1], " ".join(words[2:]))
        values = {}
        for pair in rest.split(", "):
            name, equals, value = pair.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                values = rest.strip()
                break
        found[key] = values
    return found


def read_columns(path, names):
    """Time and {name: column} of a wrdata file that writes each column after its own time column."""
    return clock_figures.read(path, names)


def periods(time, clock, level):
    """Times of the clock's rises through `level`."""
    return crossings(time, clock, level, True)


def settled(time, columns, vin):
    """The mean VOUT, its slope, the VIN current, the clock and the rail over the run's last periods."""
    rail, clock = columns["rail"], columns["clock1"]
    last = clock[time > 0.9 * time[-1]]
    if float(np.max(last) - np.min(last)) < SWING * vin:
        raise ValueError(f"clock 1 swings less than {SWING:g} VIN over the run's last tenth")
    rises = periods(time, clock, (float(np.max(last)) + float(np.min(last))) / 2)
    if len(rises) < SETTLED_PERIODS + 1:
        raise ValueError(f"fewer than {SETTLED_PERIODS} clock periods at the end of the run")
    start, end = rises[-SETTLED_PERIODS - 1], rises[-1]
    window = (time >= start) & (time <= end)

    # average over whole periods by integrating each column
    def mean(values):
        return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))

    slope = float(np.polyfit(time[window], columns["vout"][window], 1)[0])
    high = float(np.mean([np.max(clock[(time >= a) & (time < b)]) for a, b in zip(rises[-SETTLED_PERIODS - 1 : -1], rises[-SETTLED_PERIODS:])]))
    return Settled(
        vout=mean(columns["vout"]),
        slope=slope,
        supply=-mean(columns["vin_current"]),
        frequency=SETTLED_PERIODS / (end - start),
        rail=mean(rail),
        high=high,
    )


def rise(time, columns, vin):
    """The rail and clock over the first whole periods, and after the rail first passes 1.5 VIN.

    The clock is counted from the rises of clock 1 through the middle of its whole range in each
    window of ten periods, since a clock that the rail starves may never reach half of VIN. None
    stands for the time where the rail never rises that far.
    """
    rail, clock = columns["rail"], columns["clock1"]
    rises = periods(time, clock, (float(np.min(clock)) + float(np.max(clock))) / 2)
    if len(rises) < 11:
        raise ValueError("fewer than 10 clock periods in the run")

    # take the first ten periods, then ten periods after the rail has risen
    def window(first):
        start, end = rises[first], rises[first + 10]
        inside = (time >= start) & (time <= end)
        return float(np.mean(rail[inside])), 10 / (end - start)

    rail_before, clock_before = window(0)
    above = np.nonzero(rail >= 1.5 * vin)[0]
    risen = float(time[above[0]]) if len(above) else None
    later = np.searchsorted(rises, risen) if risen is not None else len(rises)
    if later + 10 >= len(rises):
        return Rise(rail_before, clock_before, risen, math.nan, math.nan)
    rail_after, clock_after = window(int(later))
    return Rise(rail_before, clock_before, risen, rail_after, clock_after)


def unloaded(time, columns):
    """Highest VOUT, rail and stage 8 node over the last tenth of an unloaded run, and the largest
    voltage across a stage capacitor there: VOUT's last node less the lowest clock."""
    last = time >= 0.9 * time[-1]
    clock_low = min(float(np.min(columns["clock1"][last])), float(np.min(columns["clock2"][last])))
    return {
        "vout": float(np.max(columns["vout"][last])),
        "rail": float(np.max(columns["rail"][last])),
        "node8": float(np.max(columns["node8"][last])),
        "capacitor": float(np.max(columns["node8"][last])) - clock_low,
    }


def oscillates(time, clock, vin):
    """Whether clock 1 makes SEARCH_PERIODS whole swings through half of VIN."""
    return len(periods(time, clock, vin / 2)) > SEARCH_PERIODS


def hand_peak(time, clock, current, vin, end):
    """The start-up VIN current by a plain loop over every window of CYCLES periods, A.

    A second calculation beside startup_figures.peak_supply: each window's charge is summed
    trapezoid by trapezoid between the first and last samples inside it.
    """
    rises = [value for value in periods(time, clock, vin / 2) if value <= end]
    cycles = startup_figures.CYCLES
    if len(rises) < cycles + 1:
        raise ValueError(f"fewer than {cycles} clock periods before the end")
    best = -math.inf
    for first in range(len(rises) - cycles):
        start, stop = rises[first], rises[first + cycles]
        inside = np.nonzero((time >= start) & (time <= stop))[0]
        charge = 0.0
        for index in inside[:-1]:
            charge += (time[index + 1] - time[index]) * (current[index] + current[index + 1]) / 2
        best = max(best, -charge / (time[inside[-1]] - time[inside[0]]))
    return best


def within_supply(current, hot):
    """Whether a VIN current meets the limit, with the hot corners' margin for the resistor."""
    if not (isinstance(current, float) and math.isfinite(current)):
        raise ValueError(f"supply: {current!r} is not a current")
    return current * (1 + HOT_MARGIN if hot else 1) <= SUPPLY_LIMIT


def transistors(text, top):
    """{device: count} of the FETs under subcircuit `top` of a netlist, each instance expanded."""
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = blocks.setdefault(words[1], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            current.append(words)
    if top not in blocks:
        raise ValueError(f"no subcircuit {top} in the netlist")

    # count each FET line, and each instance's subcircuit once for every instance
    def count(name, seen):
        if name in seen:
            raise ValueError(f"subcircuit {name} instantiates itself")
        found = {}
        for words in blocks[name]:
            model = [word for word in words[1:] if "=" not in word][-1]
            if model.startswith("sky130_fd_pr__") and "fet" in model:
                device = model.removeprefix("sky130_fd_pr__")
                found[device] = found.get(device, 0) + 1
            elif model in blocks:
                for device, number in count(model, seen | {name}).items():
                    found[device] = found.get(device, 0) + number
        return found

    return count(top, frozenset())


def run_folders(folder, bench):
    """{corner: run folder} of one bench in a signoff sim output folder."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        return {}
    return {path.name: path for path in sorted(base.iterdir()) if path.is_dir()}


def start_outcome(folder, vin):
    """Settled and Rise figures of one start-up run, each in place of the reason it gives none."""
    try:
        time, columns = read_columns(Path(folder) / "rail.txt", ("rail", "clock1", "clock2", "vout", "vin_current"))
    except ValueError as error:
        return str(error)[:120], str(error)[:120]
    found = []
    for measure in (settled, rise):
        try:
            found.append(measure(time, columns, vin))
        except ValueError as error:
            found.append(str(error)[:120])
    return tuple(found)


def unloaded_outcome(folder):
    """The unloaded figures of one run, or the reason it gives none."""
    try:
        time, columns = read_columns(Path(folder) / "unloaded.txt", ("vout", "rail", "clock1", "clock2", "node8"))
        return unloaded(time, columns)
    except ValueError as error:
        return str(error)[:120]


def search_outcomes(folder, bench):
    """{VIN: whether clock 1 swings} of the runs of the oscillator search at tt."""
    found = {}
    for name, path in run_folders(folder, bench).items():
        setting = re.search(r"(?:^|_)vdd_([0-9.]+)(?:_|$)", name)
        if not name.startswith("tt_") or not setting:
            continue
        vin = float(setting.group(1))
        try:
            time, columns = read_columns(path / "booster_start.txt", startup_figures.COLUMNS)
            found[vin] = oscillates(time, columns["clock1"], vin)
        except ValueError:
            found[vin] = None
    return found


def lowest_start(found):
    """The lowest VIN that starts with every higher VIN of the search starting too, or None."""
    lowest = None
    for vin in sorted(found, reverse=True):
        if found[vin] is not True:
            break
        lowest = vin
    return lowest


# Load current of VOUT at 1.0 V into 2 MOhm, A, and the pump's stages
LOAD_CURRENT = 1.0 / 2e6
STAGE_COUNT = 8

# Share of the period in which one flying capacitor passes its charge
DUTY = 0.4

# Clock at ss_cold for which the doublers are sized, Hz (the feasibility amplitude runs reach
# 1.0 V at ss_cold with clocks of 0.45 V at 1 MHz and of 0.6 V at 500 kHz)
SIZING_CLOCK = 500e3


def switched(buffer):
    """Gate and drain capacitance of a clock buffer's stages after the first, F, at no bias."""
    total = 0.0
    cards = sky130.FET_CAPACITANCE
    for inverter in buffer.inverters:
        for device, width, fingers in (
            ("nfet_01v8_lvt", inverter.um["nfet_width"], inverter.nfet_fingers),
            ("pfet_01v8_lvt", inverter.um["pfet_width"], inverter.pfet_fingers),
        ):
            card = cards[device]
            area = width * fingers
            total += area * inverter.um["length"] * card.oxide
            total += area * route_c.DIFFUSION * card.junction_area + area * card.junction_gate_side
    return total * 1e-15


def hand_sizing(attempt, currents, vin=0.3, frequency=SIZING_CLOCK):
    """The doubler's hand sizing at ss_cold: rail, demand and each switch's margin.

    `currents` holds the switch bench's figures at ss_cold, A per um. The rail follows from the
    doubler's output resistance 1 / (2 f C) at the low MIM corner, with the pump's 8 x 0.5 uA and
    both buffers' switched capacitance at the rail voltage.
    """
    design = attempt.doubler
    flying = design.flying.capacitance("low").to("F").magnitude
    own = 2 * (switched(route_c.PRECHAIN) + switched(route_c.FINAL))
    pump = STAGE_COUNT * LOAD_CURRENT
    rail = (2 * vin - pump / (2 * frequency * flying)) / (1 + own / (2 * flying))
    demand = pump + own * rail * frequency
    peak = demand / DUTY

    # set each switch's current at ss_cold beside the peak it must carry
    final = design.driver.inverters[-1]
    pull_up = final.um["pfet_width"] * final.pfet_fingers
    switches = [
        ("plate pull-up, pfet_01v8_lvt at VGS = -VIN", pull_up, currents["pfet_vin_a_per_um"]),
        ("precharge, nfet_05v0_nvt at VGS = VIN", design.precharge.total, currents["native_on_a_per_um"]),
        ("output, pfet_01v8_lvt at VGS = -VIN", design.output.total, currents["pfet_vin_a_per_um"]),
    ]
    rows = [(name, width, width * current, width * current / peak) for name, width, current in switches]
    return {"flying": flying, "own": own, "rail": rail, "demand": demand, "peak": peak, "switches": rows}


def cell(value, scale=1.0, digits=3):
    """A table cell of a number, or a dash."""
    return "-" if value is None or not math.isfinite(value) else f"{value * scale:.{digits}f}"


def report(out, printed, switches):
    """The study's tables as Markdown, from the runs kept in `out`."""
    out = Path(out)
    lines = ["# Route C attempts", "", "Generated by `python -m pegpump.studies.clock_drive` from the runs in its output folder.", ""]

    # tabulate the hand sizing at ss_cold
    lines += ["## Hand sizing at ss_cold", "", "| Attempt | Flying pF | Buffers pF | Rail V | Demand uA | Peak uA |", "|---|---|---|---|---|---|"]
    sizings = {}
    for attempt in attempts():
        sizing = sizings[attempt.name] = hand_sizing(attempt, switches)
        lines.append(
            f"| {attempt.name} | {sizing['flying'] * 1e12:.1f} | {sizing['own'] * 1e12:.1f} | {sizing['rail']:.3f} "
            f"| {sizing['demand'] * 1e6:.2f} | {sizing['peak'] * 1e6:.2f} |"
        )
    lines += ["", "| Attempt | Switch | Width um | Current uA | Current / peak |", "|---|---|---|---|---|"]
    for attempt in attempts():
        for name, width, current, margin in sizings[attempt.name]["switches"]:
            lines.append(f"| {attempt.name} | {name} | {width:g} | {current * 1e6:.3f} | {margin:.3f} |")

    # tabulate each attempt's start-up run at each corner
    lines += ["", "## Start-up from rest, 2 ms", ""]
    lines += ["| Attempt | Corner | 1.0 V ms | Start-up VIN uA | VOUT V | VOUT slope mV/ms | Steady VIN uA | Within 100 uA | Clock kHz | Clock high V | Rail V | CPU s |"]
    lines += ["|" + "---|" * 12]
    rises = {}
    for attempt in attempts():
        bench = f"{attempt.name}_start"
        folders = run_folders(out / "start", bench)
        for corner in CORNERS:
            figures = printed.get((bench, corner, ""), "no run")
            folder = folders.get(corner)
            end, rises[(attempt.name, corner)] = start_outcome(folder, 0.3) if folder else ("no run folder", None)
            if not isinstance(figures, dict):
                lines.append(f"| {attempt.name} | {corner} | no figures: {str(figures)[:80]} |" + " |" * 10)
                continue
            crossing = figures.get("t_1v_ms")
            start = figures.get("iin_peak_ua")
            if isinstance(end, Settled):
                worst = max(end.supply, start * 1e-6 if start else 0.0)
                within = "yes" if within_supply(float(worst), corner.endswith("_hot")) else "no"
                lines.append(
                    f"| {attempt.name} | {corner} | {cell(crossing, 1, 3) if crossing else 'none'} | {cell(start, 1, 1)} | {end.vout:.3f} "
                    f"| {end.slope * 1e3 * 1e-3:.1f} | {end.supply * 1e6:.1f} | {within} | {end.frequency / 1e3:.0f} | {end.high:.3f} | {end.rail:.3f} "
                    f"| {figures.get('cpu_s', math.nan):.0f} |"
                )
            else:
                lines.append(
                    f"| {attempt.name} | {corner} | {cell(crossing, 1, 3) if crossing else 'none'} | {cell(start, 1, 1)} | {end} | | | | | | "
                    f"| {figures.get('cpu_s', math.nan):.0f} |"
                )

    # give the rail's rise at every corner
    lines += ["", "## Rail before and after it rises", "", "| Attempt | Corner | Rail V, first 10 periods | Clock kHz | Rail past 0.45 V, ms | Rail V after | Clock kHz after |"]
    lines += ["|---|---|---|---|---|---|---|"]
    for (name, corner), found in rises.items():
        if not isinstance(found, Rise):
            lines.append(f"| {name} | {corner} | {found} | | | | |")
            continue
        risen = cell(found.risen, 1e3, 3) if found.risen is not None else "never"
        lines.append(
            f"| {name} | {corner} | {found.rail_before:.3f} | {found.clock_before / 1e3:.0f} | {risen} "
            f"| {cell(found.rail_after, 1, 3)} | {cell(found.clock_after, 1e-3, 0)} |"
        )

    # tabulate the unloaded runs at VIN 0.50 V
    lines += ["", f"## Unloaded at VIN {UNLOADED_VIN:.2f} V", "", "| Attempt | Corner | VOUT V | Rail V | Node 8 V | Across a stage capacitor V |", "|---|---|---|---|---|---|"]
    for attempt in attempts():
        folders = run_folders(out / "unloaded", f"{attempt.name}_unloaded")
        for corner in CORNERS:
            folder = folders.get(f"{corner}_vdd_{UNLOADED_VIN:g}")
            found = unloaded_outcome(folder) if folder else "no run folder"
            if isinstance(found, dict):
                lines.append(f"| {attempt.name} | {corner} | {found['vout']:.3f} | {found['rail']:.3f} | {found['node8']:.3f} | {found['capacitor']:.3f} |")
            else:
                lines.append(f"| {attempt.name} | {corner} | {found} | | | |")

    # hold one run's start-up VIN current against the plain loop
    folder = run_folders(out / "start", f"{attempts()[0].name}_start").get("tt")
    lines += ["", "## Start-up VIN current by a second calculation", ""]
    try:
        time, columns = read_columns(Path(folder) / "booster_start.txt", startup_figures.COLUMNS)
        crossing = startup_figures.first_crossing(time, columns["vout"])
        end = time[-1] if crossing is None else crossing
        first = startup_figures.peak_supply(time, columns["clock1"], columns["vin_current"], 0.3, end)
        second = hand_peak(time, columns["clock1"], columns["vin_current"], 0.3, end)
        lines += [f"{attempts()[0].name} at tt: {first * 1e6:.3f} uA by pegpump.models.startup_figures, {second * 1e6:.3f} uA by the plain loop."]
    except (TypeError, ValueError) as error:
        lines += [f"No second calculation: {error}"]

    # give the oscillator search and the transistor counts
    lines += ["", "## Oscillator start at tt", "", "| Attempt | VIN that started, V | VIN that did not, V | No figures, V | Lowest VIN, V |", "|---|---|---|---|---|"]
    for attempt in attempts():
        bench = f"{attempt.name}_start"
        found = search_outcomes(out / "search", bench) | search_outcomes(out / "search_fine" / bench, bench)
        started, stopped, missing = ([f"{vin:.2f}" for vin in sorted(found) if found[vin] is outcome] for outcome in (True, False, None))
        lowest = cell(lowest_start(found), 1, 2) if found else "-"
        lines.append(f"| {attempt.name} | {', '.join(started) or '-'} | {', '.join(stopped) or '-'} | {', '.join(missing) or '-'} | {lowest} |")
    lines += ["", "## Transistors", "", "| Attempt | nfet_01v8_lvt | pfet_01v8_lvt | nfet_05v0_nvt | All |", "|---|---|---|---|---|"]
    for attempt in attempts():
        count = transistors(route_c.netlist(attempt), attempt.name)
        lines.append(
            f"| {attempt.name} | {count.get('nfet_01v8_lvt', 0)} | {count.get('pfet_01v8_lvt', 0)} | {count.get('nfet_05v0_nvt', 0)} | {sum(count.values())} |"
        )
    return "\n".join(lines) + "\n"


def search(configuration, out, workers):
    """Start-up runs of 200 us at tt over the VIN range in steps of 40 mV, then in steps of 10 mV
    below the lowest VIN that started, for every attempt."""
    low, high, step = SEARCH
    levels = [low + step * index for index in range(round((high - low) / step) + 1)]
    coarse = levels[::-4][::-1]
    benches = [f"{attempt.name}_start" for attempt in attempts()]
    stop = f"stop={SEARCH_STOP * 1e6:g}u"
    simulate(configuration, benches, ("tt",), Path(out) / "search", workers, ("vdd=" + ",".join(f"{level:.2f}" for level in coarse), stop))

    # refine each attempt below its lowest start, in a folder of its own
    for bench in benches:
        lowest = lowest_start(search_outcomes(Path(out) / "search", bench))
        finer = [level for level in levels if lowest is not None and lowest - 4 * step + step / 2 < level < lowest - step / 2]
        if finer:
            settings = ("vdd=" + ",".join(f"{level:.2f}" for level in finer), stop)
            simulate(configuration, [bench], ("tt",), Path(out) / "search_fine" / bench, workers, settings)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the route C attempts on the schematic and write their tables.")
    parser.add_argument("--out", default="build/study/clock_drive", help="folder for the runs and the tables; the decks read netlists from here")
    parser.add_argument("--workers", type=int, default=8, help="ngspice runs at a time")
    parser.add_argument("--report-only", action="store_true", help="write the tables from the runs already in --out")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    # write the attempts and run every bench, then search the oscillator's start at tt
    configuration = prepare(out)
    if not arguments.report_only:
        print(f"clock_drive: {len(attempts())} attempts at {', '.join(CORNERS)}", flush=True)
        simulate(configuration, ["route_c_switches"], ("ss_cold",), out / "switches", 1)
        simulate(configuration, [f"{attempt.name}_start" for attempt in attempts()], CORNERS, out / "start", arguments.workers)
        simulate(configuration, [f"{attempt.name}_unloaded" for attempt in attempts()], CORNERS, out / "unloaded", arguments.workers, (f"vdd={UNLOADED_VIN:g}",))
        search(configuration, out, arguments.workers)

    # read the printed figures back and write the tables
    try:
        printed = parse((out / "start" / "sim.log").read_text())
        switches = parse((out / "switches" / "sim.log").read_text())[("route_c_switches", "ss_cold", "")]
        if not isinstance(switches, dict):
            raise ValueError(f"the switch bench gave no figures: {switches}")
    except (OSError, KeyError, ValueError) as error:
        print(f"clock_drive: {error}", file=sys.stderr)
        return 1
    text = report(out, printed, switches)
    (out / "clock_drive.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
