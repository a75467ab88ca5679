"""Guard ring check tests"""

import os
import subprocess
import sys

import klayout.db as db

from pegpump import catalogue
from pegpump.checks.guard_ring import check
from pegpump.tech.sky130 import LAYERS


def write(path, boxes, name="top"):
    """Write a one-cell GDS of (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *edges in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*edges))
    layout.write(str(path))
    return path


def ring(left, bottom, right, top, width=0.3, gap=False):
    """Boxes of a p+ tap ring around an inner box, with its top side cut when `gap` is set."""
    sides = [
        ("tap", left - width, bottom - width, left, top + width),
        ("tap", right, bottom - width, right + width, top + width),
        ("tap", left, bottom - width, right, bottom),
    ]
    middle = (left + right) / 2
    if gap:
        sides += [("tap", left, top, middle - 0.5, top + width), ("tap", middle + 0.5, top, right, top + width)]
    else:
        sides.append(("tap", left, top, right, top + width))
    return sides + [("psdm", left - width - 0.2, bottom - width - 0.2, right + width + 0.2, top + width + 0.2)]


def gate(x, y):
    """Diffusion crossed by poly at (x, y)."""
    return [("diff", x - 0.5, y - 1.0, x + 0.5, y + 1.0), ("poly", x - 0.2, y - 1.5, x + 0.2, y + 1.5)]


def plate(x, y):
    """A 2 um MIM top plate at (x, y)."""
    return [("capm", x, y, x + 2.0, y + 2.0)]


DEVICES = gate(2.0, 3.0) + gate(4.0, 3.0) + plate(6.0, 2.0)


def run(path, cell="top"):
    """Check a file through the command line; returns the exit code and output."""
    environment = dict(os.environ, PYTHONPATH=os.getcwd())
    done = subprocess.run([sys.executable, "-m", "pegpump.checks.guard_ring", str(path), cell], capture_output=True, text=True, env=environment)
    return done.returncode, done.stdout + done.stderr


def test_ring_encloses_all(tmp_path):
    path = write(tmp_path / "closed.gds", ring(0, 0, 10, 6) + DEVICES)
    ok, message = check(path, "top")
    print("closed ring:", message)
    assert ok and "3 devices" in message
    code, output = run(path)
    assert code == 0 and output.startswith("guard ring: PASS")


def test_open_ring_fails(tmp_path):
    ok, message = check(write(tmp_path / "open.gds", ring(0, 0, 10, 6, gap=True) + DEVICES), "top")
    print("open ring:", message)
    assert not ok and "open" in message


def test_no_ring_fails(tmp_path):
    ok, message = check(write(tmp_path / "bare.gds", DEVICES), "top")
    print("no ring:", message)
    assert not ok and "no p+ tap" in message


def test_device_outside_fails(tmp_path):
    ok, message = check(write(tmp_path / "stray.gds", ring(0, 0, 4, 6) + gate(2.0, 3.0) + plate(8.0, 2.0)), "top")
    print("device outside:", message)
    assert not ok and "1 outside" in message and "(9.000, 3.000)" in message


def test_per_device_rings_fail(tmp_path):
    boxes = ring(0, 0, 4, 6) + gate(2.0, 3.0) + ring(6, 0, 10, 6) + plate(7.0, 2.0)
    ok, message = check(write(tmp_path / "pair.gds", boxes), "top")
    print("per-device rings:", message)
    assert not ok and "1 outside" in message


def test_nested_rings_in_both_orders(tmp_path):
    outer, inner = ring(0, 0, 10, 6), ring(1, 1, 3, 5)
    for order, boxes in (("outer first", outer + inner), ("inner first", inner + outer)):
        ok, message = check(write(tmp_path / "nested.gds", boxes + DEVICES), "top")
        print(f"nested rings, {order}:", message)
        assert ok and "3 devices" in message


def test_unreadable_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(os.urandom(512))
    for path in (tmp_path / "missing.gds", garbled):
        code, output = run(path)
        print(f"{path.name}:", output.strip())
        assert code == 1 and output.startswith("guard ring: FAIL") and "Traceback" not in output


def test_missing_cell_fails(tmp_path):
    ok, message = check(write(tmp_path / "closed.gds", ring(0, 0, 10, 6) + DEVICES), "absent")
    print("missing cell:", message)
    assert not ok and "no cell named absent" in message


def test_no_devices_fails(tmp_path):
    ok, message = check(write(tmp_path / "empty.gds", ring(0, 0, 10, 6)), "top")
    print("no devices:", message)
    assert not ok and "no gates" in message


def test_pump(views, tmp_path):
    _, gds, _ = views[catalogue.PUMP.name]
    ok, message = check(gds, "dickson_pump")
    print("pump:", message)

    # count the devices by hand: every diode's fingers and every stage's units
    pump = catalogue.PUMP
    expected = (pump.stages + 1) * pump.diode.fingers + pump.stages * pump.capacitor.units
    assert ok and f"all {expected} devices" in message

    # remove the outer ring and check again
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("dickson_pump")
    outer = [instance for instance in top.each_inst() if instance.cell.name == "dickson_pump_ring"]
    assert len(outer) == 1
    outer[0].delete()
    stripped = tmp_path / "stripped.gds"
    layout.write(str(stripped))
    ok, message = check(stripped, "dickson_pump")
    print("pump without outer ring:", message)
    assert not ok
