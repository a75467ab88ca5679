"""Checks of the booster's benches"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import catalogue, corners, spice
from ..models import clock_figures, diode_table, pump_bench, startup_figures, steady_figures
from . import clock_floor

# The project's root, where signoff runs
ROOT = Path(__file__).resolve().parents[2]

# The configurations of the locked corners and of the skewed ones
BOOSTER = "signoff/booster.toml"
SKEWED = "signoff/skewed.toml"

# Corners of the step and netlist checks, and the skewed corners
CHECKED = ("tt", "ff_hot")
SKEWED_CORNERS = ("sf_cold", "sf", "sf_hot", "fs_cold", "fs", "fs_hot")

# Limits of each check: clock share, VOUT in V
CLOCK_SHARE = 0.01
VOUT_MOVE = 2e-3

# Clock periods at the end of a start-up run over which its clock and VOUT are taken
PERIODS = 20

# Length of the start-up runs that the netlist and step checks compare
SHORT = "100u"


def simulate(name, arguments, out):
    """Run one `signoff sim` into its own folder under `out` on one core; returns the folder."""
    folder = Path(out) / name
    command = ["signoff", "sim", *arguments, "--samples", "0", "-j", "1", "--out", str(folder)]
    print(f"bench_checks: {name}: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{name}.log").write_text(done.stdout + "\n" + done.stderr + f"\nexit {done.returncode}\n")
    print(f"bench_checks: {name}: exit {done.returncode}", flush=True)
    return folder


def simulate_all(runs, out, workers):
    """Run {name: arguments} side by side; returns {name: folder}."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(simulate, name, arguments, out) for name, arguments in runs.items()}
    return {name: future.result() for name, future in futures.items()}


def run_folder(folder, bench):
    """The one run folder of a bench in a `signoff sim` output folder."""
    found = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} runs of {bench} where one belongs")
    return found[0]


def printed(folder, bench):
    """{name: value} that the bench's post script printed in its one run."""
    log = run_folder(folder, bench) / "post.log"
    if not log.is_file():
        raise ValueError(f"{log}: no such file; see {Path(folder).parent}")
    return spice.figures(log.read_text())


def start_end(folder):
    """Clock frequency and mean VOUT over the last PERIODS clock periods of a start-up run."""
    time, columns = startup_figures.read(run_folder(folder, "startup") / startup_figures.WAVEFORMS)
    rises = clock_figures.crossings(time, columns["clock1"], 0.15, True)
    if len(rises) < PERIODS + 1:
        raise ValueError(f"{folder}: fewer than {PERIODS} clock periods")
    start, end = rises[-1 - PERIODS], rises[-1]
    vout = clock_figures.mean(time, columns["vout"], start, end)
    return PERIODS / (end - start), vout


def compare(first, second):
    """The clock's share and VOUT's move from `first` to `second`, each (frequency, VOUT), and whether both pass."""
    share = second[0] / first[0] - 1
    move = second[1] - first[1]
    return share, move, abs(share) < CLOCK_SHARE and abs(move) < VOUT_MOVE


def verdict(passed):
    return "passes" if passed else "misses"


def netlists(out, workers):
    """Magic's extraction against the merged netlist over the first 100 us from rest (finding 33)."""
    runs = {}
    for corner in CHECKED:
        runs[f"merged_{corner}"] = [BOOSTER, "startup", "--corner", corner, "--at", f"stop={SHORT}"]
        runs[f"magic_{corner}"] = [BOOSTER, "startup", "--corner", corner, "--at", f"stop={SHORT}", "-D", "merged="]
    folders = simulate_all(runs, out, workers)
    lines = ["| Corner | Netlist | Clock, kHz | VOUT, mV | CPU, s per us |", "|---|---|---|---|---|"]
    verdicts = []
    for corner in CHECKED:
        found = {}
        for netlist in ("magic", "merged"):
            folder = folders[f"{netlist}_{corner}"]
            found[netlist] = start_end(folder)
            cost = printed(folder, "startup")["cpu_per_us"]
            lines.append(f"| {corner} | {netlist} | {found[netlist][0] / 1e3:,.2f} | {1e3 * found[netlist][1]:.3f} | {cost:.3f} |")
        share, move, passed = compare(found["magic"], found["merged"])
        verdicts.append(f"At {corner} the merged netlist moves the clock by {100 * share:+.3f}% and VOUT by {1e3 * move:+.3f} mV, and {verdict(passed)}.")
    return "Merged against Magic's netlist, first 100 us from rest", lines, verdicts


