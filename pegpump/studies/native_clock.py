"""Native clock drive study"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import corners, spice
from ..models import loop_gain, startup_figures, steady_figures
from ..models.startup_figures import cpu_seconds
from ..models.clock_figures import crossings
from ..models.diode_table import read_rising
from . import clock_floor, native_forms

# The project's root and the study's decks
ROOT = Path(__file__).resolve().parents[2]
DECKS = {
    "devices": ROOT / "benches" / "native_devices.sp",
    "loop": ROOT / "benches" / "native_loop.sp",
    "loop_single": ROOT / "benches" / "native_loop_single.sp",
    "ring": ROOT / "benches" / "native_ring.sp",
    "ring_single": ROOT / "benches" / "native_ring_single.sp",
    "steady": ROOT / "benches" / "steady.sp",
    "startup": ROOT / "benches" / "startup.sp",
}

# Measures that the booster's benches may miss, as signoff's configuration lets them
PROBES = ("probe_period_s",)

# Changes that turn the booster's benches into the study's: the study's booster netlist and models in
# place of what signoff supplies, the study's booster in place of the signed-off one, and the
# restoring stage's output A in place of the first chain's p-well, which the new drive lacks and
# which the study does not read
BOOSTER_EDITS = {
    "steady": {
        "\n* supply, booster, output capacitor and load\n": "\n.include setup.spice\n.include booster.spice\n\n* supply, booster, output capacitor and load\n",
        "xbooster vin out 0 booster\n": "xbooster vin out 0 native_booster\n",
        ".ic v(xbooster.xdrive.pwell)={vdd - 0.02} v(out)={preset}": ".ic v(out)={preset}",
        "v(xbooster.xdrive.pwell)": "v(xbooster.xdrive.a)",
    },
    "startup": {
        "\n* supply, booster, output capacitor and load\n": "\n.include setup.spice\n.include booster.spice\n\n* supply, booster, output capacitor and load\n",
        "xbooster vin out 0 booster\n": "xbooster vin out 0 native_booster\n",
    },
}

# Supply of every run, V
VIN = 0.30

# Corners at which the plan asks for the loop check (booster architecture, section Clock drive)
LOOP_CORNERS = ("ff_hot", "fs")

# Periods at the start of a run over which the early clock is taken, and at its end for the settled
# clock (fifth plan review, finding 35)
EARLY_PERIODS = 20
LATE_PERIODS = 10

# Largest change of the period from the first periods to the settled ones that counts as one mode
ONE_MODE = 0.10

# Least swing of the ring's output over its last periods, as a share of VIN, that counts as a clock
LEAST_SWING = 0.10

# Trial VINs of the search for the lowest VIN at which the oscillator starts at tt, V, the length of
# each run from rest, s, and the clock periods through VIN / 2 that count as a start
START_VINS = tuple(round(0.10 + 0.01 * step, 2) for step in range(21))
START_STOP = 200e-6
START_PERIODS = 20

# Targets at the stage capacitors (booster architecture, section Clock drive): the swing as a share
# of VIN, with the cold corners' own, the corners that the swing and edge targets except, the largest
# edge and the least dead time as shares of the period, and the largest VIN current, A
SWING = 0.97
COLD_SWING = {"tt_cold": 0.99}
EXCEPTED = ("ss_cold", "fs_cold")
EDGE = 0.05
DEAD = 0.02
SUPPLY = 99e-6

# Device figures of the hand sizing, by the names that the device bench prints
GATES = ("0 V", "0.15 V", "VIN", "0.45 V", "0.6 V")
DEVICES = {
    "nvt5_l09": "nfet_05v0_nvt, L 0.9 um",
    "nvt5_l15": "nfet_05v0_nvt, L 1.5 um",
    "nvt5_l2": "nfet_05v0_nvt, L 2 um",
    "nvt5_l4": "nfet_05v0_nvt, L 4 um",
    "nvt3_l05": "nfet_03v3_nvt, L 0.5 um",
    "nvt3_l09": "nfet_03v3_nvt, L 0.9 um",
}


# Gate oxide capacitance of the thick-oxide natives, F per um2: epsrox of 3.9 over toxe of 11.6 nm in
# the kit's cards
NATIVE_OXIDE = 3.9 * 8.854e-12 / 11.6e-9 * 1e-12

# Corners of the hand sizing, for drive and for current (booster architecture, section Clock drive)
DRIVE_CORNERS = ("fs_cold", "tt_cold", "ss")
CURRENT_CORNERS = ("ff_hot",)


@dataclass(frozen=True)
class HandSizing:
    """The output stage's hand figures at one corner, from the device bench's currents per um, in A.

    `rise` is the pull-up's current with its gate at VIN over a clock at VSS, where a rise starts,
    and `top` with 0.15 V of gate drive left near its end. `fall` is the pull-down's with its gate
    lifted to 0.45 V. `leakage` is the pull-up's and the pull-down's current at VGS = 0 with VIN
    across them, one of each being off at any time.
    """

    corner: str
    rise: float
    top: float
    fall: float
    leakage: float


def device_current(figures, fet, gate):
    """A native nFET's current from the device bench's figures at one of GATES, A."""
    key = {("nfet_05v0_nvt", 0.9): "nvt5_l09", ("nfet_05v0_nvt", 1.5): "nvt5_l15", ("nfet_05v0_nvt", 2): "nvt5_l2", ("nfet_05v0_nvt", 4): "nvt5_l4",
           ("nfet_03v3_nvt", 0.5): "nvt3_l05", ("nfet_03v3_nvt", 0.9): "nvt3_l09"}.get((fet.device, fet.length))
    if key is None:
        raise ValueError(f"{fet.device} at L {fet.length:g} um: the device bench has no such device")
    if gate not in GATES:
        raise ValueError(f"gate: {gate!r} is not one of the bench's {', '.join(GATES)}")
    name = f"{key}_vgs{GATES.index(gate)}"
    if name not in figures:
        raise ValueError(f"{name}: not in the device figures")
    return 1e-6 * figures[name] * fet.total


def hand_sizing(figures, output, corner):
    """The HandSizing of an output stage at one corner from that corner's device figures."""
    return HandSizing(
        corner,
        rise=device_current(figures, output.pull_up, "VIN"),
        top=device_current(figures, output.pull_up, "0.15 V"),
        fall=device_current(figures, output.pull_down, "0.45 V"),
        leakage=device_current(figures, output.pull_up, "0 V") + device_current(figures, output.pull_down, "0 V"),
    )


