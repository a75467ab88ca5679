"""Inverter table tests"""

from pathlib import Path

import numpy as np
import pytest

from pegpump import catalogue, corners, spice
from pegpump.models import inverter_table

TABLE = Path(__file__).resolve().parents[1] / "views" / "characterisation" / "inverter.csv"

# A second simulation: one bare finger of each device, no junction areas, at one tabled point
CHECK = """* Bare inverter devices at one point of the table
.include setup.spice
vsupply supply 0 {vin}
vbody_n body_n 0 {bias}
vbody_p supply body_p {bias}
vdrain_n supply drain_n 0
xn drain_n supply 0 body_n sky130_fd_pr__nfet_01v8_lvt w={nfet_width} l={gate_length}
vdrain_p drain_p 0 0
xp drain_p 0 supply body_p sky130_fd_pr__pfet_01v8_lvt w={pfet_width} l={gate_length}
.control
op
let nfet_a = i(vdrain_n)
let pfet_a = i(vdrain_p)
echo "nfet_a = $&nfet_a"
echo "pfet_a = $&pfet_a"
.endc
.end
"""

# Plain currents per um at 0.30 V of single 10 um devices without junction areas, from the booster
# architecture, section Device choices and the evidence for them
FEASIBILITY = {("tt", "nfet"): 2.7e-9, ("tt", "pfet"): 180e-9, ("ss_cold", "nfet"): 0.15e-9, ("ss_cold", "pfet"): 2.0e-9}


@pytest.fixture(scope="module")
def table():
    return inverter_table.read(TABLE)


def test_every_corner_and_entry(table):
    names = [corner.name for corner in corners.project()]
    print(f"the inverter table holds {table.corners()}")
    assert table.corners() == names
    for corner in names:
        for device in inverter_table.DEVICES:
            for vin in inverter_table.VINS:
                for bias in inverter_table.BIASES:
                    assert table[corner, device, vin, bias] > 0


def test_bias_and_supply_raise_the_current(table):
    print("at every corner, forward bias and a higher VIN each raise both devices' currents")
    for corner in table.corners():
        for device in inverter_table.DEVICES:
            for vin in inverter_table.VINS:
                assert table[corner, device, vin, 0.3] > table[corner, device, vin, 0.0]
            for bias in inverter_table.BIASES:
                currents = [table[corner, device, vin, bias] for vin in inverter_table.VINS]
                assert currents == sorted(currents)


def bare(folder, corner, vin, bias, nfet_width, pfet_width):
    """Drain current per um of a bare nFET and pFET of the given widths, without junction areas."""
    deck = folder / "check.sp"
    deck.write_text(CHECK)
    parameters = {
        "vin": vin, "bias": bias, "gate_length": catalogue.INVERTER.um["length"],
        "nfet_width": nfet_width, "pfet_width": pfet_width,
    }
    result = spice.run(deck, folder / corner, corners.named(corner), parameters, expect=["nfet_a", "pfet_a"])
    return result.figures["nfet_a"] / nfet_width, result.figures["pfet_a"] / pfet_width


def test_second_simulation(table, tmp_path):
    # apply the biased point at 0.27 V to one bare finger of each device
    inverter = catalogue.INVERTER
    vin, bias = 0.27, 0.3
    nfet, pfet = bare(tmp_path, "tt", vin, bias, inverter.um["nfet_width"], inverter.um["pfet_width"])
    print(f"tt at {vin} V and {bias} V of bias: nFET {nfet:.4g} A/um bare, {table['tt', 'nfet', vin, bias]:.4g} A/um tabled")
    print(f"tt at {vin} V and {bias} V of bias: pFET {pfet:.4g} A/um bare, {table['tt', 'pfet', vin, bias]:.4g} A/um tabled")
    assert nfet == pytest.approx(table["tt", "nfet", vin, bias], rel=0.01)
    assert pfet == pytest.approx(table["tt", "pfet", vin, bias], rel=0.01)


def test_beside_the_feasibility_figures(table, tmp_path):
    # rerun the feasibility runs' bare 10 um devices, so that a difference shows whether width causes it
    print("plain currents at 0.30 V: this table, bare 10 um devices, and the feasibility runs")
    for corner in ("tt", "ss_cold"):
        tens = dict(zip(inverter_table.DEVICES, bare(tmp_path, corner, 0.30, 0.0, 10.0, 10.0)))
        for device in inverter_table.DEVICES:
            now, earlier = table[corner, device, 0.30, 0.0], FEASIBILITY[(corner, device)]
            print(
                f"  {corner} {device}: {now * 1e9:.4g} nA/um here, {tens[device] * 1e9:.4g} nA/um at 10 um, "
                f"{earlier * 1e9:.4g} nA/um then, this table over then {now / earlier:.3f}"
            )
            assert tens[device] == pytest.approx(earlier, rel=0.03)


