"""Runs of a per-cell check in tests"""

import io
from contextlib import redirect_stdout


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