def gate_capacitance(fet):
    """A native nFET's oxide capacitance over its drawn channel, F."""
    return NATIVE_OXIDE * fet.total * fet.length


def lift_ratios(output):
    """The share of a switch gate's lift that its capacitor passes, and of a reservoir's rise that reaches the gates it drives.

    A switch gate H rises by the first share of its target gate's rise, since its capacitor works
    against the switch's own gate. A reservoir T rises by the second share of its clock's rise,
    since it feeds the pull-up's and the pull-down's gates as it rises.
    """
    boot = native_forms.mim_capacitance(output.switch_boot)
    reservoir = native_forms.mim_capacitance(output.reservoir)
    switch = boot / (boot + gate_capacitance(output.switch))
    share = reservoir / (reservoir + gate_capacitance(output.pull_up) + gate_capacitance(output.pull_down))
    return switch, share


@dataclass(frozen=True)
class RingRun:
    """The clock that a ring run from rest gives, in SI units.

    `rises` counts the upward crossings of the ring's differential output through zero, or of a
    single output through VIN / 2. `frequency` and `early` are the mean clock over the last
    LATE_PERIODS and over the first EARLY_PERIODS periods. `low` and `high` bound OUTP over the last
    periods, and `supply` is the mean VDD current there.
    """

    rises: int
    first: float | None
    frequency: float | None
    early: float | None
    low: float
    high: float
    supply: float

    @property
    def runs(self):
        return self.frequency is not None

    def mode_change(self):
        """The early clock over the settled one, less 1, or None without both."""
        if self.frequency is None or self.early is None:
            return None
        return self.early / self.frequency - 1


def read_waveforms(path, columns):
    """Time and {name: values} of a wrdata file written with one time column."""
    table = read_rising(path, 1 + len(columns))
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(columns)}


