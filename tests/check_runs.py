"""Helpers of the per-cell check tests"""

import io
from contextlib import redirect_stdout

import klayout.db as db

from pegpump.tech.sky130 import LAYERS


def run(main, build):
    """Run a check's whole command on a build folder; returns its exit code and its lines."""
    output = io.StringIO()
    with redirect_stdout(output):
        code = main(["--build", str(build)])
    lines = output.getvalue().splitlines()
    print("\n".join(lines))
    return code, lines


def fails(command, check, main, build, cell, reason):
    """Check that a cell fails for a reason, both on its own and in the whole command."""
    reasons = check(cell, build)
    assert any(reason in line for line in reasons), f"no reason holds {reason!r}"
    code, lines = run(main, build)
    assert code == 1
    assert any(line.startswith(f"{command}: {cell.name}: FAIL") for line in lines)
    assert lines[-1].startswith(f"{command}: FAIL")


def spoil(build, cell, change):
    """Change a cell's built GDS in place through change(layout, top)."""
    path = build / "gds" / f"{cell.name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell(cell.name))
    layout.write(str(path))


def layer(layout, name):
    """The layout's index of a named layer."""
    return layout.layer(*LAYERS[name])
