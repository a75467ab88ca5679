"""Pump bench tests"""

import math

import pytest

from pegpump import catalogue, corners, spice
from pegpump.models import pump_bench

# A run at 1 MHz into 2 MOhm and 1 nF, so that each window is 20 us
FREQUENCY = 1e6
LOAD = 2e6


def typical():
    """The locked tt corner."""
    return next(corner for corner in corners.locked() if corner.name == "tt")


def run(load=LOAD, **changes):
    return pump_bench.Run(pump=catalogue.PUMP, corner=typical(), frequency=FREQUENCY, load=load, output_capacitance=1e-9, **changes)


def result(folder, **changes):
    """Made-up figures of a run that drew 0.6 uA from VIN with VOUT at 1.0 V, rising 0.2 mV over the window."""
    figures = {"vout_v": 1.0, "earlier_v": 0.9999, "iin_a": -0.6e-6, "window_start_v": 0.9999, "window_end_v": 1.0001}
    figures.update(changes)
    return spice.Result(folder, figures)


def test_balance_by_hand(tmp_path):
    # 1.0 V into 2 MOhm is 0.5 uA, and 1 nF rising 0.2 mV in 20 us takes 0.01 uA more
    rising = pump_bench.balance(result(tmp_path), run())
    print(f"rising output: balance {rising:.6f} against {0.6 / 0.51:.6f} by hand")
    assert rising == pytest.approx(0.6 / 0.51, rel=1e-9)

    # a falling output gives the capacitor's charge back to the load
    falling = pump_bench.balance(result(tmp_path, window_start_v=1.0001, window_end_v=0.9999), run())
    print(f"falling output: balance {falling:.6f} against {0.6 / 0.49:.6f} by hand")
    assert falling == pytest.approx(0.6 / 0.49, rel=1e-9)


def test_outcome_carries_the_balance(tmp_path):
    found = pump_bench.outcome(result(tmp_path), run())
    print(f"outcome {found}")
    assert found["iin"] == pytest.approx(0.6e-6)
    assert found["balance"] == pytest.approx(0.6 / 0.51, rel=1e-9)


def test_open_output_has_no_balance(tmp_path):
    print("an open output gives no balance, even without the window's ends")
    assert pump_bench.balance(result(tmp_path, window_start_v=None, window_end_v=None), run(load=math.inf)) is None
    assert pump_bench.outcome(result(tmp_path), run(load=math.inf))["balance"] is None


@pytest.mark.parametrize("name", ["iin_a", "vout_v", "window_start_v", "window_end_v"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf, "0.6"])
def test_balance_needs_each_figure(tmp_path, name, value):
    print(f"{name} = {value!r} fails")
    figures = result(tmp_path).figures
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(spice.SimulationError, match=name):
        pump_bench.outcome(spice.Result(tmp_path, figures), run())


def test_output_that_lost_charge(tmp_path):
    # 1 nF falling 20 mV in 20 us gives 1 uA, twice what the load takes
    print("an output that gave up more charge than the load took fails")
    with pytest.raises(spice.SimulationError, match="lost charge"):
        pump_bench.balance(result(tmp_path, window_start_v=1.01, window_end_v=0.99), run())


def test_halved_step():
    halved = pump_bench.halved(run(cycles=200))
    print(f"halved: {halved.steps} steps a period, step {halved.parameters()['step']} s")
    assert halved.steps == 2 * pump_bench.STEPS and halved.cycles == 200
    assert float(halved.parameters()["step"]) == pytest.approx(0.5 / FREQUENCY / pump_bench.STEPS)


@pytest.mark.parametrize("steps", [0, 2.0, True])
def test_steps_past_their_limit(steps):
    print(f"steps = {steps!r} fails")
    with pytest.raises(ValueError, match="^steps:"):
        run(steps=steps)


@pytest.mark.parametrize("vout, passes", [(1.0019, True), (1.0021, False), (0.9981, True), (0.9979, False)])
def test_step_check_limit(vout, passes):
    check = pump_bench.StepCheck({"vout": 1.0, "balance": 1.0}, {"vout": vout, "balance": 1.001})
    print(f"VOUT 1.0 V, then {vout} V at half the step: passes {passes}")
    assert check.passes() is passes
    assert check.balance_change() == pytest.approx(0.001)


def test_short_run_balances(tmp_path):
    # one short run from VIN, which need not settle, so the figures are read without the settling check
    short = run(cycles=3 * pump_bench.WINDOW, steps=50)
    print(f"ngspice: {short.cycles} cycles of the signed-off pump at tt, 1 MHz, into 2 MOhm")
    found = spice.run(**short.job(tmp_path / "short"))
    ratio = pump_bench.balance(found, short)
    print(f"VOUT {found.figures['vout_v']:.4f} V, VIN current {-1e6 * found.figures['iin_a']:.4f} uA, balance {ratio:.4f}")
    assert found.figures["window_end_v"] > found.figures["window_start_v"]
    assert ratio == pytest.approx(1.0, abs=0.05)
