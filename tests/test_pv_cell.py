"""Photovoltaic cell hand model"""

import math
from pathlib import Path

import pytest

from pegpump import spice
from pegpump.models import pv_cell
from pegpump.models.pv_cell import ISC, VMPP, VOC

# Committed view of the fitted published cell
VIEW = Path(__file__).resolve().parents[1] / "views" / "models" / "pv_cell.spice"

# A deck that runs but prints a figure that is not a number
GARBLED = """garbled bench
.include setup.spice
.include pv_cell.spice
Xcell p 0 pv_cell
Vcell p 0 DC 0
.control
op
echo "voc_v = abc"
.endc
.end
"""


@pytest.fixture(scope="module")
def cell():
    return pv_cell.fit()


def test_fit_reproduces_published(cell):
    voc = cell.open_circuit_voltage
    isc = cell.current(0.0)
    point = pv_cell.maximum_power(cell)
    print(f"VOC {voc * 1e3:.6f} mV, ISC {isc * 1e6:.6f} uA, VMPP {point.voltage * 1e3:.6f} mV")

    # compare within 0.1 mV and 0.1 %
    assert abs(voc - VOC) < 0.1e-3 and voc == pytest.approx(VOC, rel=1e-3)
    assert abs(cell.current(VOC)) < 1e-3 * ISC
    assert isc == pytest.approx(ISC, rel=1e-3)
    assert abs(point.voltage - VMPP) < 0.1e-3 and point.voltage == pytest.approx(VMPP, rel=1e-3)


def test_fit_by_hand(cell):
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    saturation = ISC / (math.exp(VOC / (cell.ideality * thermal)) - 1)
    print(f"Iph {cell.photocurrent!r} A against ISC {ISC!r} A, I0 {cell.saturation_current:.6e} A against {saturation:.6e} A")
    assert cell.photocurrent == ISC
    assert cell.saturation_current == pytest.approx(saturation, rel=1e-12)

    # take the power at VMPP as V times I
    point = pv_cell.maximum_power(cell)
    print(f"PMPP {point.power * 1e6:.6f} uW against VMPP * I(VMPP) {VMPP * cell.current(VMPP) * 1e6:.6f} uW")
    assert point.power == pytest.approx(VMPP * cell.current(VMPP), rel=1e-9)
    assert cell.power(VMPP) == VMPP * cell.current(VMPP)


def test_second_simulation(cell, tmp_path):
    model = pv_cell.figures(cell)
    simulated = pv_cell.simulate(cell, tmp_path / "run")
    for line in pv_cell.comparison(model, simulated):
        print(line)

    # hold voltages to 1 mV and 1 %, power and current to 1 %
    for name in ("voc_v", "vmpp_v"):
        assert abs(simulated[name] - model[name]) < 1e-3
        assert simulated[name] == pytest.approx(model[name], rel=1e-2)
    assert simulated["pmpp_w"] == pytest.approx(model["pmpp_w"], rel=1e-2)
    assert simulated["isc_a"] == pytest.approx(model["isc_a"], rel=1e-2)


@pytest.mark.parametrize(
    "isc, voc, vmpp, figure",
    [
        (0.0, VOC, VMPP, "ISC"),
        (-1e-12, VOC, VMPP, "ISC"),
        (ISC, 0.0, VMPP, "VOC"),
        (ISC, VOC, VOC, "VMPP"),
        (ISC, VOC, VOC + 1e-9, "VMPP"),
        (ISC, VOC, VOC / 2, "VMPP"),
        (ISC, VOC, VOC / 2 - 1e-9, "VMPP"),
        (ISC, VOC, VOC - 1e-6, "VMPP"),
    ],
)
def test_fit_refuses(isc, voc, vmpp, figure):
    print(f"ISC {isc!r} A, VOC {voc!r} V, VMPP {vmpp!r} V is refused naming {figure}")
    with pytest.raises(ValueError, match=rf"^{figure}:") as refused:
        pv_cell.fit(isc, voc, vmpp)
    print(f"  {refused.value}")