def steps(out, workers):
    """Each bench at its step and at half of it, at tt and ff_hot."""
    runs = {}
    for corner in CHECKED:
        for steps_per_period in (100, 200):
            runs[f"steady_{corner}_{steps_per_period}"] = [BOOSTER, "steady", "--corner", corner, "--at", "vdd=0.3", "--at", f"steps={steps_per_period}"]
            runs[f"startup_{corner}_{steps_per_period}"] = [BOOSTER, "startup", "--corner", corner, "--at", f"stop={SHORT}", "--at", f"steps={steps_per_period}"]
    folders = simulate_all(runs, out, workers)
    lines = ["| Bench | Corner | Steps a period | Clock, kHz | VOUT, V | CPU, s |", "|---|---|---|---|---|---|"]
    verdicts = []
    for corner in CHECKED:
        for bench in ("steady", "startup"):
            found = {}
            for steps_per_period in (100, 200):
                folder = folders[f"{bench}_{corner}_{steps_per_period}"]
                figures = printed(folder, bench)
                if bench == "steady":
                    found[steps_per_period] = (figures["f_clk_hz"], figures["vout_2meg"])
                else:
                    found[steps_per_period] = start_end(folder)
                clock, vout = found[steps_per_period]
                lines.append(f"| {bench} | {corner} | {steps_per_period} | {clock / 1e3:,.2f} | {vout:.4f} | {figures['cpu_s']:.1f} |")
            share, move, passed = compare(found[100], found[200])
            verdicts.append(f"{bench} at {corner}: half the step moves the clock by {100 * share:+.3f}% and VOUT by {1e3 * move:+.3f} mV, and {verdict(passed)}.")
    return "Step limit at a hundredth of the period and at half of that", lines, verdicts


def settling(out, workers):
    """The steady bench from presets 50 mV below and above 1.0 V at tt, with its spacing and with neighbouring windows (finding 4)."""
    presets, spacings = ("0.95", "1.05"), (steady_figures.SPACING, 1)
    runs = {f"preset_{preset}_spacing_{spacing}": [BOOSTER, "steady", "--corner", "tt", "--at", "vdd=0.3", "--at", f"preset={preset}",
                                                    "--at", f"spacing={spacing}"] for preset in presets for spacing in spacings}
    folders = simulate_all(runs, out, workers)
    lines = ["| Windows between the means | Preset, V | VOUT, V | Windows run | CPU, s |", "|---|---|---|---|---|"]
    verdicts = []
    for spacing in spacings:
        found = []
        for preset in presets:
            figures = printed(folders[f"preset_{preset}_spacing_{spacing}"], "steady")
            if "vout_2meg" not in figures:
                raise ValueError(f"the run preset at {preset} V with a spacing of {spacing} did not settle")
            found.append(figures["vout_2meg"])
            lines.append(f"| {spacing} | {preset} | {figures['vout_2meg']:.4f} | {figures['windows']:.0f} | {figures['cpu_s']:.1f} |")
        spread = abs(found[1] - found[0])
        verdicts.append(f"With means {spacing} windows apart the two presets agree within {1e3 * spread:.2f} mV, and the rule "
                        f"{verdict(spread < VOUT_MOVE)} the 2 mV of the plan.")
    return "Settling rule from presets 50 mV either side", lines, verdicts


def parasitics(out, workers):
    """One short steady run at tt on the netlist with wire resistance beside the signed-off netlist."""
    common = ["steady", "--corner", "tt", "--at", "vdd=0.3", "--at", "windows=4"]
    runs = {"rc": [BOOSTER, *common, "-D", "parasitics=rc", "-D", "merged="], "c": [BOOSTER, *common]}
    return parasitics_table(simulate_all(runs, out, workers))


def parasitics_table(folders):
    """The report of the two runs of `parasitics`, from their folders."""
    lines = ["| Netlist | Clock, kHz | Swing, % | VIN current, uA | VOUT, V | CPU, s |", "|---|---|---|---|---|---|"]
    for name, title in (("c", "signed off, capacitance, merged"), ("rc", "Magic's, resistance and capacitance")):
        figures = printed(folders[name], "steady")
        lines.append(f"| {title} | {figures['f_clk_hz'] / 1e3:,.1f} | {figures['swing_pct']:.2f} | {figures['iin_window_ua']:.2f} | "
                     f"{figures['vout_window_v']:.4f} | {figures['cpu_s']:,.0f} |")
    verdicts = ["Both runs are preset at 1.0 V and stop after four windows, so VIN's current and VOUT are the last window's means and not settled values."]
    return "Wire resistance against the signed-off netlist at tt", lines, verdicts


