"""Parallel fingers merged"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .tech import sky130

# Transistor models of the kit that a merge may join
TRANSISTORS = {device.model for name, device in sky130.DEVICES.items() if "fet" in name}

# Junction fields that add up, by the side of the device that they belong to
DRAIN_FIELDS, SOURCE_FIELDS = ("ad", "pd"), ("as", "ps")

# Fields that a transistor line of Magic's must carry
NEEDED = ("w", "l", "ad", "as", "pd", "ps")

# A SPICE number with an optional scale letter
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(ValueError):
    """A netlist that the merge can't read."""


@dataclass
class Transistor:
    """One transistor line: its nodes, model, finger size in um, copies and summed junctions in um and um2."""

    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    copies: int
    junctions: dict

    def key(self):
        """What parallel fingers share: model, size, gate, body and the two channel nets in either order."""
        return (self.model, self.width, self.length, self.gate, self.body, frozenset((self.drain, self.source)))

    def add(self, other):
        """Take another finger's copies and junctions, each junction on the side of the net that it touches."""
        self.copies += other.copies
        swapped = other.drain != self.drain
        for ours, theirs in zip(DRAIN_FIELDS + SOURCE_FIELDS, (SOURCE_FIELDS + DRAIN_FIELDS) if swapped else (DRAIN_FIELDS + SOURCE_FIELDS)):
            self.junctions[ours] += other.junctions[theirs]

    def line(self):
        """The transistor as one SPICE line of one finger's size, its junctions shared out over m copies.

        The kit writes each corner's shift of vth0 in the instance's own w, so one device of the summed
        w with nf fingers draws several percent more or less than its fingers away from tt. Copies of
        one finger keep w. The card takes mult as the fingers whose mismatch the instance stands for.
        """
        sizes = " ".join(f"{name}={_format(self.junctions[name] / self.copies)}" for name in ("ad", "pd", "as", "ps"))
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"{sizes} w={_format(self.width)} l={_format(self.length)} mult={self.copies} m={self.copies}")


def _format(value):
    return f"{value:.10g}"


def number(text, where):
    """A SPICE number such as 0.35, 2.5e-3 or 4u; anything else raises MergeError."""
    match = NUMBER.match(text)
    if not match or match[2].lower() not in SCALES:
        raise MergeError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALES[match[2].lower()]


def transistor(words, where):
    """The Transistor of a line's words: name, drain, gate, source, body, model and name=value fields."""
    if len(words) < 6:
        raise MergeError(f"{where}: a transistor needs four nodes and a model")
    name, drain, gate, source, body, model = words[:6]
    fields = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MergeError(f"{where}: {word!r} is not a name=value field")
        fields[key.lower()] = number(value, where)
    missing = [key for key in NEEDED if key not in fields]
    if missing:
        raise MergeError(f"{where}: the transistor lacks {', '.join(missing)}")
    unknown = sorted(set(fields) - set(NEEDED) - {"m", "mult"})
    if unknown:
        raise MergeError(f"{where}: the transistor has fields that the merge can't carry: {', '.join(unknown)}")

    # take a line that the merge wrote as its copies, with junctions for each
    copies = fields.get("m", 1)
    if copies < 1 or copies != int(copies) or fields.get("mult", 1) != copies:
        raise MergeError(f"{where}: m={copies:g} is not a whole number of copies equal to mult")
    if fields["w"] <= 0 or fields["l"] <= 0:
        raise MergeError(f"{where}: w and l must be positive")
    return Transistor(name, drain, gate, source, body, model, fields["w"], fields["l"], int(copies),
                      {key: copies * fields[key] for key in DRAIN_FIELDS + SOURCE_FIELDS})


def merge(text):
    """The netlist with each group of parallel fingers written as one transistor, and every other line kept.

    A merged transistor takes the place of its group's first finger. Lines that are not transistors
    are kept as they are, in their order. The netlist must be one flat .subckt with no continuation lines.
    """
    lines = text.splitlines()
    out, groups = [], {}
    opened = closed = 0
    for number_of_line, line in enumerate(lines, 1):
        where = f"line {number_of_line}"
        words = line.split()

        # keep blank lines, comments and the subcircuit's own lines
        if not words or line.startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            opened += 1
            out.append(line)
            continue
        if head == ".ends":
            closed += 1
            out.append(line)
            continue
        if line.startswith("+"):
            raise MergeError(f"{where}: a continuation line, which the merge does not read")
        if opened != 1 or closed:
            raise MergeError(f"{where}: a line outside the one .subckt")

        # keep capacitors, resistors and every other instance as they are
        if head[0] in "cr":
            if len(words) < 4:
                raise MergeError(f"{where}: {words[0]} needs two nodes and a value")
            number(words[3], where)
            out.append(line)
            continue
        if head[0] != "x":
            raise MergeError(f"{where}: {words[0]} is neither an instance, a capacitor nor a resistor")
        models = [word for word in words[1:] if "=" not in word]
        if not models:
            raise MergeError(f"{where}: {words[0]} names no model")
        if len(words) < 6 or words[5] not in TRANSISTORS:
            if any(model in TRANSISTORS for model in models):
                raise MergeError(f"{where}: a transistor needs four nodes and a model")
            out.append(line)
            continue

        # join a finger to its group, or start one
        device = transistor(words, where)
        group = groups.get(device.key())
        if group is None:
            groups[device.key()] = device
            out.append(device)
        else:
            group.add(device)
    if opened != 1 or closed != 1:
        raise MergeError(f"{opened} .subckt and {closed} .ends lines where one of each belongs")
    title = "* Written by pegpump.merge from the netlist below, with each group of parallel fingers as one transistor"
    return "\n".join([title] + [item.line() if isinstance(item, Transistor) else item for item in out]) + "\n"


def counts(text):
    """Transistor lines, fingers, capacitor lines and their summed farads of a netlist."""
    lines = fingers = capacitors = 0
    farads = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in TRANSISTORS:
            lines += 1
            copies = [word for word in words if word.lower().startswith("m=")]
            fingers += int(number(copies[0].split("=")[1], line)) if copies else 1
        elif words[0][0] in "Cc":
            capacitors += 1
            farads += number(words[3], line)
    return lines, fingers, capacitors, farads


def main(argv=None):
    """Write a merged copy of an extracted netlist."""
    parser = argparse.ArgumentParser(prog="python -m pegpump.merge", description=__doc__)
    parser.add_argument("netlist", type=Path, help="Magic's netlist, from signoff extract")
    parser.add_argument("out", type=Path, help="the merged netlist to write")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise MergeError(f"{args.netlist}: no such file")
        text = args.netlist.read_text()
        merged = merge(text)
    except MergeError as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 1

    # report the counts before and after, which must agree in fingers and capacitance
    before, after = counts(text), counts(merged)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(merged)
    print(f"merge: {before[0]} transistor lines became {after[0]}, {after[1]} fingers, "
          f"{after[2]} capacitors of {after[3] * 1e12:.4g} pF, into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
