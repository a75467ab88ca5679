"""View read-back check tests"""

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

import check_runs

from pegpump import catalogue
from pegpump.checks.view_readback import check, main
from pegpump.tech import sky130

STAGE = catalogue.STAGE


def run(build):
    """Run the whole check on a build folder; returns its exit code and its lines."""
    return check_runs.run(main, build)


def fails(build, cell, reason):
    """Check that a cell fails for a reason, both on its own and in the whole check."""
    check_runs.fails("check-views", check, main, build, cell, reason)


def edit_lef(build, old, new, count=1):
    """Replace text in the stage's LEF view."""
    path = build / "lef" / f"{STAGE.name}.lef"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def test_clean_catalogue_passes(build):
    for cell in catalogue.CELLS:
        assert check(cell, build) == []
    code, lines = run(build)
    assert code == 0
    assert lines == [f"check-views: {cell.name}: PASS" for cell in catalogue.CELLS] + [f"check-views: PASS, all {len(catalogue.CELLS)} cells"]

    # run it as a command too
    print("running python -m pegpump.checks.view_readback on the clean views")
    environment = dict(os.environ, PYTHONPATH=os.getcwd())
    done = subprocess.run([sys.executable, "-m", "pegpump.checks.view_readback", "--build", str(build)], capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr)
    assert done.returncode == 0 and done.stdout.strip().splitlines()[-1].startswith("check-views: PASS")


def test_label_removed_from_gds(build):
    print("the TOP label is removed from the stage's GDS")
    path = build / "gds" / f"{STAGE.name}.gds"
    library = db.Layout()
    library.read(str(path))
    shapes = library.cell(STAGE.name).shapes(library.layer(*sky130.LAYERS["met4_pin"]))
    texts = [shape for shape in shapes.each(db.Shapes.STexts) if shape.text_string == "TOP"]
    assert len(texts) == 1
    shapes.erase(texts[0])
    library.write(str(path))
    fails(build, STAGE, "port TOP has no label")


def test_pin_removed_from_lef(build):
    print("PIN BOTTOM is removed from the stage's LEF")
    path = build / "lef" / f"{STAGE.name}.lef"
    lines = path.read_text().splitlines(keepends=True)
    start, end = lines.index("  PIN BOTTOM\n"), lines.index("  END BOTTOM\n")
    path.write_text("".join(lines[:start] + lines[end + 1:]))
    fails(build, STAGE, "port BOTTOM has no LEF pin")


def test_pin_on_wrong_metal(build):
    print("PIN TOP is moved from met4 to met3 in the stage's LEF")
    edit_lef(build, "  PIN TOP\n    DIRECTION INOUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met4 ;", "  PIN TOP\n    DIRECTION INOUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met3 ;")
    fails(build, STAGE, "label TOP is on met4 but its LEF pin on met3")


@pytest.mark.parametrize("side, step", [("width", 1), ("width", -1), ("height", 1), ("height", -1)], ids=["wider", "narrower", "taller", "shorter"])
def test_size_one_step_off(build, side, step):
    path = build / "lef" / f"{STAGE.name}.lef"
    lines = path.read_text().splitlines(keepends=True)
    index = next(index for index, line in enumerate(lines) if line.startswith("  SIZE "))
    width, height = float(lines[index].split()[1]), float(lines[index].split()[3])

    # move one side by one grid step
    if side == "width":
        width += step * sky130.GRID
    else:
        height += step * sky130.GRID
    lines[index] = f"  SIZE {width:.3f} BY {height:.3f} ;\n"
    print(f"the stage's SIZE becomes {width:.3f} BY {height:.3f}")
    path.write_text("".join(lines))
    fails(build, STAGE, f"SIZE {side}")


@pytest.mark.parametrize("view, folder, suffix", [("GDS", "gds", "gds"), ("LEF", "lef", "lef"), ("SPICE", "spice", "spice")], ids=["gds", "lef", "spice"])
def test_missing_view(build, view, folder, suffix):
    print(f"the stage's {view} view is deleted")
    (build / folder / f"{STAGE.name}.{suffix}").unlink()
    fails(build, STAGE, "no file at")


def test_unreadable_gds(build):
    print("the stage's GDS is overwritten with garbage bytes")
    (build / "gds" / f"{STAGE.name}.gds").write_bytes(bytes(range(256)) * 8)
    fails(build, STAGE, "is not a GDS file")


def test_gds_without_cell(build):
    print("the stage's GDS holds the tap ring instead")
    shutil.copy(build / "gds" / f"{catalogue.RING.name}.gds", build / "gds" / f"{STAGE.name}.gds")
    fails(build, STAGE, f"no cell named {STAGE.name}")


def test_spice_without_cell(build):
    print("the stage's SPICE view names another subcircuit")
    path = build / "spice" / f"{STAGE.name}.spice"
    path.write_text(path.read_text().replace(f".subckt {STAGE.name} ", ".subckt other "))
    fails(build, STAGE, f"0 .subckt lines of {STAGE.name}")


@pytest.mark.parametrize(
    "old, new",
    [
        ("RECT 0.000 0.000 204.680 24.850 ;", "RECT 0.000 0.000 204.680 ;"),
        ("RECT 0.000 0.000 204.680 24.850 ;", "RECT 0.000 0.000 2O4.680 24.850 ;"),
        ("    DIRECTION INOUT ;", "    DIRECTION INOUT"),
        ("  CLASS BLOCK ;", "  CLASS BLOCK ;\n  PROPERTY height 1 ;"),
        ("END LIBRARY", ""),
    ],
    ids=["short_rect", "letter_in_number", "no_semicolon", "unknown_statement", "cut_short"],
)
def test_garbled_lef(build, old, new):
    print(f"the stage's LEF line {old!r} becomes {new!r}")
    edit_lef(build, old, new)
    fails(build, STAGE, f"{STAGE.name}.lef")