def skewed(out, workers):
    """The start-up bench at the six skewed corners, which CI does not run."""
    runs = {corner: [SKEWED, "startup", "--corner", corner] for corner in SKEWED_CORNERS}
    folders = simulate_all(runs, out, workers)
    lines = ["| Corner | Start-up, ms | VOUT at the end, V | Start-up VIN current, uA | CPU, s |", "|---|---|---|---|---|"]
    for corner in SKEWED_CORNERS:
        figures = printed(folders[corner], "startup")
        crossing = f"{figures['t_1v_ms']:.3f}" if "t_1v_ms" in figures else "none in 2 ms"
        current = figure(figures, "iin_peak_ua", digits=2) + ", no clock" * (figures.get("iin_windowed") == 0)
        lines.append(f"| {corner} | {crossing} | {figures['vout_end_v']:.3f} | {current} | {figures['cpu_s']:,.0f} |")
    return "Start-up at the skewed corners (startup_1v_skewed)", lines, []


def pump(out, workers):
    """The pump with ideal clocks at its clock floor at tt and ff_hot, at its step and at half of it (finding 36)."""
    table = diode_table.read(ROOT / "views" / "characterisation" / f"{catalogue.PUMP_DIODE.name}.csv")
    lines = ["| Corner | Clock, kHz | Steps a period | VOUT, V | Balance |", "|---|---|---|---|---|"]
    verdicts = []
    for name, frequency in (("tt", 562e3), ("ff_hot", 2.24e6)):
        point = clock_floor.point(corners.named(name), frequency)
        run = point.run(point.model(table).solve(clock_floor.LOAD))
        check = pump_bench.step_check(run, Path(out) / point.name(), workers)
        for steps_per_period, found in ((run.steps, check.full), (2 * run.steps, check.half)):
            lines.append(f"| {name} | {frequency / 1e3:,.0f} | {steps_per_period} | {found['vout']:.5f} | {found['balance']:.5f} |")
        verdicts.append(f"At {name} half the step moves VOUT by {1e3 * check.vout_change():+.3f} mV and the balance by "
                        f"{check.balance_change():+.5f}, and {verdict(check.passes())}.")
    return "Pump with ideal clocks at its floor, step and charge balance", lines, verdicts


def figure(figures, name, scale=1.0, digits=3, missing="none"):
    """One figure of a run for a table, scaled and rounded, or the word for its absence."""
    if name not in figures:
        return missing
    return f"{scale * figures[name]:,.{digits}f}"


def corners_table(out, workers):
    """The figures of the last sign-off runs at every corner, read from their run folders; it runs nothing."""
    lines = ["| Corner | VOUT, V | Start-up, ms | Clock, kHz | Swing, % | Steady VIN, uA | Start-up VIN, uA | Start-up CPU, s |",
             "|---|---|---|---|---|---|---|---|"]
    for folder, corner_names in (("build/signoff/booster", [corner.name for corner in corners.locked()]),
                                 ("build/signoff/booster-skewed", list(SKEWED_CORNERS))):
        for name in corner_names:
            steady = ROOT / folder / "spec" / "steady" / name / "post.log"
            start = ROOT / folder / "spec" / "startup" / name / "post.log"
            if not steady.is_file():
                raise ValueError(f"{steady}: no such file; run make first")
            found = spice.figures(steady.read_text())
            begun = spice.figures(start.read_text()) if start.is_file() else {}
            crossing = figure(begun, "t_1v_ms", missing="none in 2 ms") if begun else "not run"
            clock = figure(found, "f_clk_hz", 1e-3, 0, missing="no clock")
            current = figure(begun, "iin_peak_ua", digits=1, missing="not run")
            if begun.get("iin_windowed") == 0:
                current += ", no clock"
            lines.append(f"| {name} | {figure(found, 'vout_2meg', missing='not settled')} | {crossing} | {clock} | "
                         f"{figure(found, 'swing_pct', digits=1, missing='')} | {figure(found, 'iin_ua', digits=1)} | {current} | "
                         f"{figure(begun, 'cpu_s', digits=0, missing='')} |")
    return "Steady and start-up figures at every corner", lines, []


CHECKS = {"corners": corners_table, "netlists": netlists, "pump": pump, "steps": steps, "settling": settling, "parasitics": parasitics, "skewed": skewed}


def main(argv=None):
    """Run one check and write its report."""
    parser = argparse.ArgumentParser(prog="python -m pegpump.studies.bench_checks", description=__doc__)
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("--out", type=Path, default=Path("build/study/bench_checks"))
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    out = args.out / args.check
    try:
        title, lines, verdicts = CHECKS[args.check](out, args.workers)
    except (KeyError, ValueError, spice.SimulationError) as error:
        print(f"bench_checks: {args.check}: {error}", file=sys.stderr)
        return 1

    # write the report
    out.mkdir(parents=True, exist_ok=True)
    report = out / f"{args.check}.md"
    report.write_text("\n".join([f"# {title}", "", *lines, "", *verdicts, ""]))
    print(report.read_text())
    print(f"bench_checks: wrote {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
