"""Dickson model table tests"""

import math

import pytest

from pegpump.studies import dickson_points


def judgement(simulated, seven=0.95, half=0.90):
    return dickson_points.Judgement(dickson_points.Point("tt", 500e3, 2e6), 1.0, seven, half, simulated)


@pytest.mark.parametrize(
    "simulated, agrees, separable",
    [(1.02, True, True), (1.03, False, True), (0.97, False, False), (0.976, True, True), (0.974, False, False), (0.92, False, False)],
)
def test_judgement(simulated, agrees, separable):
    print(f"model 1.0 V, seven stages 0.95 V, half clock 0.90 V, ngspice {simulated} V: agrees {agrees}, separable {separable}")
    assert judgement(simulated).agrees() is agrees
    assert judgement(simulated).separable() is separable


@pytest.mark.parametrize("seven, half", [(0.95, 0.90), (0.90, 0.95)])
def test_separable_takes_the_nearer_fault(seven, half):
    print(f"seven stages {seven} V and half clock {half} V: ngspice at 0.974 V lies nearer a fault")
    assert not judgement(0.974, seven, half).separable()
    assert judgement(0.976, seven, half).separable()


def test_run_length():
    short = dickson_points.Point("tt", 100e3, 2e6)
    open_output = dickson_points.Point("tt", 5e6, math.inf)
    print(f"cycles at 100 kHz into 2 MOhm {short.cycles()}, at 5 MHz open {open_output.cycles()}")
    assert short.cycles() == dickson_points.LEAST_CYCLES

    # five time constants of 1 nF on N / (f C) alone: 5 x 8 x 1 nF / 9.88 pF, rounded up to 100
    assert open_output.cycles() == 4100


def test_every_point_has_its_own_folder():
    names = [point.name() for point in dickson_points.POINTS]
    print(f"{len(names)} points, {len(set(names))} folder names")
    assert len(names) == len(set(names))
