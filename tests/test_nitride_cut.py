"""Nitride cut check tests"""

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

import check_runs
from check_runs import layer, spoil

from pegpump import catalogue
from pegpump.cells import Inverter
from pegpump.checks import nitride_cut
from pegpump.checks.nitride_cut import check, check_layout, main
from pegpump.units import um

INVERTER = catalogue.INVERTER

# The inverter's first gate and its nFET contact by hand: the gate starts one source or drain, 0.29 um,
# from the diffusion's edge, and the 0.17 um contact sits in the middle of its 0.35 um. The contact row
# stands the 0.19 um of licon.14 above the 5 um diffusion.
GATE_LEFT = 0.29
CONTACT_LEFT = GATE_LEFT + (0.35 - 0.17) / 2
CONTACT_BOTTOM = 5 + 0.19


def run(build):
    """Run the whole check on a build folder; returns its exit code and its lines."""
    return check_runs.run(main, build)


def fails(build, cell, reason):
    """Check that a cell fails for a reason, both on its own and in the whole check."""
    check_runs.fails("check-nitride", check, main, build, cell, reason)


def move_npc_edge(side, microns):
    """A change that moves one edge of the inverter's one NPC box outwards by some um, or inwards when negative."""

    def change(layout, top):
        shapes = top.shapes(layer(layout, "npc"))
        boxes = [shape.box for shape in shapes.each()]
        assert len(boxes) == 1
        step = round(microns / layout.dbu)
        box = boxes[0]
        left, bottom, right, top_edge = box.left, box.bottom, box.right, box.top
        if side == "left":
            left -= step
        elif side == "bottom":
            bottom -= step
        shapes.clear()
        shapes.insert(db.Box(left, bottom, right, top_edge))

    return change


@pytest.mark.parametrize("order", [1, -1])
def test_places_start_at_the_lower_left(order):
    print(f"four boxes in {'rising' if order > 0 else 'falling'} order, one at (0.1, 0.1) um lowest and leftmost")
    corners = [(100, 100), (100, 500), (400, 100), (900, 900)][::order]
    region = db.Region()
    for x, y in corners:
        region.insert(db.Box(x - 50, y - 50, x + 50, y + 50))
    text = nitride_cut.places(region, 0.001)
    print("places:", text)
    assert text == "(0.100, 0.100), (0.100, 0.500), (0.400, 0.100) and 1 more"


def test_clean_catalogue_passes(build):
    for cell in catalogue.CELLS:
        assert check(cell, build) == [], cell.name
    code, lines = run(build)
    assert code == 0
    assert lines == [f"check-nitride: {cell.name}: PASS" for cell in catalogue.CELLS] + [
        f"check-nitride: PASS, all {len(catalogue.CELLS)} cells"
    ]

    # run it as a command too
    print("running python -m pegpump.checks.nitride_cut on the clean views")
    environment = dict(os.environ, PYTHONPATH=os.getcwd())
    done = subprocess.run([sys.executable, "-m", "pegpump.checks.nitride_cut", "--build", str(build)], capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr)
    assert done.returncode == 0 and done.stdout.strip().splitlines()[-1].startswith("check-nitride: PASS")


def test_clean_inverter_sits_on_both_limits(build):
    print("the inverter's NPC box, set against the outer contact and the nFET's gates by hand")
    layout = db.Layout()
    layout.read(str(build / "gds" / f"{INVERTER.name}.gds"))
    top = layout.cell(INVERTER.name)
    boxes = [shape.box.to_dtype(layout.dbu) for shape in top.shapes(layer(layout, "npc")).each()]
    assert len(boxes) == 1
    print(f"NPC left {boxes[0].left:.3f} um, bottom {boxes[0].bottom:.3f} um")

    # keep 0.1 um past the first contact and 0.09 um above the nFET's gates
    assert boxes[0].left == pytest.approx(CONTACT_LEFT - 0.1, abs=1e-6)
    assert boxes[0].bottom == pytest.approx(5 + 0.09, abs=1e-6)


