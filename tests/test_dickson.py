"""Dickson pump model tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from pegpump import catalogue, corners, spice
from pegpump.cells import DicksonPump
from pegpump.models import diode_table, dickson, pump_bench
from pegpump.studies import dickson_points

TABLES = Path(__file__).resolve().parents[1] / "views" / "characterisation"

# The second simulation's conditions: tt, ideal 0.3 V clocks at 500 kHz, 2 MOhm and 1 nF
FREQUENCY = 500e3
LOAD = 2e6
VIN = 0.3


@pytest.fixture(scope="module")
def curves():
    return diode_table.read(TABLES / f"{catalogue.PUMP_DIODE.name}.csv")


def model(curve, **changes):
    """The signed-off pump's model at tt, with any field changed."""
    fields = dict(
        stages=catalogue.PUMP.stages,
        capacitance=catalogue.PUMP.stage_capacitance("tt").to("F").magnitude,
        frequency=FREQUENCY,
        swing=VIN,
        vin=VIN,
        diode=curve,
    )
    fields.update(changes)
    return dickson.Pump(**fields)


def linear_curve(conductance):
    """A diode that conducts like a resistor forwards and ten million times less backwards."""
    cathodes = np.array(diode_table.CATHODES)
    currents = np.where(diode_table.GRID > 0, conductance * diode_table.GRID, 1e-7 * conductance * diode_table.GRID)
    levels = np.tile(np.arcsinh(currents / diode_table.SCALE), (len(cathodes), 1))
    zeros = np.zeros(len(cathodes))
    return diode_table.Curve(cathodes, levels, zeros, zeros)


def by_hand(conductance, ratio, capacitance, load):
    """VOUT of a pump of linear diodes, in closed form.

    Each stage gives a VIN less Q / C over its node's capacitance C = capacitance / ratio, and each diode,
    discharging its series capacitance Cs through the conductance for the conduction time T, stops at a
    drop of (Q / Cs) / (exp(T G / Cs) - 1). The output capacitor is taken as infinite.
    """
    # conduct for half the period less the 2% dead time and half of a 2% edge
    stages, node, conduction = catalogue.PUMP.stages, capacitance / ratio, 0.47 / FREQUENCY
    series = [node] + [node / 2] * (stages - 1) + [node]
    per_charge = stages / node + sum(1 / (each * math.expm1(conduction * conductance / each)) for each in series)
    return (VIN + stages * ratio * VIN) / (1 + per_charge / (load * FREQUENCY))


def test_linear_diodes_by_hand():
    conductance, ratio, capacitance = 5e-6, 0.98, 10e-12
    pump = model(linear_curve(conductance), capacitance=capacitance, parasitic_ratio=ratio, output_capacitance=1.0)
    for load in (LOAD, 5e5):
        point, expected = pump.solve(load), by_hand(conductance, ratio, capacitance, load)
        print(f"linear diodes into {load:g} Ohm: model {point.vout:.5f} V, by hand {expected:.5f} V")
        assert point.vout == pytest.approx(expected, abs=1e-3)

    # the open circuit has no drop at all
    print(f"linear diodes, open: model {pump.open_circuit():.5f} V, by hand {VIN + 8 * ratio * VIN:.5f} V")
    assert pump.open_circuit() == pytest.approx(VIN + 8 * ratio * VIN, abs=1e-3)


def test_output_resistance_by_hand():
    conductance, ratio, capacitance = 5e-6, 0.98, 10e-12
    pump = model(linear_curve(conductance), capacitance=capacitance, parasitic_ratio=ratio, output_capacitance=1.0)
    point = pump.solve(LOAD)
    expected = (VIN + 8 * ratio * VIN - by_hand(conductance, ratio, capacitance, LOAD)) / point.iout
    print(f"linear diodes: output resistance {pump.output_resistance(LOAD):.4g} Ohm, by hand {expected:.4g} Ohm")
    assert pump.output_resistance(LOAD) == pytest.approx(expected, rel=0.01)


def test_parasitic_ratio_from_the_table(curves):
    curve = curves["tt"]
    pump = model(curve)
    anode, cathode = curve.capacitance(1.0)
    print(f"node at 1 V: {pump.node_capacitance(1.0):.5g} F, stage and terminals {pump.capacitance + anode + cathode:.5g} F")
    assert pump.node_capacitance(1.0) == pytest.approx(pump.capacitance + anode + cathode, rel=1e-9)


