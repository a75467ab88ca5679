"""View read-back check"""

import argparse
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

from .. import catalogue
from ..tech import sky130
from .guard_ring import read as read_gds

# Metal of each pin purpose
PIN_LAYERS = {sky130.LAYERS[metal + "_pin"]: metal for metal in sky130.LEF_LAYERS}

# Words that a LEF statement may hold after its keyword
DIRECTIONS = {"INOUT", "INPUT", "OUTPUT"}
USES = {"SIGNAL", "POWER", "GROUND"}


class LefError(ValueError):
    """A LEF file that can't be read."""


@dataclass
class Macro:
    """What the check reads from a LEF macro, lengths in um as written."""

    name: str
    origin: tuple = None
    size: tuple = None
    # {pin: [(layer, (left, bottom, right, top))]}, in the file's order
    pins: dict = field(default_factory=dict)
    # {layer: [(left, bottom, right, top)]}
    obstructions: dict = field(default_factory=dict)


def number(word, where):
    """A decimal number of a LEF line."""
    try:
        value = Decimal(word)
    except InvalidOperation:
        raise LefError(f"{where}: {word!r} is not a number") from None
    if not value.is_finite():
        raise LefError(f"{where}: {word!r} is not a number")
    return value


def read_lef(path):
    """The one macro of a LEF file written by pegpump.lef; any line that it can't place raises LefError."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"can't read {path}: {error}") from None

    # walk the lines, keeping the open blocks with the innermost last
    macro, ended, layer = None, False, None
    blocks = []
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{path.name} line {line_number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword, inside = words[0], blocks[-1] if blocks else None
        statement = words[-1] == ";"
        arguments = words[1:-1] if statement else words[1:]

        # refuse a line out of place or out of shape
        def expect(condition):
            if not condition:
                raise LefError(f"{where}: can't read {line.strip()!r}")

        expect(not ended)

        # read the file's header
        if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            expect(inside is None and macro is None and statement and len(arguments) == 1)

        # open and close the macro
        elif keyword == "MACRO":
            expect(inside is None and macro is None and not statement and len(arguments) == 1)
            macro = Macro(arguments[0])
            blocks.append("MACRO")
        elif keyword == "CLASS":
            expect(inside == "MACRO" and statement and arguments == ["BLOCK"])
        elif keyword == "FOREIGN":
            expect(inside == "MACRO" and statement and arguments == [macro.name])
        elif keyword == "ORIGIN":
            expect(inside == "MACRO" and statement and len(arguments) == 2 and macro.origin is None)
            macro.origin = tuple(number(word, where) for word in arguments)
        elif keyword == "SIZE":
            expect(inside == "MACRO" and statement and len(arguments) == 3 and arguments[1] == "BY")
            expect(macro.size is None)
            macro.size = (number(arguments[0], where), number(arguments[2], where))

        # read a pin
        elif keyword == "PIN":
            expect(inside == "MACRO" and not statement and len(arguments) == 1)
            if arguments[0] in macro.pins:
                raise LefError(f"{where}: pin {arguments[0]} appears twice")
            macro.pins[arguments[0]] = []
            blocks.append("PIN")
        elif keyword == "DIRECTION":
            expect(inside == "PIN" and statement and len(arguments) == 1 and arguments[0] in DIRECTIONS)
        elif keyword == "USE":
            expect(inside == "PIN" and statement and len(arguments) == 1 and arguments[0] in USES)
        elif keyword == "PORT":
            expect(inside == "PIN" and not statement and not arguments)
            blocks.append("PORT")
            layer = None
        elif keyword == "OBS":
            expect(inside == "MACRO" and not statement and not arguments)
            blocks.append("OBS")
            layer = None

        # read the geometry of a port or the obstruction
        elif keyword == "LAYER":
            expect(inside in ("PORT", "OBS") and statement and len(arguments) == 1)
            layer = arguments[0]
        elif keyword == "RECT":
            expect(inside in ("PORT", "OBS") and layer is not None and statement and len(arguments) == 4)
            left, bottom, right, top = (number(word, where) for word in arguments)
            expect(left < right and bottom < top)
            if inside == "PORT":
                macro.pins[list(macro.pins)[-1]].append((layer, (left, bottom, right, top)))
            else:
                macro.obstructions.setdefault(layer, []).append((left, bottom, right, top))

        # close a block
        elif keyword == "END":
            expect(not statement and len(arguments) <= 1)
            if arguments == ["LIBRARY"]:
                expect(inside is None and macro is not None)
                ended = True
            elif inside in ("PORT", "OBS"):
                expect(not arguments)
                blocks.pop()
            elif inside == "PIN":
                expect(arguments == [list(macro.pins)[-1]])
                blocks.pop()
            else:
                expect(inside == "MACRO" and arguments == [macro.name])
                blocks.pop()
        else:
            expect(False)

    # refuse a file cut short
    if macro is None:
        raise LefError(f"{path.name}: no MACRO")
    if not ended:
        raise LefError(f"{path.name}: no END LIBRARY, so the file is cut short")
    for name, value in (("ORIGIN", macro.origin), ("SIZE", macro.size)):
        if value is None:
            raise LefError(f"{path.name}: macro {macro.name} has no {name}")
    return macro


def subckt_ports(path, name):
    """The ports on the .subckt line of a named cell."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"can't read {path}: {error}") from None
    found = [words[2:] for words in lines if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name]
    if len(found) != 1:
        raise ValueError(f"{path} has {len(found)} .subckt lines of {name}")
    return tuple(found[0])


