"""Lone guard ring check tests"""

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

import check_runs
from check_runs import layer, spoil

from pegpump import builder, catalogue
from pegpump.checks import lone_rings
from pegpump.checks.lone_rings import check, main

RING, N_RING, DNW_RING = catalogue.RING, catalogue.N_RING, catalogue.DNW_RING


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The clean GDS of every lone ring, built once."""
    out = tmp_path_factory.mktemp("rings")
    print(f"building the lone rings' views into {out}")
    for cell in lone_rings.rings():
        builder.build(cell, out)
    return out


@pytest.fixture
def build(clean, tmp_path):
    """A copy of the clean rings, for one test to spoil."""
    copy = tmp_path / "build"
    shutil.copytree(clean, copy)
    print(f"copied the clean rings to {copy}")
    return copy


def run(build):
    """Run the whole check on a build folder; returns its exit code and its lines."""
    return check_runs.run(main, build)


def fails(build, cell, reason):
    """Check that a cell fails for a reason, both on its own and in the whole check."""
    check_runs.fails("check-rings", check, main, build, cell, reason)


def box(layout, left, bottom, right, top):
    """A box in database units from edges in um."""
    return db.DBox(left, bottom, right, top).to_itype(layout.dbu)


def label(top, layout, text):
    """The position of a text on met1's pin purpose in the top cell."""
    found = [shape.text_pos for shape in top.shapes(layer(layout, "met1_pin")).each(db.Shapes.STexts) if shape.text_string == text]
    assert len(found) == 1
    return found[0]


def test_clean_rings_pass(build):
    for cell in lone_rings.rings():
        assert check(cell, build) == [], cell.name
    code, lines = run(build)
    total = len(lone_rings.rings())
    assert code == 0
    assert lines == [f"check-rings: {cell.name}: PASS" for cell in lone_rings.rings()] + [f"check-rings: PASS, all {total} rings"]

    # run it as a command too
    print("running python -m pegpump.checks.lone_rings on the clean rings")
    environment = dict(os.environ, PYTHONPATH=os.getcwd())
    done = subprocess.run([sys.executable, "-m", "pegpump.checks.lone_rings", "--build", str(build)], capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr)
    assert done.returncode == 0 and done.stdout.strip().splitlines()[-1] == f"check-rings: PASS, all {total} rings"


def test_catalogue_rings():
    names = [cell.name for cell in lone_rings.rings()]
    print("rings in the catalogue:", ", ".join(names))
    assert names == ["tap_ring", "tap_ring_n", "dnw_ring"]


def test_gap_in_tap_fails(build):
    print("a 1 um gap is cut across the top side of tap_ring's tap")

    def change(layout, top):
        _, _, _, outer_top = RING.outline()
        middle = RING.um["inner_width"] / 2
        index = layer(layout, "tap")
        tap = db.Region(top.shapes(index)) - db.Region(box(layout, middle - 0.5, RING.um["inner_height"] - 0.1, middle + 0.5, outer_top + 0.1))
        top.shapes(index).clear()
        top.shapes(index).insert(tap)

    spoil(build, RING, change)
    fails(build, RING, "the p+ tap of port VSS is open")


def test_licons_removed_on_one_side_fail(build):
    print("the licons of tap_ring_n's top side are removed")

    def change(layout, top):
        shapes = top.shapes(layer(layout, "licon"))
        doomed = []
        for shape in shapes.each():
            centre = shape.bbox().center().to_dtype(layout.dbu)
            if centre.y > N_RING.um["inner_height"] and 0 < centre.x < N_RING.um["inner_width"]:
                doomed.append(shape)
        assert doomed
        for shape in doomed:
            shapes.erase(shape)

    spoil(build, N_RING, change)
    fails(build, N_RING, "top side")


def test_dnw_and_pwell_shorted_fail(build):
    print("a met1 bridge joins dnw_ring's DNW and PWELL rings")

    def change(layout, top):
        dnw, pwell = label(top, layout, "DNW"), label(top, layout, "PWELL")
        top.shapes(layer(layout, "met1")).insert(db.Box(dnw.x - 100, dnw.y, pwell.x + 100, pwell.y))

    spoil(build, DNW_RING, change)
    fails(build, DNW_RING, "ports DNW and PWELL share one net")


def test_missing_label_fails(build):
    print("the PWELL label is removed from dnw_ring")

    def change(layout, top):
        shapes = top.shapes(layer(layout, "met1_pin"))
        shapes.erase(next(shape for shape in shapes.each(db.Shapes.STexts) if shape.text_string == "PWELL"))

    spoil(build, DNW_RING, change)
    fails(build, DNW_RING, "port PWELL has no label")


def test_extra_label_fails(build):
    print("a VIN label is added on tap_ring's met1")

    def change(layout, top):
        position = label(top, layout, "VSS")
        top.shapes(layer(layout, "met1_pin")).insert(db.Text("VIN", db.Trans(position)))

    spoil(build, RING, change)
    fails(build, RING, "label VIN on 68/16 is no port")


def test_swapped_implant_fails(build):
    print("tap_ring_n's nsdm is moved to psdm, so its ring is p+")

    def change(layout, top):
        layout.move_layer(layer(layout, "nsdm"), layer(layout, "psdm"))

    spoil(build, N_RING, change)
    fails(build, N_RING, "the net of port VDD holds no n+ tap, only p+ tap")


def test_uncovered_hole_fails(build):
    print("dnw_ring's deep n-well is shrunk by 1.5 um on each side, into the n-well ring's hole")

    def change(layout, top):
        index = layer(layout, "dnwell")
        shrunk = db.Region(top.shapes(index)).sized(-round(1.5 / layout.dbu))
        top.shapes(index).clear()
        top.shapes(index).insert(shrunk)

    spoil(build, DNW_RING, change)
    fails(build, DNW_RING, "the deep n-well leaves")


def test_missing_gds_fails(build):
    print("tap_ring's GDS is deleted")
    (build / "gds" / f"{RING.name}.gds").unlink()
    fails(build, RING, "no file at")


def test_garbage_gds_fails(build):
    path = build / "gds" / f"{DNW_RING.name}.gds"
    print("dnw_ring's GDS is replaced by random bytes")
    path.write_bytes(os.urandom(512))
    fails(build, DNW_RING, "is not a GDS file")

    print("dnw_ring's GDS is replaced by a GDS header and random bytes")
    path.write_bytes(b"\x00\x06\x00\x02" + os.urandom(512))
    fails(build, DNW_RING, "can't read")


def test_crash_fails(build, monkeypatch):
    print("the extraction raises on every cell")

    def crash(layout, top):
        raise RuntimeError("extraction broke")

    monkeypatch.setattr(lone_rings, "Extraction", crash)
    code, lines = run(build)
    assert code == 1
    assert all("the check stopped on RuntimeError: extraction broke" in line for line in lines[:-1])
    assert lines[-1] == f"check-rings: FAIL, {len(lines) - 1} of {len(lines) - 1} rings: " + ", ".join(cell.name for cell in lone_rings.rings())
