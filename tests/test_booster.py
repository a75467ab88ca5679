"""Booster and clock drive cells"""

import dataclasses

import klayout.db as db
import pytest

from pegpump import catalogue
from pegpump.cells import Booster, ClockDrive
from test_clock_chain import instances, transistors

BOOSTER = catalogue.BOOSTER
DRIVE = catalogue.DRIVE


def test_drive_nets():
    gates = instances(DRIVE)
    print("\n".join(f"{name}: {nets}" for name, nets in gates.items()))

    # check the loop through the latch and each phase's buffer
    assert gates["Xring"]["IN"] == gates["Xnonoverlap"]["PHASE2"] == gates["Xbuffer2"]["IN"]
    assert gates["Xring"]["OUT"] == gates["Xnonoverlap"]["IN"]
    assert gates["Xnonoverlap"]["PHASE1"] == gates["Xbuffer1"]["IN"]
    assert (gates["Xbuffer1"]["OUT"], gates["Xbuffer2"]["OUT"]) == ("CLK1", "CLK2")

    # check one p-well feed and one supply for every row
    assert {nets["PWELL"] for nets in gates.values()} == {"PWELL"}
    assert gates["Xbias"]["SUPPLY"] == "VIN"
    assert {nets["VDD"] for name, nets in gates.items() if name != "Xbias"} == {"VIN"}


def test_booster_nets():
    gates = instances(BOOSTER)
    print("\n".join(f"{name}: {nets}" for name, nets in gates.items()))
    assert gates["Xpump"] == {"IN": "VIN", "CLK1": "CLK1", "CLK2": "CLK2", "OUT": "VOUT", "VSS": "VSS"}
    assert gates["Xdrive"] == {"CLK1": "CLK1", "CLK2": "CLK2", "VIN": "VIN", "VSS": "VSS"}

    # count the schematic's transistors against the parts'
    parts = [catalogue.PUMP, catalogue.CHAIN_BIAS, catalogue.RING_OSCILLATOR, catalogue.NONOVERLAP, catalogue.BUFFER, catalogue.BUFFER]
    total = sum(len(transistors(part)) for part in parts)
    print(f"booster: {len(transistors(BOOSTER))} devices, parts {total}")
    assert len(transistors(BOOSTER)) == total


@pytest.mark.parametrize(
    "cls, fields, reason",
    [
        (ClockDrive, dict(name="drive", bias=catalogue.RING_OSCILLATOR, ring=catalogue.RING_OSCILLATOR, nonoverlap=catalogue.NONOVERLAP, buffer=catalogue.BUFFER), "bias:"),
        (ClockDrive, dict(name="drive", bias=catalogue.CHAIN_BIAS, ring=catalogue.RING_OSCILLATOR, nonoverlap=catalogue.NONOVERLAP, buffer=catalogue.BUFFER, kit="nokit"), "nokit"),
        (Booster, dict(name="booster", drive=catalogue.BUFFER, pump=catalogue.PUMP), "drive: ports"),
        (Booster, dict(name="booster", drive=DRIVE, pump=catalogue.STAGE), "pump:"),
    ],
)
def test_bad_field(cls, fields, reason):
    with pytest.raises(ValueError, match=reason) as error:
        cls(**fields)
    print(f"{cls.__name__}: refused, {error.value}")


def boxes(layout, cell, layer):
    """The merged region of a layer over a cell and all below it."""
    index = layout.find_layer(*catalogue.PUMP.tech.LAYERS[layer])
    return db.Region(cell.begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def drawn():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, BOOSTER.layout(layout)


@pytest.mark.parametrize("port", ["CLK1", "CLK2"])
def test_clock_reaches_its_bus(drawn, port):
    layout, cell = drawn

    # expect one piece of met2 from the pump's bus up to the riser under the drive's stub
    phase = int(port[-1])
    bus = catalogue.PUMP.clock_bus(phase)
    _, stub = BOOSTER.drive_pin(port)
    metal = boxes(layout, cell, "met2")
    probe = db.Region(db.Box(*(round(value * 1000) for value in (bus[0], 0.0, bus[2], stub[3]))))
    pieces = metal & probe
    print(f"{port}: met2 over its bus and riser in {pieces.count()} piece")
    assert pieces.count() == 1
    assert pieces.bbox().top == round(stub[3] * 1000) and pieces.bbox().bottom == 0


def test_ports_at_the_edges(drawn):
    layout, cell = drawn
    left, bottom, right, top = BOOSTER.outline()
    pins = BOOSTER.pins()
    print(f"booster outline {left}, {bottom}, {right}, {top}: {pins}")

    # expect VOUT at the foot and VIN and VSS between the pump and the drive
    assert pins["VOUT"][1][1] == bottom
    pump_top = catalogue.PUMP.outline()[3]
    _, foot = BOOSTER.drive_pin("VIN")
    for port in ("VIN", "VSS"):
        assert pins[port][1][1] == pump_top and pins[port][1][3] == foot[1]


def test_drive_exchanges_without_moving_the_pump():
    drive = dataclasses.replace(DRIVE, name="drive_shorter", buffer=dataclasses.replace(catalogue.BUFFER, name="buffer_shorter", inverters=catalogue.BUFFER.inverters[:6], copies=catalogue.BUFFER.copies[:6]))
    other = dataclasses.replace(BOOSTER, name="booster_other", drive=drive)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = other.layout(layout)

    # find the pump at the same place in both boosters
    placed = [instance.trans.disp for instance in cell.each_inst() if instance.cell.name == catalogue.PUMP.name]
    print(f"pump placed at {placed} under a drive of {len(drive.buffer.inverters)} stages")
    assert placed == [db.Vector(0, 0)]