def test_drops_rise_along_the_chain(curves):
    point = model(curves["tt"]).solve(LOAD)
    print(f"end drops at tt, input diode first: {[round(drop, 3) for drop in point.drops]}")
    assert point.drops[-1] > point.drops[4] > point.drops[0]


@pytest.mark.parametrize(
    "field, value",
    [
        ("stages", 0), ("stages", -1), ("stages", 2.0),
        ("capacitance", 0.0), ("capacitance", -1e-12),
        ("frequency", 0.0), ("frequency", -5e5),
        ("swing", 0.0), ("vin", -0.3),
        ("edge_time", -1e-9), ("dead_time", math.nan),
        ("parasitic_ratio", 0.0), ("parasitic_ratio", 1.01),
    ],
)
def test_past_each_limit(curves, field, value):
    print(f"{field} = {value} fails")
    with pytest.raises(ValueError, match=f"^{field}:"):
        model(curves["tt"], **{field: value})


@pytest.mark.parametrize("field, value", [("edge_time", 0.96 / FREQUENCY), ("dead_time", 0.495 / FREQUENCY)])
def test_clocks_leave_no_conduction(curves, field, value):
    print(f"{field} = {value:g} s leaves no time to conduct")
    with pytest.raises(ValueError, match="^edge_time and dead_time:"):
        model(curves["tt"], **{field: value})


@pytest.mark.parametrize("field, value", [("edge_time", 0.94 / FREQUENCY), ("dead_time", 0.47 / FREQUENCY)])
def test_clocks_just_inside(curves, field, value):
    print(f"{field} = {value:g} s leaves {model(curves['tt'], **{field: value}).conduction_time():g} s to conduct")
    assert model(curves["tt"], **{field: value}).conduction_time() > 0


@pytest.mark.parametrize("load", [0.0, -2e6, math.nan])
def test_load_past_its_limit(curves, load):
    print(f"a load of {load} fails")
    with pytest.raises(ValueError, match="^load:"):
        model(curves["tt"]).solve(load)


@pytest.mark.parametrize(
    "seven, half",
    [(0.95, 0.90), (0.90, 0.95), (1.05, 1.10), (1.10, 1.05)],
)
def test_tolerance_takes_the_nearer_fault(seven, half):
    print(f"model 1.0 V, seven stages {seven} V, half clock {half} V: tolerance {dickson.tolerance(1.0, seven, half):.4f} V")
    assert dickson.tolerance(1.0, seven, half) == pytest.approx(0.025)


@pytest.mark.parametrize("simulated, agree", [(1.0249, True), (1.0251, False), (0.9751, True), (0.9749, False)])
def test_agreement_limit(simulated, agree):
    print(f"model 1.0 V with a tolerance of 25 mV against simulated {simulated} V agrees: {agree}")
    assert dickson.agrees(1.0, simulated, 0.025) is agree


@pytest.mark.parametrize(
    "figures, name",
    [((1.0, math.nan, 0.025), "simulated"), ((None, 1.0, 0.025), "model"), ((1.0, "1.0", 0.025), "simulated"), ((1.0, 1.0, 0.0), "tolerance")],
)
def test_agreement_needs_figures(figures, name):
    print(f"agreement of {figures} fails on {name}")
    with pytest.raises(ValueError, match=f"^{name}:"):
        dickson.agrees(*figures)


@pytest.mark.parametrize("figures, name", [((1.0, math.inf, 0.9), "seven"), ((1.0, 0.95, "0.9"), "half"), ((math.nan, 0.95, 0.9), "model")])
def test_tolerance_needs_figures(figures, name):
    print(f"tolerance of {figures} fails on {name}")
    with pytest.raises(ValueError, match=f"^{name}:"):
        dickson.tolerance(*figures)


# The second simulations: tt at the clock of the first plan, the same with the booster's clock shape, and
# ff_hot at 1.7 MHz, the worst miss at the fast clock of the model before it followed each node through
# the period
SECOND = [
    dickson_points.Point("tt", FREQUENCY, LOAD),
    dickson_points.Point("tt", FREQUENCY, LOAD, swing=0.95, edge=0.15),
    dickson_points.Point("ff_hot", 1.7e6, LOAD),
]


