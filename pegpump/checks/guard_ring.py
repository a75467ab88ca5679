"""Guard ring check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..tech.sky130 import LAYERS

# Every GDS stream opens with a HEADER record of six bytes
GDS_HEADER = b"\x00\x06\x00\x02"


def shapes(cell, layout, name):
    """The merged shapes of one layer under `cell`, flattened."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    region.merge()
    return region


def read(path, name):
    """The layout and its cell `name`, or None and the reason it can't be read."""
    path = Path(path)
    if not path.is_file():
        return None, f"no file at {path}"

    # refuse anything but a GDS stream
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            return None, f"{path} is not a GDS file"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, f"can't read {path}: {error}"

    cell = layout.cell(name)
    if cell is None:
        return None, f"no cell named {name} in {path}"
    return (layout, cell), None


def check(path, name):
    """Whether one closed p+ tap ring encloses every device of cell `name`; returns (ok, message)."""
    found, reason = read(path, name)
    if found is None:
        return False, f"guard ring: FAIL, {reason}"
    layout, cell = found

    # collect gates, top plates and p+ tap
    devices = (shapes(cell, layout, "diff") & shapes(cell, layout, "poly")) + shapes(cell, layout, "capm")
    devices.merge()
    total = devices.count()
    if total == 0:
        return False, f"guard ring: FAIL, cell {name} has no gates or MIM top plates to enclose"
    tap = shapes(cell, layout, "tap") & shapes(cell, layout, "psdm")
    tap.merge()
    if tap.is_empty():
        return False, f"guard ring: FAIL, cell {name} has no p+ tap ring"
    rings = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if not rings:
        return False, f"guard ring: FAIL, the p+ tap of cell {name} is open and has no hole"

    # find the hole that leaves the fewest devices outside
    best = None
    for ring in rings:
        body = db.Region(ring)
        for index in range(ring.holes()):
            hole = db.Region(db.Polygon(list(ring.each_point_hole(index))))
            outside = devices - devices.inside(hole).not_interacting(body)
            if best is None or outside.count() < best.count():
                best = outside
    if best.is_empty():
        return True, f"guard ring: PASS, one p+ tap ring encloses all {total} devices of cell {name}"

    # report where the first stray device lies
    first = next(best.each()).bbox().center().to_dtype(layout.dbu)
    return False, (
        f"guard ring: FAIL, no single ring encloses all {total} devices of cell {name}, the best leaves "
        f"{best.count()} outside, the first at ({first.x:.3f}, {first.y:.3f}) um"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that one closed p+ tap ring encloses every device of a cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="name of the cell to check")
    arguments = parser.parse_args(argv)

    # report a crash as a failure, never a pass
    try:
        ok, message = check(arguments.gds, arguments.cell)
    except Exception as error:
        ok, message = False, f"guard ring: FAIL, the check stopped on {type(error).__name__}: {error}"
    print(message)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
