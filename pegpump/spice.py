"""ngspice runs"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .tech import sky130

# Start-up lines of every run: the kit's BSIM behaviour and one thread
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

# Lines of a log that make a run worthless
ERROR = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|unable to open|"
    r"undefined parameter|could not find a valid modelname|too (few|many) parameters for subcircuit|failed!?\s*$",
    re.I,
)

# A figure printed as 'name = number', with the window that a measure adds
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+\w+=\s*\S+)*\s*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed or left a figure out."""


@dataclass
class Result:
    """The figures that a run printed and the folder it ran in."""

    folder: Path
    figures: dict = field(default_factory=dict)

    def file(self, name):
        """A file that the deck wrote, which must exist."""
        path = self.folder / name
        if not path.is_file():
            raise SimulationError(f"{self.folder}: the deck wrote no {name}")
        return path


def setup(corner, parameters):
    """The models, temperature and parameters of a run, for the deck's `.include setup.spice`.

    Every run takes res_xhigh_po with its temperature coefficients put back, as
    `sky130.resistor_correction` explains.
    """
    lines = [f"* {corner.name}: {corner.process}, {corner.temperature:g} C, {corner.passives} passives"]

    # put the resistor's temperature coefficients back, ahead of the models
    lines += sky130.resistor_correction()
    lines += sky130.models(corner.process, corner.passives)
    lines += [f".temp {corner.temperature:g}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def figures(text):
    """{name: value} of every 'name = number' line; the last value of a name counts."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise SimulationError(f"figure {match[1]} is not a number: {line.strip()}") from None
    return found


def run(deck, folder, corner, parameters=None, files=(), expect=(), may_fail=()):
    """Run a deck at a corner in its own folder, with its files copied beside it.

    The deck includes setup.spice for its models and parameters. `files` maps a name in the run folder to
    the file copied there, or lists files kept under their own names. Every name in `expect` must be printed
    as a number, and an error line, a failed measure or a non-zero exit fails the run. A failed measure of
    a name in `may_fail` is let through, as signoff's may_fail lets a bench's probe miss.
    """
    deck, folder = Path(deck), Path(folder)
    if not deck.is_file():
        raise SimulationError(f"no deck at {deck}")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    # make a clean run folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "setup.spice").write_text(setup(corner, parameters or {}))
    shutil.copy(deck, folder / "deck.sp")
    copies = files if isinstance(files, dict) else {Path(path).name: path for path in files}
    for name, path in copies.items():
        if not Path(path).is_file():
            raise SimulationError(f"no file at {path} for {deck.name}")
        shutil.copy(path, folder / name)

    # run ngspice on one thread
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + "\n" + done.stderr
    (folder / "ngspice.log").write_text(log)

    # refuse a failed run
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line) and not any(name.lower() in line.lower().split() for name in may_fail)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SimulationError(f"{deck.name} at {corner.name} failed in {folder}: {reason}")
    found = figures(done.stdout)
    missing = [name for name in expect if name.lower() not in found]
    if missing:
        raise SimulationError(f"{deck.name} at {corner.name} printed no {', '.join(missing)}; see {folder}/ngspice.log")
    return Result(folder, found)


def run_all(jobs, workers=None, keep_going=False, progress=None):
    """Run keyword sets of `run` side by side, one ngspice a worker; results in the jobs' order.

    With `keep_going` a failed run gives its SimulationError in its place instead of stopping the rest.
    With `progress`, a name, each run prints a line under that name as it ends.
    """
    workers = workers or os.cpu_count() or 1

    # run one job, keeping its failure when asked
    def one(job):
        try:
            return run(**job)
        except SimulationError as error:
            if not keep_going:
                raise
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        if progress is None:
            return list(pool.map(one, jobs))

        # print each run as it ends, keeping the jobs' order in the results
        futures = {pool.submit(one, job): index for index, job in enumerate(jobs)}
        results = [None] * len(jobs)
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            results[index] = future.result()
            state = "failed" if isinstance(results[index], SimulationError) else "done"
            print(f"{progress}: {done}/{len(jobs)} {state}: {jobs[index]['folder']}", flush=True)
        return results