def swinging_rises(time, signal, hysteresis):
    """The times at which a signal rises through +hysteresis, each after it last fell through -hysteresis.

    Ripple about zero smaller than the hysteresis, such as a ring's outputs give while its supply
    ramps, makes no rise.
    """
    ups, downs = crossings(time, signal, hysteresis, True), crossings(time, signal, -hysteresis, False)
    rises, armed = [], signal[0] < -hysteresis
    events = sorted([(float(moment), True) for moment in ups] + [(float(moment), False) for moment in downs])
    for moment, up in events:
        if up and armed:
            rises.append(moment)
        armed = not up
    return np.array(rises)


def ring_run(time, outp, outn, current, vin):
    """The RingRun of one run's waveforms; `outn` is the other output, or VDD / 2 for a single ring.

    A rise counts once the difference of the outputs swings past half of LEAST_SWING of VIN either
    way, so that ripple at rest makes none.
    """
    if not (isinstance(vin, (int, float)) and math.isfinite(vin) and vin > 0):
        raise ValueError(f"vin: {vin!r} is not a positive voltage")
    rises = swinging_rises(time, outp - outn, LEAST_SWING * vin / 2)
    last = time >= time[-1] - 0.1 * (time[-1] - time[0])
    low, high = float(np.min(outp[last])), float(np.max(outp[last]))
    supply = -float(np.mean(current[last]))
    first = float(rises[0]) if len(rises) else None
    if len(rises) < EARLY_PERIODS + LATE_PERIODS + 1 or high - low < LEAST_SWING * vin:
        return RingRun(len(rises), first, None, None, low, high, supply)

    # take the settled clock over the last periods and the early one over the first
    window = rises[-LATE_PERIODS - 1 :]
    frequency = LATE_PERIODS / float(window[-1] - window[0])
    early = EARLY_PERIODS / float(rises[EARLY_PERIODS] - rises[0])
    inside = (time >= window[0]) & (time <= window[-1])
    supply = -float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    low, high = float(np.min(outp[inside])), float(np.max(outp[inside]))
    return RingRun(len(rises), first, frequency, early, low, high, supply)


def deck_text(template, replacements):
    """A template deck with each of its placeholders, which must all be there, replaced."""
    text = Path(template).read_text()
    for key, value in replacements.items():
        if key not in text:
            raise ValueError(f"{template}: no {key.strip()!r} to replace")
        text = text.replace(key, value)
    return text


def prepare_booster(drive, out):
    """Write the study booster's netlist and its steady and start-up decks; {kind: deck path} and the netlist's path."""
    folder = Path(out) / drive.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "booster.spice"
    netlist.write_text(native_forms.booster_netlist(drive))
    decks = {}
    for kind, edits in BOOSTER_EDITS.items():
        deck = folder / f"{kind}.sp"
        deck.write_text(deck_text(DECKS[kind], edits))
        decks[kind] = deck
    return decks, netlist


def booster_jobs(drive, out, names, kinds):
    """Keyword sets of spice.run for the booster benches of `kinds` at each corner, with their (drive, kind, corner) keys."""
    decks, netlist = prepare_booster(drive, out)
    jobs, keys = [], []
    for kind in kinds:
        for name in names:
            jobs.append(dict(deck=decks[kind], folder=Path(out) / drive.name / kind / name, corner=corners.named(name), parameters={"vdd": VIN},
                             files=[netlist], may_fail=PROBES))
            keys.append((drive.name, kind, name))
    return jobs, keys


def booster_figures(kind, result):
    """The steady or start-up figures of one booster run, read as the benches' post scripts read them."""
    if isinstance(result, spice.SimulationError):
        return result
    try:
        text = (result.folder / "ngspice.log").read_text(errors="replace")
        cpu = cpu_seconds(text, os.sysconf("SC_CLK_TCK"))
        if kind == "steady":
            time, columns = steady_figures.clock_figures.read(result.file(steady_figures.WAVEFORMS))
            return steady_figures.measure(time, columns, VIN, steady_figures.read_log(text), cpu)
        time, columns = startup_figures.read(result.file(startup_figures.WAVEFORMS))
        return startup_figures.measure(time, columns, VIN, cpu)
    except (ValueError, spice.SimulationError) as error:
        return spice.SimulationError(f"{result.folder}: {error}")