@pytest.mark.parametrize(
    "isc, voc, vmpp",
    [
        (1e-15, VOC, VMPP),
        (ISC, 1e-6, 0.76e-6),
        (ISC, VOC, VOC / 2 + 1e-6),
        (ISC, VOC, 0.99 * VOC),
    ],
)
def test_fit_just_inside(isc, voc, vmpp):
    fitted = pv_cell.fit(isc, voc, vmpp)
    point = pv_cell.maximum_power(fitted)
    print(f"ISC {isc!r} A, VOC {voc!r} V, VMPP {vmpp!r} V fits with n {fitted.ideality:.6g}, MPP at {point.voltage!r} V")
    assert fitted.open_circuit_voltage == pytest.approx(voc, rel=1e-9)
    assert point.voltage == pytest.approx(vmpp, rel=1e-9)


@pytest.mark.parametrize("start, end", [(0.0, VOC), (0.10, 0.20), (0.28, 0.34)])
def test_maximum_either_order(cell, start, end):
    forwards = pv_cell.maximum_power(cell, start, end)
    backwards = pv_cell.maximum_power(cell, end, start)
    print(f"{start:g} V to {end:g} V: MPP at {forwards.voltage!r} V, reversed {backwards.voltage!r} V")
    assert forwards == backwards
    assert forwards.power >= max(cell.power(start), cell.power(end))


def test_missing_deck(cell, tmp_path):
    print("a missing deck fails the run")
    with pytest.raises(spice.SimulationError, match="no deck"):
        pv_cell.simulate(cell, tmp_path / "run", deck=tmp_path / "absent.sp")


@pytest.mark.parametrize("text", [GARBLED, GARBLED.replace('echo "voc_v = abc"\n', "")], ids=["abc", "silent"])
def test_garbled_deck(cell, tmp_path, text):
    deck = tmp_path / "garbled.sp"
    deck.write_text(text)
    print(f"a deck that prints {'voc_v = abc' if 'abc' in text else 'nothing'} fails the run")
    with pytest.raises(spice.SimulationError) as failed:
        pv_cell.simulate(cell, tmp_path / "run", deck=deck)
    print(f"  {failed.value}")


def test_missing_subcircuit(tmp_path):
    print("a missing subcircuit file fails the run")
    with pytest.raises(spice.SimulationError, match="no file"):
        pv_cell.bench(tmp_path / "pv_cell.spice", tmp_path / "run")


@pytest.mark.parametrize("garble", ["no model", "no ends", "text"])
def test_garbled_subcircuit(cell, tmp_path, garble):
    lines = cell.spice().splitlines()
    if garble == "no model":
        lines = [line for line in lines if not line.startswith(".model")]
    elif garble == "no ends":
        lines = [line for line in lines if line != ".ends"]
    else:
        lines = ["this is not a subcircuit"]
    subcircuit = tmp_path / "pv_cell.spice"
    subcircuit.write_text("\n".join(lines) + "\n")
    print(f"a subcircuit with {garble} fails the run")
    with pytest.raises(spice.SimulationError) as failed:
        pv_cell.bench(subcircuit, tmp_path / "run")
    print(f"  {failed.value}")


def test_committed_view(cell):
    print(f"{VIEW} matches the fitted published cell")
    assert VIEW.is_file(), f"no committed view at {VIEW}"
    assert VIEW.read_text() == cell.spice()


def test_command(cell, tmp_path):
    print(f"python -m pegpump.models.pv_cell --out {tmp_path}")
    assert pv_cell.main(["--out", str(tmp_path)]) == 0

    # read back the three views
    folder = tmp_path / "models"
    assert (folder / "pv_cell.spice").read_text() == cell.spice()
    assert "Current at 0.30 V" in (folder / "pv_cell.txt").read_text()
    assert (folder / "pv_cell.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_current_at_the_booster_input(cell):
    # the design review of the booster plan gives 102 uA at 0.30 V for the fitted cell (finding 9)
    print(f"current at 0.30 V: {cell.current(0.30) * 1e6:.3f} uA against the review's 102 uA")
    assert cell.current(0.30) == pytest.approx(102e-6, rel=0.01)
