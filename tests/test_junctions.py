"""Junction area tests"""

import re

import pytest

from pegpump import catalogue


def terminals(cell):
    """Junction area and perimeter on each net of a diode's SPICE view, summed over fingers."""
    totals = {}
    for line in cell.subckt().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        drain, source = words[1], words[3]
        values = dict(re.findall(r"\b(ad|as|pd|ps)=([0-9.eE+-]+)", line))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            area_total, perimeter_total = totals.get(net, (0.0, 0.0))
            totals[net] = (area_total + float(values[area]), perimeter_total + float(values[perimeter]))
    return totals


@pytest.mark.parametrize("cell", [catalogue.PUMP_DIODE, catalogue.RIVAL_DIODE], ids=lambda cell: cell.name)
def test_junctions_by_hand(cell):
    totals = terminals(cell)
    print(f"{cell.name}: {totals}")

    # eight fingers of 25 um with diffusions of 0.29 um: five cathode strips and four anode strips
    strip_area = 0.29 * 25
    strip_perimeter = 2 * (0.29 + 25)
    assert totals["CATHODE"] == pytest.approx((5 * strip_area, 5 * strip_perimeter), rel=1e-6)
    assert totals["ANODE"] == pytest.approx((4 * strip_area, 4 * strip_perimeter), rel=1e-6)


def test_every_finger_has_junctions():
    for line in catalogue.PUMP_DIODE.subckt().splitlines():
        if line.startswith("X"):
            print(line)
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps"))
