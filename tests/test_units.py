"""Unit rules of cell fields"""

import math

import pytest

from pegpump.cells import BodyBias, DnwRing, Inverter, MimArray, NativeDiode, Nor, TapRing
from pegpump.tech import sky130
from pegpump.units import registry, um

GRID = sky130.GRID

# Sizes that every rule below leaves alone
DIODE = {"name": "diode", "width": 1 * um, "length": 1 * um, "fingers": 2, "device": "nfet_05v0_nvt"}
DIODE_03V3 = {**DIODE, "length": 0.5 * um, "device": "nfet_03v3_nvt"}
ARRAY = {"name": "array", "unit_width": 10 * um, "unit_length": 10 * um, "rows": 1, "columns": 2}
INVERTER = {"name": "inverter", "nfet_width": 2 * um, "nfet_fingers": 2, "pfet_width": 1 * um, "pfet_fingers": 1, "length": 0.35 * um}
NOR = {"name": "nor", "nfet_width": 2 * um, "nfet_fingers": 1, "pfet_width": 1 * um, "pfet_fingers": 1, "length": 0.35 * um}
RESISTOR = {"name": "resistor", "width": 0.35 * um, "length": 10 * um, "segments": 2}
RING = {"name": "ring", "inner_width": 5 * um, "inner_height": 5 * um}

# Fields that a device's range limits, and the side of the range
RANGES = [
    (NativeDiode, DIODE, "nfet_05v0_nvt", "length", "length"),
    (NativeDiode, DIODE, "nfet_05v0_nvt", "width", "width"),
    (NativeDiode, DIODE_03V3, "nfet_03v3_nvt", "length", "length"),
    (NativeDiode, DIODE_03V3, "nfet_03v3_nvt", "width", "width"),
    (MimArray, ARRAY, "cap_mim_m3_1", "unit_length", "length"),
    (MimArray, ARRAY, "cap_mim_m3_1", "unit_width", "width"),
    (Inverter, INVERTER, "nfet_01v8_lvt", "length", "length"),
    (Inverter, INVERTER, "nfet_01v8_lvt", "nfet_width", "width"),
    (Inverter, INVERTER, "pfet_01v8_lvt", "pfet_width", "width"),
    (Nor, NOR, "nfet_01v8_lvt", "length", "length"),
    (Nor, NOR, "nfet_01v8_lvt", "nfet_width", "width"),
    (Nor, NOR, "pfet_01v8_lvt", "pfet_width", "width"),
    (BodyBias, RESISTOR, "res_xhigh_po", "length", "length"),
    (BodyBias, RESISTOR, "res_xhigh_po", "width", "width"),
]
RANGE_IDS = [f"{device}-{field}" for _, _, device, field, _ in RANGES]


def limits(device, side):
    """The lowest and highest on-grid sizes of a device's range, in grid steps.

    A kit limit that lies off the grid, such as the 0.908 um longest gate of nfet_03v3_nvt, can't be
    drawn, so the limit moves inward to the nearest grid point.
    """
    entry = sky130.DEVICES[device]
    low, high = getattr(entry, f"{side}_min"), getattr(entry, f"{side}_max")
    return math.ceil(low / GRID - 1e-6), math.floor(high / GRID + 1e-6)


def make(cls, base, **changes):
    return cls(**{**base, **changes})


@pytest.mark.parametrize("cls, base, device, field, side", RANGES, ids=RANGE_IDS)
def test_range_limits_pass(cls, base, device, field, side):
    for steps in limits(device, side):
        value = round(steps * GRID, 6) * um
        print(f"{cls.__name__} {device} {field} = {value} at its limit")
        cell = make(cls, base, **{field: value})
        assert cell.um[field] == pytest.approx(steps * GRID)


@pytest.mark.parametrize("cls, base, device, field, side", RANGES, ids=RANGE_IDS)
def test_range_one_step_past_fails(cls, base, device, field, side):
    low, high = limits(device, side)
    for steps in (low - 1, high + 1):
        value = round(steps * GRID, 6) * um
        print(f"{cls.__name__} {device} {field} = {value} one grid step past its limit")
        with pytest.raises(ValueError) as error:
            make(cls, base, **{field: value})
        assert str(error.value).startswith(f"{field}:")
        assert "outside" in str(error.value)


@pytest.mark.parametrize(
    "cls, base, field, value",
    [
        (NativeDiode, DIODE, "length", 0.9),
        (NativeDiode, DIODE, "width", 1 * registry.ohm),
        (NativeDiode, DIODE, "length", 1 * registry.second),
        (NativeDiode, DIODE, "length", 0.9025 * um),
        (NativeDiode, DIODE, "fingers", 0),
        (NativeDiode, DIODE, "fingers", 2.0),
        (NativeDiode, DIODE, "fingers", True),
        (NativeDiode, DIODE, "device", "nfet_01v8"),
        (NativeDiode, DIODE, "device", "cap_mim_m3_1"),
        (NativeDiode, DIODE, "kit", "nokit"),
        (MimArray, ARRAY, "unit_width", 10.0),
        (MimArray, ARRAY, "unit_length", 10 * registry.ohm),
        (MimArray, ARRAY, "unit_width", 10.0025 * um),
        (MimArray, ARRAY, "rows", 0),
        (MimArray, ARRAY, "columns", 0),
        (MimArray, ARRAY, "kit", "nokit"),
        (Inverter, INVERTER, "length", 0.35),
        (Inverter, INVERTER, "nfet_fingers", 0),
        (Inverter, INVERTER, "pfet_width", 1.0025 * um),
        (Inverter, INVERTER, "kit", "nokit"),
        (Nor, NOR, "nfet_width", 2),
        (Nor, NOR, "nfet_fingers", 0),
        (Nor, NOR, "pfet_fingers", 1.5),
        (Nor, NOR, "length", 0.3525 * um),
        (Nor, NOR, "kit", "nokit"),
        (BodyBias, RESISTOR, "width", 0.5 * um),
        (BodyBias, RESISTOR, "width", 0.7 * um),
        (BodyBias, RESISTOR, "segments", 0),
        (BodyBias, RESISTOR, "length", 10),
        (TapRing, RING, "implant", "x"),
        (TapRing, RING, "inner_width", 0.25 * um),
        (DnwRing, RING, "inner_height", 0.25 * um),
        (DnwRing, RING, "kit", "nokit"),
    ],
)
def test_bad_field_named(cls, base, field, value):
    print(f"{cls.__name__} {field} = {value!r} is refused")
    with pytest.raises(ValueError) as error:
        make(cls, base, **{field: value})
    assert str(error.value).startswith(f"{field}:")
