"""Stage capacitance"""

import re

import pytest

from pegpump import catalogue
from pegpump.tech import sky130
from pegpump.units import fF, um

STAGE = catalogue.STAGE


def hand(area, edge):
    """The stage's capacitance from a corner's area term (fF/um2) and edge term (um)."""
    unit = area * fF / um**2 * (STAGE.unit_width + edge * um) * (STAGE.unit_length + edge * um)
    return STAGE.rows * STAGE.columns * unit


@pytest.mark.parametrize("corner, area, edge", [("tt", 2.0, 0.15), ("low", 1.78, 0.055)])
def test_stage_capacitance(corner, area, edge):
    # ask for tt through the default corner
    reported = catalogue.PUMP.stage_capacitance() if corner == "tt" else catalogue.PUMP.stage_capacitance(corner)
    expected = hand(area, edge)
    print(f"stage at {corner}: reported {reported.to(fF):.4f}, by hand {expected.to(fF):.4f}")
    assert reported.to(fF).magnitude == pytest.approx(expected.to(fF).magnitude, rel=1e-3)


def test_unknown_corner():
    print("stage at corner nocorner is refused")
    with pytest.raises(ValueError, match="^corner:"):
        catalogue.PUMP.stage_capacitance("nocorner")


def test_stage_spice_units(views):
    spice, _, _ = views[STAGE.name]
    lines = spice.read_text().splitlines()

    # take the body of the stage's own .subckt
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", STAGE.name])
    end = next(index for index in range(start, len(lines)) if lines[index].strip().lower() == ".ends")
    model = sky130.DEVICES["cap_mim_m3_1"].model
    instances = [line.split() for line in lines[start + 1:end] if line.upper().startswith("X")]
    print(f"{STAGE.name}: {len(instances)} instances of {model}")
    assert len(instances) == STAGE.rows * STAGE.columns

    # read w and l of each instance
    for words in instances:
        assert model in words
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        assert float(parameters["w"]) == pytest.approx(STAGE.unit_width.to(um).magnitude)
        assert float(parameters["l"]) == pytest.approx(STAGE.unit_length.to(um).magnitude)


@pytest.mark.parametrize("cell", catalogue.CELLS, ids=lambda cell: cell.name)
def test_no_multiplier(cell, views):
    spice, _, _ = views[cell.name]
    text = spice.read_text()
    assert ".subckt" in text
    print(f"{cell.name}: no m= in {spice.name}")
    for line in text.splitlines():
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), f"{spice.name} uses m=: {line}"
