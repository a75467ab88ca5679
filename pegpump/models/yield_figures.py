"""Yield of the Monte Carlo run"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import spice

# Standard normal quantile of a two-sided 95% interval
Z95 = 1.959964

# Figure that tells whether a sample's VOUT reached 1.0 V, and the clock swing beside it
PASS = "pass_2meg"
SWING = "swing_pct"

# A sample's run folder as signoff names it, and the figures that its post script printed there
FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")
POST_LOG = "post.log"


@dataclass(frozen=True)
class Sample:
    """One mismatch sample: whether VOUT settled at or over 1.0 V, and its worse clock's swing in %.

    `passed` is None where the steady run never settled, and `swing` is None where it found no clock.
    """

    number: int
    passed: bool | None
    swing: float | None


def wilson(passes, samples, z=Z95):
    """The Wilson score interval of a share of `passes` in `samples`: (low, high)."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise ValueError(f"samples: {samples!r}, not a whole number of at least 1")
    if isinstance(passes, bool) or not isinstance(passes, int) or not 0 <= passes <= samples:
        raise ValueError(f"passes: {passes!r}, not a whole number from 0 to {samples}")
    share = passes / samples
    scale = 1 + z * z / samples
    centre = (share + z * z / (2 * samples)) / scale
    half = z * math.sqrt(share * (1 - share) / samples + z * z / (4 * samples * samples)) / scale
    return max(0.0, centre - half), min(1.0, centre + half)


def read_sample(folder):
    """The sample of one run folder, from the figures that its post script printed."""
    folder = Path(folder)
    match = FOLDER.match(folder.name)
    if not match:
        raise ValueError(f"{folder}: not a sample's run folder")
    path = folder / POST_LOG
    if not path.is_file():
        raise ValueError(f"{folder}: no {POST_LOG}, so the run gave no figures")

    # read every figure, refusing a line that is not one
    text = path.read_text()
    for line in text.splitlines():
        if line.strip() and not spice.FIGURE.match(line):
            raise ValueError(f"{path}: unreadable line {line.strip()!r}")
    try:
        figures = spice.figures(text)
    except spice.SimulationError as error:
        raise ValueError(f"{path}: {error}") from None

    # take the pass figure, which a run that never settled leaves out
    if "settled" not in figures:
        raise ValueError(f"{path}: no settled figure")
    if figures["settled"] not in (0, 1):
        raise ValueError(f"{path}: settled is {figures['settled']:g}, not 0 or 1")
    passed = None
    if figures["settled"] == 1:
        if PASS not in figures:
            raise ValueError(f"{path}: settled, but no {PASS}")
        if figures[PASS] not in (0, 1):
            raise ValueError(f"{path}: {PASS} is {figures[PASS]:g}, not 0 or 1")
        passed = figures[PASS] == 1
    return Sample(int(match["number"]), passed, figures.get(SWING))


def corner_of(folder):
    """The corner of a sample's run folder, or None for any other folder."""
    match = FOLDER.match(Path(folder).name)
    return match["corner"] if match else None


def read_run(folder, corner, count):
    """Every sample of `corner` in a bench's folder of signoff's spec run, which must hold `count` of them."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder")
    folders = [path for path in folder.iterdir() if path.is_dir() and corner_of(path) == corner]
    samples = sorted((read_sample(path) for path in folders), key=lambda sample: sample.number)
    numbers = [sample.number for sample in samples]
    if numbers != list(range(1, count + 1)):
        missing = sorted(set(range(1, count + 1)) - set(numbers))
        extra = sorted(set(numbers) - set(range(1, count + 1)))
        raise ValueError(f"{folder}: {len(numbers)} samples of {corner}, not 1 to {count}; missing {missing[:8]}, beyond {extra[:8]}")
    return samples


def report(samples):
    """Lines that give the yield, its 95% interval, and the samples that lost a clock or never settled."""
    passes = sum(1 for sample in samples if sample.passed)
    low, high = wilson(passes, len(samples))
    lines = [
        f"samples = {len(samples)}",
        f"passes = {passes}",
        f"yield = {passes / len(samples):.4f}",
        f"yield_low = {low:.4f}",
        f"yield_high = {high:.4f}",
    ]

    # name the samples without a clock or a settled VOUT
    unsettled = [sample.number for sample in samples if sample.passed is None]
    clockless = [sample.number for sample in samples if sample.swing is None]
    lines.append(f"unsettled = {len(unsettled)}")
    lines.append(f"no_clock = {len(clockless)}")
    with_clock = [sample for sample in samples if sample.swing is not None]
    if with_clock:
        least = min(with_clock, key=lambda sample: (sample.swing, sample.number))
        lines.append(f"least_swing_pct = {least.swing:.4g}")
        lines.append(f"least_swing_sample = {least.number}")
    if unsettled:
        lines.append("unsettled samples: " + " ".join(str(number) for number in unsettled))
    if clockless:
        lines.append("samples with no clock: " + " ".join(str(number) for number in clockless))
    return lines


def main(argv=None):
    """Print the yield of the steady bench's samples in a signoff run folder."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the steady bench's folder of the run, such as build/signoff/booster-mc200/spec/steady")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True, help="how many samples the run must hold")
    arguments = parser.parse_args(argv)
    print(f"yield_figures: reading {arguments.samples} samples of {arguments.corner} in {arguments.folder}")
    try:
        samples = read_run(arguments.folder, arguments.corner, arguments.samples)
    except ValueError as error:
        print(f"yield_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(samples)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