def prepare_ring(ring, out):
    """Write a form's netlist and its loop and ring decks; {kind: deck path} and the netlist's path."""
    folder = Path(out) / "forms" / ring.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "forms.spice"
    netlist.write_text(native_forms.ring_netlist(ring))
    suffix = "" if ring.pair else "_single"
    decks = {}
    names = {"loop": {"STAGE_NAME": ring.stage.name}, "ring": {"RING_NAME": ring.name, "STAGE_NAME": ring.stage.name}}
    for kind in ("loop", "ring"):
        deck = folder / f"{kind}.sp"
        deck.write_text(deck_text(DECKS[kind + suffix], names[kind]))
        decks[kind] = deck
    return decks, netlist


def study_devices(out, names, workers):
    """The device bench at each corner; {corner: figures or SimulationError}."""
    jobs = [dict(deck=DECKS["devices"], folder=Path(out) / "devices" / name, corner=corners.named(name), parameters={"vin": VIN},
                 expect=["keeper_ua"] + [f"{device}_vgs{step}" for device in DEVICES for step in range(len(GATES))]) for name in names]
    print(f"native_clock: device currents at {len(jobs)} corners")
    results = spice.run_all(jobs, workers, keep_going=True, progress="native_clock")
    return {name: result if isinstance(result, spice.SimulationError) else result.figures for name, result in zip(names, results)}


def study_rings(rings, out, names, workers):
    """Each form's loop check and run from rest at each corner; {(form, corner): (Loop or error, RingRun or error, figures)}."""
    jobs, keys = [], []
    for ring in rings:
        decks, netlist = prepare_ring(ring, out)
        for name in names:
            corner = corners.named(name)
            base = Path(out) / "forms" / ring.name / name
            jobs.append(dict(deck=decks["loop"], folder=base / "loop", corner=corner, parameters={"vdd": VIN}, files=[netlist],
                             expect=["balance_v", "supply_ua"]))
            jobs.append(dict(deck=decks["ring"], folder=base / "ring", corner=corner, parameters={"vdd": VIN}, files=[netlist]))
            keys.append((ring.name, name))
    print(f"native_clock: loop checks and runs from rest of {len(rings)} rings at {len(names)} corners, {len(jobs)} runs")
    results = spice.run_all(jobs, workers, keep_going=True, progress="native_clock")

    # read each loop gain and each ring's clock
    found = {}
    for index, key in enumerate(keys):
        loop_result, ring_result = results[2 * index], results[2 * index + 1]
        loop, ring, figures = loop_result, ring_result, {}
        if not isinstance(loop_result, spice.SimulationError):
            figures = loop_result.figures
            try:
                loop = loop_gain.measure(*loop_gain.read(loop_result.file("loop.txt")))
            except (ValueError, spice.SimulationError) as error:
                loop = spice.SimulationError(str(error))
        if not isinstance(ring_result, spice.SimulationError):
            try:
                names_ = ("outp", "outn", "current")
                time, columns = read_waveforms(ring_result.file("ring.txt"), names_)
                ring = ring_run(time, columns["outp"], columns["outn"], columns["current"], VIN)
            except (ValueError, spice.SimulationError) as error:
                ring = spice.SimulationError(str(error))
        found[key] = (loop, ring, figures)
        print(f"native_clock: {key[0]} at {key[1]}: {describe_loop(loop)}; {describe_ring(ring)}")
    return found


def clock_modes(time, clock, vin):
    """The mean clock over the first EARLY_PERIODS periods through VIN / 2 over the mean over the last ones, less 1, or None."""
    rises = crossings(time, clock, vin / 2, True)
    if len(rises) < 2 * EARLY_PERIODS + 1:
        return None
    early = EARLY_PERIODS / float(rises[EARLY_PERIODS] - rises[0])
    late = EARLY_PERIODS / float(rises[-1] - rises[-1 - EARLY_PERIODS])
    return early / late - 1


def starts(time, clock, vin):
    """Whether the clock makes START_PERIODS whole periods through VIN / 2 in the run."""
    return len(crossings(time, clock, vin / 2, True)) > START_PERIODS


def lowest_start(trials):
    """The lowest trial VIN above which every trial started, or None, and whether the trials were monotonic.

    `trials` maps each VIN to whether the oscillator started there. The result is None where the
    highest trial did not start.
    """
    if not trials:
        raise ValueError("trials: no trial VIN")
    order = sorted(trials)
    if not trials[order[-1]]:
        return None, all(not trials[vin] for vin in order)
    lowest = order[-1]
    for vin in reversed(order):
        if not trials[vin]:
            break
        lowest = vin
    started = [vin for vin in order if trials[vin]]
    return lowest, started[0] == lowest


