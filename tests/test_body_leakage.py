"""Body-bias leakage tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from pegpump import catalogue, corners, spice
from pegpump.studies import body_leakage
from pegpump.studies.body_leakage import Case
from pegpump.models.diode_table import read_numbers

# Figures of the primitives guide, section Body-bias resistor, from python -m pegpump.studies.body_leakage
DOCUMENTED = {
    "tied_a": 89.31e-6,
    "fed_a": 96.7e-9,
    "fed_v": 0.231,
    "crossing_v": 0.2326,
    "resistance_ohm": 2.674e6,
    "segment_ohm": 111.11e3,
}
SEGMENTS = 25
SURVEY = {
    "tt": 0.283, "tt_cold": 0.299, "tt_hot": 0.190,
    "ss_cold": 0.299, "ss": 0.285, "ss_hot": 0.195,
    "ff_cold": 0.299, "ff": 0.285, "ff_hot": 0.195,
}

# A second simulation of the tied p-well: one bare nFET a finger, each with an equal share of the
# drawn junctions, gate at VIN, drain and source at 0 V and body at VIN
BARE = """* Bare nFET fingers with their body forward-biased
.include setup.spice
vbody body 0 {vin}
xn1 0 body 0 body sky130_fd_pr__nfet_01v8_lvt w={width} l={gate_length} ad={area} as={area} pd={perimeter} ps={perimeter}
xn2 0 body 0 body sky130_fd_pr__nfet_01v8_lvt w={width} l={gate_length} ad={area} as={area} pd={perimeter} ps={perimeter}
xn3 0 body 0 body sky130_fd_pr__nfet_01v8_lvt w={width} l={gate_length} ad={area} as={area} pd={perimeter} ps={perimeter}
xn4 0 body 0 body sky130_fd_pr__nfet_01v8_lvt w={width} l={gate_length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
op
let body_a = -i(vbody)
echo "body_a = $&body_a"
.endc
.end
"""


@pytest.fixture(scope="module")
def leakage(views, tmp_path_factory):
    spice_folder = Path(views[catalogue.ISOLATED_INVERTER.name][0]).parent
    out = tmp_path_factory.mktemp("leakage")
    print(f"running the leakage run into {out}")
    return body_leakage.simulate(spice_folder, out, workers=6)


def operating_point(leakage, vin, resistance):
    """P-well voltage and current of a block fed through `resistance`, from the sweep alone."""
    low, high = 0.0, vin
    for _ in range(60):
        middle = (low + high) / 2
        if np.interp(middle, leakage.voltages, leakage.currents) > (vin - middle) / resistance:
            high = middle
        else:
            low = middle
    return middle, (vin - middle) / resistance


def test_documented_figures(leakage):
    found = {
        "tied_a": leakage.tied.current, "fed_a": leakage.fed.current, "fed_v": leakage.fed.voltage,
        "crossing_v": leakage.crossing, "resistance_ohm": leakage.resistance, "segment_ohm": leakage.segment,
    }
    for name, value in DOCUMENTED.items():
        print(f"{name}: {found[name]:.5g} run, {value:.5g} documented")
    for name, value in DOCUMENTED.items():
        assert found[name] == pytest.approx(value, rel=0.03), name
    assert leakage.segments == SEGMENTS == catalogue.BODY_BIAS.segments
    assert leakage.tied.state == leakage.fed.state == "high"
    for name, voltage in SURVEY.items():
        print(f"{name}: p-well at {leakage.survey[name].voltage:.4f} V, documented {voltage} V")
        assert leakage.survey[name].voltage == pytest.approx(voltage, rel=0.03), name


def test_segment_by_hand(leakage):
    # the kit's res_xhigh_po at low passives: 1700 ohm a square and heads at 0.875 times 188.2 / (w + 1.41)
    length = catalogue.BODY_BIAS.model_length
    width = catalogue.BODY_BIAS.um["width"] - 0.056 - 0.0672 * (0.69 - catalogue.BODY_BIAS.um["width"])
    at_tnom = 1700 * (length - 0.0592) / width + 2 * 0.875 * 188.2 / (width + 1.41)

    # take it to 80 C by the card: tc1 of -1.47e-3 less 5e-7 per ohm of sheet, tc2 of 2.7e-6, tnom of 25 C
    expected = at_tnom * (1 + (-1.47e-3 - 5e-7 * 1700) * 55 + 2.7e-6 * 55**2)
    print(f"one segment at ff_hot: {leakage.segment:.1f} ohm simulated, {expected:.1f} ohm by hand")
    assert leakage.segment == pytest.approx(expected, rel=0.005)


def test_tied_against_bare_fingers(leakage, tmp_path):
    # share the drawn junctions by hand: five diffusions of 0.29 um by 5 um over eight junctions
    inverter = catalogue.INVERTER
    width = inverter.um["nfet_width"]
    diffusions = inverter.nfet_fingers + 1
    area = diffusions * 0.29 * width / (2 * inverter.nfet_fingers)
    perimeter = diffusions * 2 * (0.29 + width) / (2 * inverter.nfet_fingers)
    deck = tmp_path / "bare.sp"
    deck.write_text(BARE)
    parameters = {"vin": body_leakage.VIN, "width": width, "gate_length": inverter.um["length"], "area": area, "perimeter": perimeter}
    result = spice.run(deck, tmp_path / "run", corners.named(body_leakage.CORNER), parameters, expect=["body_a"])

    # scale one inverter's fingers to the block
    bare = result.figures["body_a"] * body_leakage.copies()
    print(f"tied p-well at {body_leakage.VIN} V: {leakage.tied.current:.4g} A, bare fingers {bare:.4g} A for {body_leakage.BLOCK:g} um")
    assert leakage.tied.current == pytest.approx(bare, rel=0.02)


def test_fed_on_its_load_line(leakage):
    # predict the catalogue resistor's runs at ff_hot from the sweep, by Ohm's law and by the load line
    resistance = catalogue.BODY_BIAS.segments * leakage.segment
    for vin, case in ((body_leakage.VIN, leakage.fed), (body_leakage.SURVEY_VIN, leakage.survey["ff_hot"])):
        by_ohm = (vin - case.voltage) / resistance
        voltage, current = operating_point(leakage, vin, resistance)
        print(f"fed at VIN {vin} V: {case.current:.4g} A at {case.voltage:.4f} V run, {by_ohm:.4g} A by Ohm's law")
        print(f"fed at VIN {vin} V from the sweep's load line: {current:.4g} A at {voltage:.4f} V")
        assert case.current == pytest.approx(by_ohm, rel=0.02)
        assert case.voltage == pytest.approx(voltage, rel=0.02)
        assert case.current == pytest.approx(current, rel=0.02)


def test_resistance_and_segments_by_hand(leakage):
    resistance = (body_leakage.VIN - leakage.crossing) / body_leakage.LIMIT
    print(f"R = (0.5 V - {leakage.crossing:.4f} V) / 100 nA = {resistance:.4g} ohm, {resistance / leakage.segment:.2f} segments")
    assert leakage.resistance == pytest.approx(resistance, rel=1e-9)
    assert leakage.segments == math.ceil(resistance / leakage.segment)
    assert leakage.fed.current < body_leakage.LIMIT


def test_worse_in_either_order():
    print("the case with the greater current is worse whichever comes first")
    low, high = Case("low", 1e-9, 0.30), Case("high", 2e-9, 0.29)
    assert body_leakage.worse([low, high]) == high
    assert body_leakage.worse([high, low]) == high
    larger = Case("low", 3e-9, 0.28)
    assert body_leakage.worse([larger, high]) == larger
    assert body_leakage.worse([high, larger]) == larger


def test_worse_refuses_bad_cases():
    print("no case, or a case with a current that is not finite, fails")
    with pytest.raises(ValueError, match="no case"):
        body_leakage.worse([])
    with pytest.raises(ValueError, match="not finite"):
        body_leakage.worse([Case("low", 1e-9, 0.3), Case("high", math.nan, 0.3)])


def test_sweep_takes_the_worse_column():
    print("each sweep point takes the greater of the two inputs' currents, in either column")
    sweep = np.array([[0.1, 1e-12, 0.1, 2e-12], [0.2, 5e-11, 0.2, 3e-11], [0.0, 0.0, 0.0, 0.0]])
    voltages, currents = body_leakage.swept(sweep, 50)
    assert list(voltages) == [0.0, 0.1, 0.2]
    assert list(currents) == [0.0, 50 * 2e-12, 50 * 5e-11]
    with pytest.raises(ValueError, match="share one"):
        body_leakage.swept(np.array([[0.1, 1e-12, 0.2, 2e-12]]), 50)
    with pytest.raises(ValueError, match="four columns"):
        body_leakage.swept(np.array([[0.1, 1e-12, 0.1]]), 50)


def exponential():
    """A junction sweep of 1 pA times exp(V / 40 mV) in 1 mV steps from 0 V to 0.5 V."""
    voltages = np.round(np.arange(0.0, 0.5005, 0.001), 3)
    return voltages, 1e-12 * np.exp(voltages / 0.04)


def test_crossing_by_hand():
    voltages, currents = exponential()
    expected = 0.04 * math.log(100e-9 / 1e-12)
    forwards = body_leakage.crossing(voltages, currents, 100e-9)
    backwards = body_leakage.crossing(voltages[::-1], currents[::-1], 100e-9)
    print(f"V* of an exponential: {forwards:.6f} V, by hand {expected:.6f} V")
    assert forwards == pytest.approx(expected, abs=1e-6)
    assert backwards == forwards


def test_crossing_out_of_reach():
    voltages, currents = exponential()
    print("a sweep that never reaches the limit, or starts past it, fails")
    with pytest.raises(ValueError, match="stays below"):
        body_leakage.crossing(voltages, currents, 1.0)
    with pytest.raises(ValueError, match="already"):
        body_leakage.crossing(voltages, currents, 1e-13)
    with pytest.raises(ValueError, match="not finite"):
        body_leakage.crossing(voltages, np.where(voltages > 0.2, np.nan, currents), 100e-9)


def test_resistance_by_hand():
    print("0.5 V less 0.2 V over 100 nA is 3 MOhm, and a limit reached at VIN fails")
    assert body_leakage.required_resistance(0.5, 0.2, 100e-9) == pytest.approx(3e6)
    with pytest.raises(ValueError, match="not below VIN"):
        body_leakage.required_resistance(0.5, 0.5, 100e-9)


def test_segment_count_just_past():
    print("a resistance just past 22 segments takes 23, one of 22 exactly takes 22")
    assert body_leakage.segment_count(22 * 125e3, 125e3) == 22
    assert body_leakage.segment_count(22 * 125e3 + 1, 125e3) == 23
    with pytest.raises(ValueError, match="segment"):
        body_leakage.segment_count(1e6, 0.0)


def test_limit_just_past():
    print("a chain current just past the limit fails, just under passes")
    body_leakage.check_limit(Case("high", 0.999 * body_leakage.LIMIT, 0.23), body_leakage.LIMIT)
    with pytest.raises(ValueError, match="not below"):
        body_leakage.check_limit(Case("high", 1.001 * body_leakage.LIMIT, 0.23), body_leakage.LIMIT)
    with pytest.raises(ValueError, match="not below"):
        body_leakage.check_limit(Case("high", math.nan, 0.23), body_leakage.LIMIT)


def test_block_of_whole_inverters(monkeypatch):
    print(f"a block is {body_leakage.copies()} inverters, and a block that is no whole number of them fails")
    assert body_leakage.copies() * body_leakage.nfet_width() == body_leakage.BLOCK
    text = body_leakage.block()
    assert text.count(f" {catalogue.ISOLATED_INVERTER.name}\n") == body_leakage.copies()
    monkeypatch.setattr(body_leakage, "BLOCK", 990.0)
    with pytest.raises(ValueError, match="whole number"):
        body_leakage.copies()


def test_missing_view(tmp_path):
    print("a folder without the SPICE views fails")
    with pytest.raises(spice.SimulationError, match="no file at"):
        body_leakage.simulate(tmp_path / "none", tmp_path / "out", workers=1)


def test_garbled_sweep(tmp_path):
    print("a sweep file with a word in it fails")
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 0.0 0.0 0.0\n0.001 1e-15 0.001 x\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        body_leakage.swept(read_numbers(path, 4), 50)
