"""Dimensioned cell fields"""

import dataclasses
import math
import numbers

import pint

registry = pint.UnitRegistry()
Quantity = registry.Quantity
um = registry.micrometer
nm = registry.nanometer
fF = registry.femtofarad
pF = registry.picofarad


def length(doc):
    """A length field, checked for unit, grid and the device's range."""
    return dataclasses.field(metadata={"dimension": "[length]", "grid": True, "doc": doc})


def count(doc, minimum=1):
    """A whole-number field of at least `minimum`."""
    return dataclasses.field(metadata={"count": minimum, "doc": doc})


def check_length(name, value, grid):
    """A length in um, or a ValueError naming the field."""
    if not isinstance(value, Quantity):
        raise ValueError(f"{name}: {value!r} is a bare number; give it with a unit, such as {value!r} * um")
    if not value.check("[length]"):
        raise ValueError(f"{name}: {value} is not a length")
    microns = value.to(um).magnitude
    steps = microns / grid
    if not math.isfinite(microns) or abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{name}: {value} is off the {grid * 1000:g} nm grid")
    return round(steps) * grid


def check_count(name, value, minimum):
    """A whole number of at least `minimum`, or a ValueError naming the field."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name}: {value!r} is not a whole number")
    if value < minimum:
        raise ValueError(f"{name}: {value} is below the least allowed, {minimum}")
    return int(value)


def check_range(name, microns, low, high, device):
    """A ValueError naming the field when a length lies outside the kit's range for a device."""
    if microns < low - 1e-9 or microns > high + 1e-9:
        raise ValueError(f"{name}: {microns:g} um is outside {low:g} um to {high:g} um of {device}")


def fields(cell, grid):
    """Each checked field of a dataclass as plain numbers: lengths in um, counts as int."""
    values = {}
    for field in dataclasses.fields(cell):
        value = getattr(cell, field.name)
        if "dimension" in field.metadata:
            values[field.name] = check_length(field.name, value, grid)
        elif "count" in field.metadata:
            values[field.name] = check_count(field.name, value, field.metadata["count"])
    return values