def start_search(drive, out, workers, name="tt", vins=START_VINS):
    """Runs from rest at each trial VIN at one corner; {VIN: started or SimulationError}."""
    decks, netlist = prepare_booster(drive, out)
    corner = corners.named(name)
    jobs = [dict(deck=decks["startup"], folder=Path(out) / drive.name / "start_search" / f"{name}_{1000 * vin:.0f}mV", corner=corner,
                 parameters={"vdd": vin, "stop": f"{START_STOP:g}"}, files=[netlist], may_fail=PROBES) for vin in vins]
    print(f"native_clock: oscillator start at {name}, {len(jobs)} runs from rest of {1e6 * START_STOP:g} us")
    found = {}
    for vin, result in zip(vins, spice.run_all(jobs, workers, keep_going=True, progress="native_clock")):
        if isinstance(result, spice.SimulationError):
            found[vin] = result
            continue
        time, columns = startup_figures.read(result.file(startup_figures.WAVEFORMS))
        found[vin] = starts(time, columns["clock1"], vin)
    return found


def write_shapes(steady, path):
    """Write each corner's clock shape from its steady run as the clock floor study reads it.

    Returns the corners written and {corner: reason} for those left out: a corner with no clock, and
    one whose edges and dead time leave the floor bench's ideal clock no flat top.
    """
    rows = ["corner,swing_pct,edge_pct,dead_pct"]
    written, left = [], {}
    for name, figures in steady.items():
        if isinstance(figures, spice.SimulationError) or figures.clock is None:
            left[name] = "floor not measured, since the steady run gives no clock"
            continue
        clock = figures.clock
        cells = (round(100 * min(clock.swing, 1.0), 2), round(100 * clock.edge, 2), round(100 * clock.dead, 2))
        try:
            clock_floor.Shape(*(cell / 100 for cell in cells))
        except ValueError as error:
            left[name] = f"floor not measured, since the floor bench can't draw the clock's shape ({error})"
            continue
        rows.append(f"{name},{cells[0]:g},{cells[1]:g},{cells[2]:g}")
        written.append(name)
    Path(path).write_text("\n".join(rows) + "\n")
    return written, left


def misses(name, steady, startup, floor):
    """The targets that a corner's runs miss, as short texts.

    `floor` is the corner's clock floor in Hz, the words of a miss where it has none, or None where no
    floor applies, and `startup` is None where no start-up run was made.
    """
    found = []
    if isinstance(steady, spice.SimulationError) or steady.clock is None:
        found.append("no clock in the steady run")
    else:
        clock = steady.clock
        if isinstance(floor, str):
            found.append(floor)
        elif floor is not None and clock.frequency < floor:
            found.append(f"clock {clock.frequency / 1e3:.0f} kHz under the floor of {floor / 1e3:.0f} kHz")
        swing = COLD_SWING.get(name, SWING)
        if name not in EXCEPTED and clock.swing < swing:
            found.append(f"swing {100 * clock.swing:.1f}% under {100 * swing:.0f}%")
        if name not in EXCEPTED and clock.edge > EDGE:
            found.append(f"edges {100 * clock.edge:.1f}% over {100 * EDGE:.0f}%")
        if clock.dead < DEAD:
            found.append(f"dead time {100 * clock.dead:.1f}% under {100 * DEAD:.0f}%")
    if not isinstance(steady, spice.SimulationError) and steady.supply is None:
        found.append("no steady VIN current, since VOUT did not settle")
    elif not isinstance(steady, spice.SimulationError) and steady.supply > SUPPLY:
        found.append(f"steady VIN current {1e6 * steady.supply:.1f} uA over {1e6 * SUPPLY:.0f} uA")
    if startup is not None and not isinstance(startup, spice.SimulationError) and startup.supply > SUPPLY:
        found.append(f"start-up VIN current {1e6 * startup.supply:.1f} uA over {1e6 * SUPPLY:.0f} uA")
    return found


def describe_loop(loop):
    return "loop check failed to run" if isinstance(loop, spice.SimulationError) else loop.words()


