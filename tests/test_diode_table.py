"""Native diode table tests"""

from pathlib import Path

import numpy as np
import pytest

from pegpump import catalogue, corners, spice
from pegpump.models import diode_table

TABLES = Path(__file__).resolve().parents[1] / "views" / "characterisation"

# A second simulation of the diode at one point: the tabled drop and reverse bias applied, and the
# anode swept at a known rate through zero drop to give its capacitance from a transient. The sweep is
# fast and even about zero, so that the diode's own current stays small beside the charging current.
CHECK = """* Native diode at one point of its table
.include setup.spice
.include diode.spice
vcathode cathode 0 {cathode}
vanode anode 0 {cathode + drop}
xforward anode cathode 0 native_diode_05v0
vreverse_cathode reverse_cathode 0 {cathode}
vreverse_anode reverse_anode 0 {cathode - bias}
xreverse reverse_anode reverse_cathode 0 native_diode_05v0
vramp_cathode ramp_cathode 0 {cathode}
vramp_anode ramp_anode 0 pwl(0 {cathode - 0.0005} 1n {cathode + 0.0005})
xramp ramp_anode ramp_cathode 0 native_diode_05v0
.control
op
let forward = -i(vanode)
let reverse = -i(vreverse_cathode)
echo "forward_a = $&forward"
echo "reverse_a = $&reverse"
tran 1p 1n
meas tran ramp_a avg i(vramp_anode) from=0.2n to=0.8n
.endc
.end
"""


@pytest.fixture(scope="module")
def curves():
    return diode_table.read(TABLES / f"{catalogue.PUMP_DIODE.name}.csv")


@pytest.mark.parametrize("cell", [catalogue.PUMP_DIODE, catalogue.RIVAL_DIODE], ids=lambda cell: cell.name)
def test_every_corner_and_cathode(cell):
    curves = diode_table.read(TABLES / f"{cell.name}.csv")
    names = [corner.name for corner in corners.project()]
    print(f"the {cell.name} table holds {list(curves)}")
    assert list(curves) == names
    for curve in curves.values():
        assert list(curve.cathodes) == diode_table.CATHODES


def test_second_simulation(curves, tmp_path, views):
    # take one tabled point at tt
    curve = curves["tt"]
    cathode, current, bias = 0.6, 1e-6, 0.3
    drop = curve.drop(current, cathode)
    reverse = -curve.current(-bias, cathode)
    anode_capacitance = curve.capacitance(cathode)[0]
    print(f"table at a cathode of {cathode} V: {drop:.5f} V at {current:g} A, {reverse:.4g} A at {bias} V reverse, anode {anode_capacitance:.4g} F")

    # apply it in ngspice
    deck = tmp_path / "check.sp"
    deck.write_text(CHECK)
    spice_view, _, _ = views[catalogue.PUMP_DIODE.name]
    result = spice.run(
        deck, tmp_path / "run", corners.named("tt"), {"cathode": cathode, "drop": drop, "bias": bias},
        files={"diode.spice": spice_view}, expect=["forward_a", "reverse_a", "ramp_a"],
    )
    ramp_capacitance = -result.figures["ramp_a"] / (0.001 / 1e-9)
    print(f"ngspice: {result.figures['forward_a']:.4g} A forward, {result.figures['reverse_a']:.4g} A reverse, ramp {ramp_capacitance:.4g} F")
    assert result.figures["forward_a"] == pytest.approx(current, rel=0.01)
    assert result.figures["reverse_a"] == pytest.approx(reverse, rel=0.01)
    assert ramp_capacitance == pytest.approx(anode_capacitance, rel=0.1)


def test_drop_rises_along_the_chain(curves):
    drops = [curves["tt"].drop(1e-7, cathode) for cathode in (0.3, 1.0, 2.0)]
    print(f"drop at 100 nA for cathodes of 0.3, 1 and 2 V at tt: {drops}")
    assert drops[0] < drops[1] < drops[2]


def synthetic_sweep():
    """A sweep of an exponential diode in wrdata's six columns, and its capacitance rows."""
    rows = []
    for cathode in diode_table.CATHODES:
        for drop in np.arange(-0.6, 1.2005, 0.002):
            current = 1e-9 * np.expm1(drop / 0.04) * np.exp(-cathode)
            rows.append([drop, cathode, drop, drop, drop, current])
    capacitance = [[cathode, 1e-13, 2e-13] for cathode in diode_table.CATHODES]
    return np.array(rows), np.array(capacitance)


