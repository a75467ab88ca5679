"""Inverter, NOR, body-bias resistor and deep n-well ring"""

import re
from decimal import Decimal

import klayout.db as db
import pytest

from pegpump import catalogue
from pegpump.cells import BodyBias, Nor
from pegpump.checks.view_readback import read_lef
from pegpump.tech import sky130
from pegpump.units import um

# A NOR of more fingers and stacks at a longer gate, for the checks that every size must pass
LARGE_NOR = Nor(name="nor_large", nfet_width=8 * um, nfet_fingers=6, pfet_width=1 * um, pfet_fingers=3, length=0.5 * um)


def devices(cell):
    """The X lines of a cell's own subcircuit, as word lists."""
    return [line.split() for line in cell.subckt().splitlines() if line.startswith("X")]


def junction_totals(cell, prefix):
    """Summed junction area and perimeter on each net of one row's devices."""
    totals = {}
    for words in devices(cell):
        if not words[0].startswith(prefix):
            continue
        values = dict(re.findall(r"\b(ad|as|pd|ps)=([0-9.eE+-]+)", " ".join(words)))
        for net, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
            area_total, perimeter_total = totals.get(net, (0.0, 0.0))
            totals[net] = (area_total + float(values[area]), perimeter_total + float(values[perimeter]))
    return totals


@pytest.mark.parametrize(
    "cell, nfet_strips, pfet_strips",
    [
        (catalogue.INVERTER, {"VSS": 3, "OUT": 2}, {"VDD": 1, "OUT": 1}),
        (catalogue.LARGE_INVERTER, {"VSS": 5, "OUT": 5}, {"VDD": 2, "OUT": 2}),
        (catalogue.NOR, {"VSS": 3, "OUT": 2}, {"VDD": 1, "MID1": 1, "OUT": 1}),
        (LARGE_NOR, {"VSS": 7, "OUT": 6}, {"VDD": 2, "MID1": 1, "MID2": 1, "MID3": 1, "OUT": 2}),
    ],
    ids=lambda value: getattr(value, "name", ""),
)
def test_junctions_by_hand(cell, nfet_strips, pfet_strips):
    source_drain = sky130.THIN["source_drain"]
    for prefix, width_field, strips in (("XN", "nfet_width", nfet_strips), ("XP", "pfet_width", pfet_strips)):
        width = cell.um[width_field]
        totals = junction_totals(cell, prefix)
        print(f"{cell.name} {prefix}: {totals}")

        # count whole diffusion strips of the row on each net
        assert set(totals) == set(strips)
        for net, count in strips.items():
            expected = (count * source_drain * width, count * 2 * (source_drain + width))
            assert totals[net] == pytest.approx(expected, rel=1e-6)


def test_inverter_devices_and_bodies():
    cell = catalogue.INVERTER
    lines = devices(cell)
    print("\n".join(" ".join(words) for words in lines))
    nfets = [words for words in lines if words[5] == "sky130_fd_pr__nfet_01v8_lvt"]
    pfets = [words for words in lines if words[5] == "sky130_fd_pr__pfet_01v8_lvt"]
    assert len(nfets) == cell.nfet_fingers and len(pfets) == cell.pfet_fingers
    assert all(words[1:5] == ["OUT", "IN", "VSS", "PWELL"] for words in nfets)
    assert all(words[1:5] == ["OUT", "IN", "VDD", "NWELL"] for words in pfets)
    assert all("m=" not in " ".join(words) for words in lines)


@pytest.mark.parametrize("cell", [catalogue.NOR, LARGE_NOR], ids=lambda cell: cell.name)
def test_nor_devices_and_bodies(cell):
    lines = devices(cell)
    print("\n".join(" ".join(words) for words in lines))
    nfets = [words for words in lines if words[5] == "sky130_fd_pr__nfet_01v8_lvt"]
    pfets = [words for words in lines if words[5] == "sky130_fd_pr__pfet_01v8_lvt"]
    assert len(lines) == len(nfets) + len(pfets)
    assert all("m=" not in " ".join(words) for words in lines)

    # each input drives nfet_fingers nFETs from OUT to VSS
    for port in ("A", "B"):
        assert [words[1:5] for words in nfets].count(["OUT", port, "VSS", "PWELL"]) == cell.nfet_fingers
    assert len(nfets) == 2 * cell.nfet_fingers
    assert all(words[6] == f"w={cell.um['nfet_width']:g}" for words in nfets)

    # each stack runs from VDD through gate A and its middle net, then through gate B to OUT
    assert len(pfets) == 2 * cell.pfet_fingers
    assert all(words[4] == "NWELL" and words[6] == f"w={cell.um['pfet_width']:g}" for words in pfets)
    for stack in range(1, cell.pfet_fingers + 1):
        middle = f"MID{stack}"
        touching = [words[1:4] for words in pfets if middle in (words[1], words[3])]
        print(f"{cell.name} stack {stack}: {touching}")
        assert touching == [[middle, "A", "VDD"], ["OUT", "B", middle]] or touching == [["OUT", "B", middle], [middle, "A", "VDD"]]