def describe_ring(ring):
    if isinstance(ring, spice.SimulationError):
        return "run failed"
    if not ring.runs:
        return f"no clock ({ring.rises} rises, {ring.low:.3f} V to {ring.high:.3f} V at the end)"
    return f"{ring.frequency / 1e6:.3g} MHz, {ring.low:.3f} V to {ring.high:.3f} V, {1e6 * ring.supply:.2f} uA"


def report_devices(figures):
    """The hand sizing's device currents per um at VDS of VIN, as a Markdown table for each gate voltage."""
    names = list(figures)
    lines = []
    for step, gate in enumerate(GATES):
        lines += [f"VGS {gate}, uA per um", "", "| Device | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for device, words in DEVICES.items():
            cells = ["run failed" if isinstance(figures[name], spice.SimulationError) else f"{figures[name][f'{device}_vgs{step}']:.3g}" for name in names]
            lines.append(f"| {words} | " + " | ".join(cells) + " |")
        lines.append("")
    cells = ["run failed" if isinstance(figures[name], spice.SimulationError) else f"{figures[name]['keeper_ua']:.3g}" for name in names]
    lines += ["Keeper of eight nfet_03v3_nvt of 0.42 um at 0.5 um in series into VIN / 2, uA", "", "| Corner | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names), "| current | " + " | ".join(cells) + " |", ""]
    return "\n".join(lines)


def report_rings(found, rings, names):
    """Each form's loop check and run from rest at each corner, as a Markdown table a form."""
    lines = []
    for ring in rings:
        lines += [f"### {ring.name}, {ring.stages} stages, {ring.transistors()} transistors", ""]
        lines += ["| Corner | Balanced point | Loop gain | Clock from rest | Early over settled | OUTP low to high | Supply |", "|---|---|---|---|---|---|---|"]
        for name in names:
            loop, run, figures = found[(ring.name, name)]
            balance = f"{figures['balance_v']:.3f} V" if "balance_v" in figures else ""
            if isinstance(run, spice.SimulationError) or not run.runs:
                clock, change, levels, supply = (describe_ring(run), "", "", "")
            else:
                clock = f"{run.frequency / 1e6:.3g} MHz"
                change = f"{100 * run.mode_change():+.1f}%"
                levels = f"{run.low:.3f} V to {run.high:.3f} V"
                supply = f"{1e6 * run.supply:.2f} uA"
            lines.append(f"| {name} | {balance} | {describe_loop(loop)} | {clock} | {change} | {levels} | {supply} |")
        lines.append("")
    return "\n".join(lines)


def study_booster(drive, attempts, out, names, workers):
    """The chosen drive's steady and start-up runs and each attempt's steady runs at each corner.

    The result is {(drive, kind, corner): Figures or SimulationError} and the chosen drive's one-mode
    figure at each corner, from its start-up runs.
    """
    jobs, keys = booster_jobs(drive, out, names, ("steady", "startup"))
    for attempt in attempts:
        more_jobs, more_keys = booster_jobs(attempt, out, names, ("steady",))
        jobs, keys = jobs + more_jobs, keys + more_keys
    print(f"native_clock: {drive.name} steady and start-up, {len(attempts)} attempts steady, at {len(names)} corners, {len(jobs)} runs")
    results = spice.run_all(jobs, workers, keep_going=True, progress="native_clock")
    found, modes = {}, {}
    for key, result in zip(keys, results):
        found[key] = booster_figures(key[1], result)
        if key[1] == "startup" and not isinstance(result, spice.SimulationError):
            time, columns = startup_figures.read(result.file(startup_figures.WAVEFORMS))
            modes[key[2]] = clock_modes(time, columns["clock1"], VIN)
    return found, modes


def study_floors(steady, out, workers):
    """The clock floor at each corner at the clock shape that the steady runs gave.

    Returns {corner: Hz}, with the words of a miss in place of the clock where the corner has no floor
    up to the grid's top or none was measured.
    """
    path = Path(out) / "shapes.csv"
    written, found = write_shapes(steady, path)
    print(f"native_clock: clock floors at the drive's own shape at {len(written)} corners")
    if not written:
        return found
    floors = clock_floor.study(ROOT / "views" / "characterisation", Path(out) / "floors", workers, written, clock_floor.read_shapes(path))
    (Path(out) / "floors" / "clock_floor.md").write_text(clock_floor.report(floors))
    for floor in floors:
        found[floor.corner.name] = floor_figure(floor)
    return found


def floor_figure(floor):
    """A clock floor study's Floor as a clock in Hz, or as the words of a miss where the study gives none."""
    if floor.search is None:
        return f"no clock floor up to {clock_floor.CLOCKS[-1] / 1e6:g} MHz at this shape"
    index = floor.search.floor()
    if index is not None:
        return clock_floor.CLOCKS[index]
    passing = floor.search.passing()
    if not passing:
        return f"floor not found within {clock_floor.STEPS_AWAY} steps of the model's, where no clock tried passes"
    lowest = clock_floor.CLOCKS[min(passing)]
    return f"floor not found within {clock_floor.STEPS_AWAY} steps of the model's, at or under {lowest / 1e6:.3g} MHz, the lowest clock tried"


def report_hand(devices, output):
    """The output stage's hand figures at the drive and current corners, with its lift ratios, as Markdown."""
    switch, share = lift_ratios(output)
    lines = [f"{output.name}: switch gate lift {100 * switch:.0f}%, reservoir share {100 * share:.0f}%", "",
             "| Corner | Pull-up at VGS VIN | Pull-up at VGS 0.15 V | Pull-down at VGS 0.45 V | Off current of both |", "|---|---|---|---|---|"]
    for name in DRIVE_CORNERS + CURRENT_CORNERS:
        figures = devices.get(name)
        if figures is None or isinstance(figures, spice.SimulationError):
            lines.append(f"| {name} | device run failed | | | |")
            continue
        hand = hand_sizing(figures, output, name)
        lines.append(f"| {name} | {1e6 * hand.rise:.0f} uA | {1e6 * hand.top:.0f} uA | {1e6 * hand.fall:.0f} uA | {1e6 * hand.leakage:.1f} uA |")
    return "\n".join(lines + [""])


def steady_cells(steady):
    """The table cells of a steady run: clock, swing, edge, dead time, VOUT and VIN current."""
    cells = []
    if isinstance(steady, spice.SimulationError) or steady.clock is None:
        cells += ["no clock", "", "", ""]
    else:
        clock = steady.clock
        cells += [f"{clock.frequency / 1e3:.0f} kHz", f"{100 * clock.swing:.1f}%", f"{100 * clock.edge:.1f}%", f"{100 * clock.dead:.1f}%"]
    if isinstance(steady, spice.SimulationError):
        cells += ["run failed", ""]
    else:
        cells += ["not settled" if steady.vout is None else f"{steady.vout:.3f} V", "" if steady.supply is None else f"{1e6 * steady.supply:.1f} uA"]
    return cells


def report_booster(drive, found, modes, floors, names):
    """The drive's figures with the pump at each corner, as a Markdown table, with the misses under it."""
    lines = [f"{drive.name}: {drive.transistors()} transistors, {area_words(drive)}", ""]
    lines += ["| Corner | Floor | Clock | Swing | Edge | Dead time | VOUT, steady | VIN current, steady | Start-up | VIN current, start-up | Early clock | CPU of start-up |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    missed = []
    for name in names:
        steady, startup = found[(drive.name, "steady", name)], found[(drive.name, "startup", name)]
        floor = floors.get(name) if floors is not None else None
        cells = [name, "not run" if floor is None else (floor if isinstance(floor, str) else f"{floor / 1e3:.0f} kHz")]
        cells += steady_cells(steady)
        if isinstance(startup, spice.SimulationError):
            cells += ["run failed", "", "", ""]
        else:
            crossing = f"{1e3 * startup.crossing:.3f} ms" if startup.crossing is not None else f"none, {startup.final:.3f} V at {1e3 * startup.simulated:.2f} ms"
            mode = modes.get(name)
            cells += [crossing, f"{1e6 * startup.supply:.1f} uA", "" if mode is None else f"{100 * mode:+.1f}%", f"{startup.cpu:.0f} s"]
        lines.append("| " + " | ".join(cells) + " |")
        if floors is not None:
            missed += [f"- {name}: {text}" for text in misses(name, steady, startup, floor)]
    return "\n".join(lines + [""] + (["Misses:", ""] + missed if missed else []) + [""])


def area_words(drive):
    """The drive's drawn area and its output stage's, in words."""
    text = native_forms.booster_netlist(drive)
    whole, output = native_forms.drawn_area(text, drive.name), native_forms.drawn_area(text, drive.buffers.output.name)
    return f"drawn area {whole:,.0f} um2 of which the output stage {output:,.0f} um2"


def report_attempts(attempts, found, names):
    """Each attempt's steady figures at each corner, as a Markdown table an attempt, with its misses of the targets but the floor, which is measured at the chosen drive's shape alone."""
    lines = []
    for attempt in attempts:
        lines += [f"### {attempt.name}, {attempt.transistors()} transistors, {area_words(attempt)}", ""]
        lines += ["| Corner | Clock | Swing | Edge | Dead time | VOUT, steady | VIN current, steady |", "|---|---|---|---|---|---|---|"]
        missed = []
        for name in names:
            steady = found[(attempt.name, "steady", name)]
            cells = [name]
            cells += steady_cells(steady)
            lines.append("| " + " | ".join(cells) + " |")
            missed += [f"- {name}: {text}" for text in misses(name, steady, None, None)]
        lines += [""] + (["Misses of the steady targets:", ""] + missed if missed else []) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Study the third clock drive on native devices on the schematic.")
    parser.add_argument("--out", default="build/study/native_clock", help="folder for the runs and the report")
    parser.add_argument("--workers", type=int, help="ngspice runs side by side (default: every core)")
    parser.add_argument("--corner", action="append", help="a corner to study (default: every project corner)")
    parser.add_argument("--step", action="append", choices=("devices", "rings", "booster", "start"), help="a step to run (default: all)")
    arguments = parser.parse_args(argv)
    names = arguments.corner or [corner.name for corner in corners.project()]
    steps = arguments.step or ["devices", "rings", "booster", "start"]
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "native_clock.md"
    sections = []

    # write the report as each step ends, so that a later step's failure keeps the earlier ones
    def write(more):
        path.write_text("\n".join(sections + more))

    try:
        if "devices" in steps:
            devices = study_devices(out, names, arguments.workers)
            sections += ["## Device currents", "", report_devices(devices)]
            sections += ["## Output stage by hand", "", report_hand(devices, native_forms.OUTPUT)]
            write([])
        if "rings" in steps:
            found = study_rings(native_forms.FORMS, out, names, arguments.workers)
            sections += ["## Rings", "", report_rings(found, native_forms.FORMS, names)]
            write([])
        if "booster" in steps:
            drive = native_forms.DRIVE
            found, modes = study_booster(drive, native_forms.ATTEMPTS, out, names, arguments.workers)
            attempts = ["## Attempts", "", report_attempts(native_forms.ATTEMPTS, found, names)]
            write(["## Drive with the pump", "", report_booster(drive, found, modes, None, names)] + attempts)
            steady = {name: found[(drive.name, "steady", name)] for name in names}
            floors = study_floors(steady, out, arguments.workers)
            sections += ["## Drive with the pump", "", report_booster(drive, found, modes, floors, names)] + attempts
            write([])
        if "start" in steps:
            trials = start_search(native_forms.DRIVE, out, arguments.workers)
            sections += ["## Oscillator start at tt", "", report_start(trials)]
            write([])
    except (ValueError, spice.SimulationError) as error:
        print(f"native_clock: {error}; {path} holds the steps before it", file=sys.stderr)
        return 1
    print(f"native_clock: wrote {path}")
    return 0


def report_start(trials):
    """The trials of the oscillator start search and the lowest VIN above which every trial started."""
    failed = {vin: result for vin, result in trials.items() if isinstance(result, spice.SimulationError)}
    started = {vin: result for vin, result in trials.items() if not isinstance(result, spice.SimulationError)}
    lines = ["| VIN | Started |", "|---|---|"] + [f"| {vin:.2f} V | {'run failed' if vin in failed else ('yes' if started[vin] else 'no')} |" for vin in sorted(trials)]
    lowest, monotonic = lowest_start(started) if started else (None, True)
    lines += ["", "Lowest VIN above which every trial started: " + ("none" if lowest is None else f"{lowest:.2f} V") + ("" if monotonic else ", with a start below it, so the trials are not monotonic"), ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