def test_sweep_in_either_order():
    sweep, capacitance = synthetic_sweep()
    print(f"{len(sweep)} sweep rows reduce alike forwards and backwards")
    forwards = diode_table.reduce_numbers(sweep, capacitance, "synthetic")
    backwards = diode_table.reduce_numbers(sweep[::-1], capacitance[::-1], "synthetic")
    assert forwards == backwards

    # check one drop by hand: 1e-9 * (exp(v / 0.04) - 1) * exp(-0.3) = 1e-7
    expected = 0.04 * np.log1p(1e-7 / 1e-9 / np.exp(-0.3))
    index = diode_table.CURRENTS.index(1e-7)
    row = forwards[diode_table.CATHODES.index(0.3)]
    print(f"drop at 100 nA and 0.3 V: {row[4 + index]:.5f} V, by hand {expected:.5f} V")
    assert row[4 + index] == pytest.approx(expected, abs=2e-4)


def test_current_not_reached():
    sweep, capacitance = synthetic_sweep()
    print("a sweep that never reaches the highest tabled current fails")
    sweep[:, 5] = np.minimum(sweep[:, 5], 5e-5)
    with pytest.raises(ValueError, match="not reached"):
        diode_table.reduce_numbers(sweep, capacitance, "synthetic")


def rewrite(tmp_path, change):
    """A copy of the committed table with one change made to its lines."""
    lines = (TABLES / f"{catalogue.PUMP_DIODE.name}.csv").read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def first_row(lines):
    """Index of the first data row."""
    return next(index for index, line in enumerate(lines) if line.startswith("tt,"))


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: [line for line in lines if not line.startswith("corner,")], "columns"),
        (lambda lines: lines[: first_row(lines)] + [lines[first_row(lines)].replace(",", ",x", 1)] + lines[first_row(lines) + 1:], "not a number"),
        (lambda lines: lines[: first_row(lines)] + [lines[first_row(lines)].rsplit(",", 1)[0]] + lines[first_row(lines) + 1:], "fields"),
        (lambda lines: lines[: first_row(lines)] + lines[first_row(lines) + 1:], "cathode voltages"),
        (lambda lines: lines[: first_row(lines)] + [lines[first_row(lines)].replace(",nan", ",inf") if ",nan" in lines[first_row(lines)] else lines[first_row(lines)][:-3] + "inf"] + lines[first_row(lines) + 1:], "finite"),
        (lambda lines: [line for line in lines if line.startswith("#") or line.startswith("corner,")], "no rows"),
    ],
    ids=["no header", "garbled field", "short row", "missing cathode", "infinite", "empty"],
)
def test_garbled_table(tmp_path, change, message):
    path = rewrite(tmp_path, change)
    print(f"a table with a change fails with {message!r}")
    with pytest.raises(ValueError, match=message):
        diode_table.read(path)


def test_drops_out_of_order(tmp_path):
    # swap the drops at 100 nA and 215 nA of the first row
    def swap(lines):
        index = first_row(lines)
        words = lines[index].split(",")
        first = diode_table.columns().index("drop_v_at_1e-07_a")
        words[first], words[first + 1] = words[first + 1], words[first]
        return lines[:index] + [",".join(words)] + lines[index + 1:]

    print("a row whose drops fall with current fails")
    with pytest.raises(ValueError, match="do not rise"):
        diode_table.read(rewrite(tmp_path, swap))


def test_missing_table(tmp_path):
    print("a missing table fails")
    with pytest.raises(ValueError, match="no file"):
        diode_table.read(tmp_path / "none.csv")


def test_outside_the_table(curves):
    print("a cathode voltage off the table and a reverse current for a drop each fail")
    with pytest.raises(ValueError, match="outside"):
        curves["tt"].row(3.5)
    with pytest.raises(ValueError, match="forward"):
        curves["tt"].drop(-1e-9, 0.5)


def test_nearest_row(curves):
    print("cathode voltages below and above the table move to its ends")
    assert curves["tt"].nearest(0.05) == diode_table.CATHODES[0]
    assert curves["tt"].nearest(3.5) == diode_table.CATHODES[-1]
    assert curves["tt"].nearest(1.23) == 1.23


def test_currents_at_many_points(curves):
    curve = curves["ff_hot"]
    generator = np.random.default_rng(19)
    drops, cathodes = generator.uniform(-0.7, 1.3, 500), generator.uniform(0.0, 3.2, 500)
    single = np.array([curve.current(drop, curve.nearest(cathode)) for drop, cathode in zip(drops, cathodes)])
    many = curve.currents_at(drops, cathodes)
    worst = np.max(np.abs(many - single) / np.maximum(np.abs(single), 1e-15))
    print(f"500 points at once against one at a time: worst relative difference {worst:.2e}")
    assert worst < 1e-9