def test_enclosure_just_short_fails(build):
    print("the inverter's NPC left edge moves 5 nm in, leaving 0.095 um past its first contacts")
    spoil(build, INVERTER, move_npc_edge("left", -0.005))

    # name the first gate's two contacts, at their centres by hand
    centre = CONTACT_LEFT + 0.085
    fails(build, INVERTER, "licon.15: 2 poly contacts enclosed by less than 0.1 um of NPC")
    reasons = check(INVERTER, build)
    print("reasons:", reasons)
    assert f"({centre:.3f}, {CONTACT_BOTTOM + 0.085:.3f})" in reasons[0]


def test_enclosure_past_the_rule_passes(build):
    print("the inverter's NPC left edge moves 5 nm out, leaving 0.105 um past its first contacts")
    spoil(build, INVERTER, move_npc_edge("left", 0.005))
    assert check(INVERTER, build) == []


def test_gate_spacing_just_short_fails(build):
    print("the inverter's NPC bottom edge moves 5 nm down, 0.085 um above the nFET's four gates")
    spoil(build, INVERTER, move_npc_edge("bottom", 0.005))
    fails(build, INVERTER, "npc.4: 4 gates lie less than 0.09 um from NPC")


def test_npc_over_a_gate_fails(build):
    print("an NPC box is drawn over the middle of the inverter's first nFET gate")

    def change(layout, top):
        box = db.DBox(GATE_LEFT - 0.1, 2.0, GATE_LEFT + 0.45, 2.5).to_itype(layout.dbu)
        top.shapes(layer(layout, "npc")).insert(box)

    spoil(build, INVERTER, change)
    fails(build, INVERTER, "npc.4: NPC covers 1 pieces of gate")


def test_missing_npc_fails(build):
    print("the NOR loses its NPC")

    def change(layout, top):
        top.shapes(layer(layout, "npc")).clear()

    spoil(build, catalogue.NOR, change)
    fails(build, catalogue.NOR, "licon.18: 6 poly contacts not wholly inside NPC")


def test_gates_without_contacts_fail(build):
    print("the inverter loses every licon that lands on poly")

    def change(layout, top):
        poly = db.Region(top.shapes(layer(layout, "poly")))
        shapes = top.shapes(layer(layout, "licon"))
        doomed = [shape for shape in shapes.each() if not (poly & db.Region(shape.box)).is_empty()]
        assert len(doomed) == 5
        for shape in doomed:
            shapes.erase(shape)

    spoil(build, INVERTER, change)
    fails(build, INVERTER, "the cell has gates but no poly contact")


@pytest.mark.parametrize("length", [0.35, 0.355, 0.36, 0.5, 0.9])
def test_inverter_of_any_length_passes(length):
    print(f"an inverter of gate length {length} um is drawn and checked")
    inverter = Inverter(name="probe", nfet_width=1 * um, nfet_fingers=2, pfet_width=1 * um, pfet_fingers=3, length=length * um)
    layout = db.Layout()
    layout.dbu = 0.001
    top = inverter.layout(layout)
    assert check_layout(layout, top) == []


def test_missing_gds_fails(build):
    print("the inverter's GDS is deleted")
    (build / "gds" / f"{INVERTER.name}.gds").unlink()
    fails(build, INVERTER, "no file at")


def test_garbage_gds_fails(build):
    path = build / "gds" / f"{INVERTER.name}.gds"
    print("the inverter's GDS is replaced by random bytes")
    path.write_bytes(os.urandom(512))
    fails(build, INVERTER, "is not a GDS file")

    print("the inverter's GDS is replaced by a GDS header and random bytes")
    path.write_bytes(b"\x00\x06\x00\x02" + os.urandom(512))
    fails(build, INVERTER, "can't read")


def test_wrong_cell_fails(build):
    print("the inverter's GDS is replaced by the NOR's")
    shutil.copy(build / "gds" / f"{catalogue.NOR.name}.gds", build / "gds" / f"{INVERTER.name}.gds")
    fails(build, INVERTER, "no cell named inverter")


def test_crash_fails(build, monkeypatch):
    print("the layer reader raises on every cell")

    def crash(cell, layout, name):
        raise RuntimeError("reader broke")

    monkeypatch.setattr(nitride_cut, "shapes", crash)
    code, lines = run(build)
    assert code == 1
    assert all("the check stopped on RuntimeError: reader broke" in line for line in lines[:-1])
    assert lines[-1].startswith(f"check-nitride: FAIL, {len(catalogue.CELLS)} of {len(catalogue.CELLS)} cells")