def test_missing_entry(table):
    print("a VIN, corner or bias that the table lacks fails with a message naming the entry")
    with pytest.raises(KeyError, match="no nfet at corner tt, VIN 0.28 V"):
        table["tt", "nfet", 0.28, 0.0]
    with pytest.raises(KeyError, match="corner tt_mm"):
        table["tt_mm", "pfet", 0.30, 0.0]
    with pytest.raises(KeyError, match="0.2 V of body bias"):
        table["tt", "pfet", 0.30, 0.2]
    assert table["tt", "nfet", 0.1 + 0.2, 0.3] == table["tt", "nfet", 0.30, 0.30]


def synthetic_sweep():
    """A bench sweep in wrdata's eight columns with currents known by construction."""
    rows = []
    for vin in np.arange(0.25, 0.3005, 0.01):
        currents = [1e-9 * (1 + index) * vin / 0.25 for index in range(len(inverter_table.SWEEP))]
        rows.append([value for current in currents for value in (vin, current)])
    return np.array(rows)


def test_sweep_in_either_order():
    sweep = synthetic_sweep()
    print(f"{len(sweep)} sweep rows reduce alike forwards and backwards")
    forwards = inverter_table.reduce_numbers(sweep, "synthetic")
    backwards = inverter_table.reduce_numbers(sweep[::-1], "synthetic")
    assert forwards == backwards

    # check the nFET's biased current per um by hand: 2 nA at 0.25 V, times 0.30 / 0.25, over 20 um
    width = catalogue.INVERTER.nfet_fingers * catalogue.INVERTER.um["nfet_width"]
    expected = 2e-9 * 0.30 / 0.25 / width
    print(f"nFET, biased, 0.30 V: {forwards[('nfet', 0.3, 0.3)]:.5g} A/um, by hand {expected:.5g} A/um over {width:g} um")
    assert forwards[("nfet", 0.3, 0.3)] == pytest.approx(expected, rel=1e-9)
    assert forwards[("pfet", 0.25, 0.0)] == pytest.approx(3e-9 / catalogue.INVERTER.um["pfet_width"], rel=1e-9)


def test_sweep_faults():
    print("a sweep without a tabled VIN, with a negative current or with scales apart fails")
    sweep = synthetic_sweep()
    with pytest.raises(ValueError, match="no single sweep point at a VIN of 0.27"):
        inverter_table.reduce_numbers(np.delete(sweep, 2, axis=0), "synthetic")
    flipped = sweep.copy()
    flipped[:, 3] = -flipped[:, 3]
    with pytest.raises(ValueError, match="not positive"):
        inverter_table.reduce_numbers(flipped, "synthetic")
    apart = sweep.copy()
    apart[:, 4] += 0.001
    with pytest.raises(ValueError, match="share one VIN"):
        inverter_table.reduce_numbers(apart, "synthetic")
    with pytest.raises(ValueError, match="columns"):
        inverter_table.reduce_numbers(sweep[:, :6], "synthetic")


def test_garbled_run_output(tmp_path):
    print("a run whose sweep file is missing or holds a word fails")
    result = spice.Result(tmp_path)
    with pytest.raises(spice.SimulationError, match="no currents.txt"):
        inverter_table.reduce(result)
    (tmp_path / "currents.txt").write_text("0.25 1e-9 0.25 2e-9 0.25 x 0.25 4e-9\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        inverter_table.reduce(result)


def rewrite(tmp_path, change):
    """A copy of the committed table with one change made to its lines."""
    lines = TABLE.read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def first_row(lines):
    """Index of the first data row."""
    return next(index for index, line in enumerate(lines) if line.startswith("tt,"))


def replace_first(lines, new):
    """The lines with the first data row replaced."""
    index = first_row(lines)
    return lines[:index] + [new(lines[index])] + lines[index + 1:]


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: [line for line in lines if not line.startswith("corner,")], "columns"),
        (lambda lines: replace_first(lines, lambda line: line.rsplit(",", 1)[0] + ",x"), "not a number"),
        (lambda lines: replace_first(lines, lambda line: line.rsplit(",", 1)[0]), "fields"),
        (lambda lines: replace_first(lines, lambda line: line.replace(",nfet,", ",nmos,")), "device"),
        (lambda lines: replace_first(lines, lambda line: line.rsplit(",", 1)[0] + ",-1e-9"), "positive"),
        (lambda lines: replace_first(lines, lambda line: line.rsplit(",", 1)[0] + ",inf"), "finite"),
        (lambda lines: lines[: first_row(lines)] + lines[first_row(lines) + 1:], "lacks nfet at 0.25 V and 0 V"),
        (lambda lines: lines + [lines[first_row(lines)]], "repeats"),
        (lambda lines: [line for line in lines if line.startswith("#") or line.startswith("corner,")], "no rows"),
    ],
    ids=["no header", "garbled field", "short row", "unknown device", "negative", "infinite", "missing entry", "repeated", "empty"],
)
def test_garbled_table(tmp_path, change, message):
    path = rewrite(tmp_path, change)
    print(f"a table with a change fails with {message!r}")
    with pytest.raises(ValueError, match=message):
        inverter_table.read(path)


def test_missing_table(tmp_path):
    print("a missing table fails")
    with pytest.raises(ValueError, match="no file"):
        inverter_table.read(tmp_path / "none.csv")