@pytest.mark.parametrize("cell", [catalogue.NOR, LARGE_NOR], ids=lambda cell: cell.name)
def test_nor_pins_are_labels_and_lef(cell, tmp_path):
    library = db.Layout()
    library.dbu = 0.001
    top = cell.layout(library)
    lef = tmp_path / f"{cell.name}.lef"
    lef.write_text(cell.lef())
    macro = read_lef(lef)
    pins = cell.pins()
    print(f"{cell.name}: pins {pins}")
    assert list(pins) == list(cell.ports)

    # each port's LEF pin is its box from pins(), on its metal
    for port, (metal, box) in pins.items():
        drawn = tuple(Decimal(f"{value:.3f}") for value in box)
        assert macro.pins[port] == [(sky130.LEF_LAYERS[metal], drawn)]

    # each label lies on its own box
    for port, (metal, box) in pins.items():
        texts = top.shapes(library.layer(*sky130.LAYERS[f"{metal}_pin"])).each(db.Shapes.STexts)
        found = [shape.text_pos for shape in texts if shape.text_string == port]
        assert len(found) == 1
        position = found[0]
        assert db.Box(*(round(value / library.dbu) for value in box)).contains(position)

    # the outline is the macro's size, and the inputs reach its left and right edges
    left, bottom, right, top_edge = cell.outline()
    assert macro.size == (Decimal(f"{right - left:.3f}"), Decimal(f"{top_edge - bottom:.3f}"))
    assert macro.origin == (Decimal(f"{-left:.3f}"), Decimal(f"{-bottom:.3f}"))
    (_, a_bus), (_, b_bus) = pins["A"], pins["B"]
    assert a_bus[0] == left and b_bus[2] == right
    assert a_bus[3] < b_bus[1]


def test_body_bias_chain():
    cell = catalogue.BODY_BIAS
    lines = devices(cell)
    print("\n".join(" ".join(words) for words in lines))

    # follow the chain from SUPPLY to PWELL through every segment once
    assert len(lines) == cell.segments
    net = "SUPPLY"
    for words in lines:
        assert words[1] == net and words[3] == "VSS"
        assert words[4] == "sky130_fd_pr__res_xhigh_po_0p35"
        net = words[2]
    assert net == "PWELL"

    # hold the model length to the body and the marker's reach into both heads
    assert all(words[5] == f"l={cell.um['length'] + 2 * 0.08:g}" for words in lines)


@pytest.mark.parametrize("segments, end", [(1, "top"), (2, "bottom"), (3, "top")])
def test_body_bias_free_end(segments, end):
    cell = BodyBias(name="resistor", width=0.35 * um, length=10 * um, segments=segments)
    _, pwell = cell.ends()
    print(f"{segments} segments: PWELL head at {pwell}")
    assert (pwell[1] > 0) == (end == "top")


def test_dnw_ring_well_overlaps(views):
    _, gds, _ = views["dnw_ring"]
    library = db.Layout()
    library.read(str(gds))
    top = library.cell("dnw_ring")
    dbu = library.dbu

    # measure the n-well ring's reach past the deep n-well on each side
    def region(name):
        return db.Region(top.begin_shapes_rec(library.layer(*sky130.LAYERS[name]))).merged()

    nwell, dnwell = region("nwell"), region("dnwell")
    ring = next(polygon for polygon in nwell.each() if polygon.holes() == 1)
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    outer, deep = ring.bbox(), dnwell.bbox()
    inside = min(hole.left - deep.left, deep.right - hole.right, hole.bottom - deep.bottom, deep.top - hole.top) * dbu
    outside = min(deep.left - outer.left, outer.right - deep.right, deep.bottom - outer.bottom, outer.top - deep.top) * dbu
    print(f"dnw_ring: deep n-well {inside:.3f} um under the ring past its hole, ring {outside:.3f} um past the deep n-well")
    assert inside >= sky130.WELL["dnwell_under_nwell"]
    assert outside >= sky130.WELL["nwell_past_dnwell"]