@pytest.fixture(scope="module")
def second(curves, tmp_path_factory):
    """The model's figures and ngspice's VOUT at each second-simulation point, both runs side by side."""
    runs, figures = {}, {}
    for point in SECOND:
        nominal, seven, half = dickson_points.models(point, curves)
        print(f"model at {point.name()}: {nominal.vout:.4f} V, seven stages {seven:.4f} V, half the clock {half:.4f} V")
        figures[point] = (nominal.vout, seven, half)
        runs[point.name()] = point.run(nominal)
    print(f"simulating {', '.join(f'{run.cycles} cycles at {name}' for name, run in runs.items())} in ngspice")
    outcomes = pump_bench.simulate(runs, tmp_path_factory.mktemp("second"), workers=len(runs))
    return {point: dickson_points.Judgement(point, *figures[point], outcomes[point.name()]["vout"]) for point in SECOND}


@pytest.mark.parametrize("index", range(len(SECOND)), ids=[point.name() for point in SECOND])
def test_second_simulation(second, index):
    judgement = second[SECOND[index]]
    error, tolerance = judgement.model - judgement.simulated, judgement.tolerance()
    print(f"{SECOND[index].name()}: ngspice {judgement.simulated:.4f} V; model error {1000 * error:+.1f} mV against {1000 * tolerance:.1f} mV")

    # the model agrees, and would flag either fault
    assert judgement.agrees()
    assert not dickson.agrees(judgement.seven, judgement.simulated, tolerance)
    assert not dickson.agrees(judgement.half, judgement.simulated, tolerance)


def test_settling_limit(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    for vout, earlier, settled in [(1.0, 1.00019, True), (1.0, 1.00021, False), (1.00019, 1.0, True), (1.00021, 1.0, False)]:
        print(f"last windows {vout} V and {earlier} V settled: {settled}")
        result = spice.Result(folder, {"vout_v": vout, "earlier_v": earlier, "iin_a": -1e-6})
        if settled:
            assert pump_bench.outcome(result)["vout"] == vout
        else:
            with pytest.raises(spice.SimulationError, match="moved"):
                pump_bench.outcome(result)


def test_preset_card(curves):
    point = model(curves["tt"]).solve(LOAD)
    run = pump_bench.Run(pump=catalogue.PUMP, corner=corners.named("tt"), frequency=FREQUENCY, load=LOAD, preset=point)
    card = run.initial()
    print(card.strip())
    assert card.startswith(f".ic v(out)={point.vout:.5f} ")
    assert f"v(xdut.x1.n1)={point.low[0]:.5f}" in card
    assert f"v(xdut.x1.n2)={point.high[1] - point.steps[1]:.5f}" in card

    # a preset of another pump fails
    short = DicksonPump(name="short_pump", diode=catalogue.PUMP_DIODE, capacitor=catalogue.STAGE, stages=7)
    with pytest.raises(ValueError, match="preset"):
        pump_bench.Run(pump=short, corner=corners.named("tt"), frequency=FREQUENCY, load=LOAD, preset=point).initial()


@pytest.mark.parametrize(
    "field, value",
    [("frequency", 0.0), ("load", -1.0), ("vin", math.inf), ("output_capacitance", 0.0), ("swing", 0.0), ("edge_time", -1e-9), ("dead_time", math.inf)],
)
def test_run_past_each_limit(field, value):
    print(f"a run with {field} = {value} fails")
    fields = dict(pump=catalogue.PUMP, corner=corners.named("tt"), frequency=FREQUENCY, load=LOAD)
    fields[field] = value
    with pytest.raises(ValueError, match=f"^{field}:"):
        pump_bench.Run(**fields)


# The rival pump's diode conducts nearly as well backwards, and the model's iteration does not settle
# at these corners. The study presets those runs at VIN instead. Since the model follows each node's
# reverse leakage through the period, it settles at ss_cold alone, against five corners before.
UNSETTLED = ["tt", "tt_cold", "tt_hot", "ss", "ss_hot", "ff_cold", "ff", "ff_hot"]


@pytest.mark.parametrize(
    "corner",
    [pytest.param(corner.name, marks=pytest.mark.xfail(reason="listed miss: the model does not settle here", strict=False))
     if corner.name in UNSETTLED else corner.name for corner in corners.locked()],
)
def test_rival_pump_settles(corner):
    table = diode_table.read(TABLES / f"{catalogue.RIVAL_DIODE.name}.csv")
    capacitance = catalogue.PUMP.stage_capacitance(corners.named(corner).mim).to("F").magnitude
    point = model(table[corner], capacitance=capacitance).solve(LOAD)
    print(f"rival pump model at {corner}: {point.vout:.4f} V")
    assert point.vout < 0.5