def labels(layout, top):
    """Each text on a pin purpose of the top cell: (text, metal, position in database units)."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = PIN_LAYERS.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, metal, shape.text_pos))
    return found


def units(value, dbu):
    """A LEF length in database units; a length off the database grid raises LefError."""
    steps = value / dbu
    if steps != steps.to_integral_value():
        raise LefError(f"{value} um is off the {dbu} um database grid")
    return int(steps)


def names(words):
    """Words joined by spaces, or 'none'."""
    return " ".join(words) or "none"


def check(cell, build):
    """The reasons why a cell's built views disagree; none when they agree."""
    build = Path(build)
    reasons = []

    # read the three views
    found, reason = read_gds(build / "gds" / f"{cell.name}.gds", cell.name)
    if found is None:
        reasons.append(reason)
    macro = None
    lef = build / "lef" / f"{cell.name}.lef"
    if not lef.is_file():
        reasons.append(f"no file at {lef}")
    else:
        try:
            macro = read_lef(lef)
        except LefError as error:
            reasons.append(str(error))
    if macro is not None and macro.name != cell.name:
        reasons.append(f"{lef} holds macro {macro.name}, not {cell.name}")
    spice = build / "spice" / f"{cell.name}.spice"
    ports = None
    if not spice.is_file():
        reasons.append(f"no file at {spice}")
    else:
        try:
            ports = subckt_ports(spice, cell.name)
        except ValueError as error:
            reasons.append(str(error))
    if reasons:
        return reasons
    layout, top = found
    dbu = Decimal(str(layout.dbu))
    step = round(Decimal(str(sky130.GRID)) / dbu)

    # match the ports with the subcircuit, the labels and the LEF pins
    if ports != tuple(cell.ports):
        reasons.append(f".subckt ports {names(ports)} differ from the object's ports {names(cell.ports)}")
    texts = labels(layout, top)
    labelled = {text for text, _, _ in texts}
    reasons += [f"port {port} has no label" for port in cell.ports if port not in labelled]
    reasons += [f"label {text} is no port" for text in sorted(labelled - set(cell.ports))]
    reasons += [f"port {port} has no LEF pin" for port in cell.ports if port not in macro.pins]
    reasons += [f"LEF pin {pin} is no port" for pin in macro.pins if pin not in cell.ports]
    shared = [pin for pin in macro.pins if pin in cell.ports]
    if shared != [port for port in cell.ports if port in macro.pins]:
        reasons.append(f"LEF pins stand in the order {names(shared)}, not in the ports' order {names(cell.ports)}")

    # compare the sizes in database units
    outline = top.bbox()
    if outline.empty():
        return reasons + [f"cell {cell.name} is empty"]
    try:
        width, height = (units(value, dbu) for value in macro.size)
        origin = db.Vector(*(units(value, dbu) for value in macro.origin))
    except LefError as error:
        return reasons + [str(error)]
    for side, written, drawn in (("width", width, outline.width()), ("height", height, outline.height())):
        if abs(written - drawn) >= step:
            reasons.append(f"SIZE {side} {written * dbu} um differs from the GDS bounding box's {drawn * dbu} um")

    # place each label in the macro's frame, where its lower left corner is at the origin
    for text, metal, position in texts:
        if text not in macro.pins:
            continue
        layer = sky130.LEF_LAYERS[metal]
        rects = [rect for name, rect in macro.pins[text] if name == layer]
        if not rects:
            others = sorted({name for name, _ in macro.pins[text]})
            reasons.append(f"label {text} is on {layer} but its LEF pin on {names(others)}")
            continue
        point = db.Point(position.x - outline.left, position.y - outline.bottom)
        try:
            boxes = [db.Box(*(units(value, dbu) for value in rect)).moved(origin) for rect in rects]
        except LefError as error:
            reasons.append(f"pin {text}: {error}")
            continue
        if not any(box.contains(point) for box in boxes):
            where = f"({position.x * dbu}, {position.y * dbu}) um"
            reasons.append(f"label {text} at {where} lies outside every {layer} rect of its LEF pin")
    return reasons


def check_each(command, cells, check, build, kind="cells"):
    """Run `check` on each cell, print a line for each and a summary; returns the exit code.

    A check that raises counts as a failure, and so does an empty list of cells.
    """
    if not cells:
        print(f"{command}: FAIL, the catalogue holds no {kind}")
        return 1

    # check each cell, counting a crash as a failure
    failed = []
    for cell in cells:
        try:
            reasons = check(cell, build)
        except Exception as error:
            reasons = [f"the check stopped on {type(error).__name__}: {error}"]
        if reasons:
            failed.append(cell.name)
            print(f"{command}: {cell.name}: FAIL, " + "; ".join(reasons), flush=True)
        else:
            print(f"{command}: {cell.name}: PASS", flush=True)

    # sum up
    if failed:
        print(f"{command}: FAIL, {len(failed)} of {len(cells)} {kind}: {', '.join(failed)}")
        return 1
    print(f"{command}: PASS, all {len(cells)} {kind}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read each cell's GDS, LEF and SPICE views back and compare their ports and size.")
    parser.add_argument("--build", default="build", help="folder holding gds/, lef/ and spice/ (default build)")
    arguments = parser.parse_args(argv)
    return check_each("check-views", list(catalogue.CELLS), check, arguments.build)


if __name__ == "__main__":
    sys.exit(main())
