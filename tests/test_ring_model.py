"""Clock frequency model tests"""

import math

import numpy as np
import pytest

from pegpump import catalogue, corners, spice
from pegpump.cells.gate_row import Gate
from pegpump.models import inverter_table, ring_model

# The bench's clock at each corner that oscillates, Hz, from one run of make ring-model with the
# p-well at 0.20 V. The loop does not oscillate at fs_cold, fs and fs_hot.
SIMULATED = {
    "tt": 9.76e5,
    "tt_cold": 1.766e5,
    "tt_hot": 3.545e6,
    "ss_cold": 4.4e4,
    "ss": 3.414e5,
    "ss_hot": 1.597e6,
    "ff_cold": 5.318e5,
    "ff": 2.325e6,
    "ff_hot": 6.802e6,
    "sf_cold": 2.484e4,
    "sf": 3.279e5,
    "sf_hot": 2.076e6,
}

# Edges of the cycle, each with a delay of 1 ns unless a test slows it
EDGES = [(step.net, step.direction) for step in ring_model.CYCLE]


@pytest.fixture(scope="module")
def table():
    return inverter_table.read(ring_model.TABLE)


@pytest.fixture(scope="module")
def loop():
    return ring_model.Loop()


# -- the loop against its netlists


def test_cycle_follows_the_netlists(loop):
    print("each edge of the cycle and the gate that drives it")
    for step in ring_model.CYCLE:
        gate = loop.driver(step.net)
        print(f"  {step.net} {step.direction}s on {', '.join(step.inputs)}: {gate.cell.name} of inputs {', '.join(loop.inputs(gate))}")

    # check the non-overlap latch and the joins that close the loop
    assert sorted(loop.inputs(loop.driver("PHASE1"))) == ["DELAY2", "PHASE2"]
    assert sorted(loop.inputs(loop.driver("PHASE2"))) == ["INB", "PHASE1"]
    assert loop.inputs(loop.driver("N1")) == ("PHASE2",)
    assert loop.inputs(loop.driver("INB")) == ("OUT",)
    assert loop.inputs(loop.driver("DELAY2")) == ("DELAY1",)


def test_bench_joins_the_loop_alike():
    print("the bench puts the ring's IN on PHASE2 and the generator's IN on the ring's OUT")
    lines = ring_model.DECK.read_text().splitlines()
    assert "xring phase2 out supply 0 well ring_oscillator" in lines
    assert "xnonoverlap out phase1 phase2 supply 0 well nonoverlap" in lines
    assert catalogue.RING_OSCILLATOR.ports[:2] == ("IN", "OUT")
    assert catalogue.NONOVERLAP.ports[:3] == ("IN", "PHASE1", "PHASE2")


class Row:
    """A stand-in for a cell of the loop with gates of its own."""

    def __init__(self, gates):
        self.rows = gates

    def gates(self):
        return self.rows


def test_other_latch_fails():
    print("a latch whose PHASE1 takes INB in place of DELAY2 fails the cycle's check")
    gates = catalogue.NONOVERLAP.gates()
    changed = [Gate(gate.cell, gate.nets | {"A": "INB"}) if gate.nets.get("OUT") == "PHASE1" else gate for gate in gates]
    with pytest.raises(ValueError, match="PHASE1 rises once DELAY2 and PHASE2 are low, but its NOR takes INB and PHASE2"):
        ring_model.Loop(nonoverlap=Row(changed))

    print("a ring of two inverters leaves N2 without a driver")
    short = [gate for gate in catalogue.RING_OSCILLATOR.gates() if gate.nets["OUT"] != "N2"]
    with pytest.raises(ValueError, match="0 gates drive N2"):
        ring_model.Loop(ring=Row(short))


def test_capacitance_by_hand(loop):
    # take N1 by hand: the first ring inverter's drains and the second's gates, from the SPICE view
    drains = 2.32 * 1.210 + (16.58 - 8) * 0.032303 + 8 * 0.17953 + 2 * (0.145 * 0.7682 + (1.29 - 1) * 0.091602 + 1 * 0.23916)
    gates = 8 * (8.3247 * 0.35 + 2 * 0.23929) + 2 * 1 * (8.1633 * 0.35 + 2 * 0.020)
    by_hand = 1e-15 * (drains + gates)
    print(f"N1: {loop.capacitance('N1') * 1e15:.3f} fF in the model, {by_hand * 1e15:.3f} fF by hand")
    assert loop.capacitance("N1") == pytest.approx(by_hand, rel=1e-9)

    # check that each phase carries a buffer's first stage beside the latch and the ring
    print(f"PHASE2: {loop.capacitance('PHASE2') * 1e15:.2f} fF, PHASE1: {loop.capacitance('PHASE1') * 1e15:.2f} fF")
    assert loop.capacitance("PHASE2") > loop.capacitance("PHASE1") > loop.capacitance("N1")


def test_pull_widths(loop):
    print("a NOR's eight series stacks of 1 um count as 4 um, and each input's nFET as 8 um")
    assert loop.pull_width("PHASE1", "rise") == pytest.approx(4.0)
    assert loop.pull_width("PHASE1", "fall") == pytest.approx(8.0)
    assert loop.pull_width("N1", "rise") == pytest.approx(2.0)
    assert loop.pull_width("N1", "fall") == pytest.approx(8.0)


# -- currents and inputs


def test_interpolation(table):
    plain, biased = table["tt", "nfet", 0.30, 0.0], table["tt", "nfet", 0.30, 0.3]
    middle = ring_model.current(table, "tt", "nfet", 0.30, 0.15)
    print(f"nFET at tt and 0.30 V: {plain:.4g} A/um plain, {middle:.4g} A/um at 0.15 V, {biased:.4g} A/um biased")
    assert ring_model.current(table, "tt", "nfet", 0.30, 0.0) == pytest.approx(plain, rel=1e-12)
    assert ring_model.current(table, "tt", "nfet", 0.30, 0.3) == pytest.approx(biased, rel=1e-12)
    assert middle == pytest.approx(math.sqrt(plain * biased), rel=1e-12)

    # check VIN between two tabled supplies
    low, high = table["tt", "pfet", 0.25, 0.0], table["tt", "pfet", 0.27, 0.0]
    assert ring_model.current(table, "tt", "pfet", 0.26, 0.0) == pytest.approx(math.sqrt(low * high), rel=1e-12)
    assert ring_model.current(table, "tt", "pfet", 0.27, 0.0) == pytest.approx(high, rel=1e-12)


@pytest.mark.parametrize(
    "keywords, message",
    [
        ({"vin": 0.249}, "vin: 0.249 V lies outside the table's 0.25 V to 0.3 V"),
        ({"vin": 0.301}, "vin: 0.301 V lies outside"),
        ({"vin": math.nan}, "vin: nan is not a number"),
        ({"well": -0.001}, "well: -0.001 V lies outside the table's 0 V to 0.3 V"),
        ({"well": 0.301}, "well: 0.301 V lies outside"),
        ({"well": "0.2"}, "well: '0.2' is not a number"),
        ({"k": 0.0}, "k: 0.0 is not a positive number"),
        ({"k": math.inf}, "k: inf is not a positive number"),
        ({"corner": "tt_mm"}, "holds no corner named 'tt_mm'"),
    ],
    ids=["vin low", "vin high", "vin nan", "well low", "well high", "well text", "k zero", "k infinite", "corner"],
)
def test_inputs_past_their_limits(table, keywords, message):
    arguments = {"corner": "tt", "vin": 0.30, "well": 0.2, "k": ring_model.K} | keywords
    print(f"{keywords} fails with {message!r}")
    with pytest.raises(ValueError, match=message.replace("(", r"\(")):
        ring_model.clock(table, **arguments)


def test_inputs_at_their_limits(table):
    print("VIN and the p-well at the table's ends give a clock")
    for vin in (0.25, 0.30):
        for well in (0.0, 0.3):
            frequency = ring_model.clock(table, "tt", vin, well).frequency
            print(f"  VIN {vin} V, p-well {well} V: {frequency / 1e3:.1f} kHz")
            assert frequency > 0


def test_missing_table(tmp_path):
    print("a missing table fails, in the module and in its command")
    with pytest.raises(ValueError, match="no file"):
        inverter_table.read(tmp_path / "none.csv")
    assert ring_model.main(["--table", str(tmp_path / "none.csv"), "--out", str(tmp_path / "out")]) == 1


def test_garbled_table(tmp_path):
    print("a table with a word for a current fails")
    lines = ring_model.TABLE.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("tt,"))
    lines[index] = lines[index].rsplit(",", 1)[0] + ",x"
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        inverter_table.read(path)
    assert ring_model.main(["--table", str(path), "--out", str(tmp_path / "out")]) == 1

    print("a table without tt gives no clock at tt")
    path.write_text("\n".join(line for line in ring_model.TABLE.read_text().splitlines() if not line.startswith("tt,")) + "\n")
    with pytest.raises(ValueError, match="no corner named 'tt'"):
        ring_model.clock(inverter_table.read(path), "tt")


def test_edges_scale_with_k(table):
    one, two = ring_model.clock(table, "tt", k=1.0), ring_model.clock(table, "tt", k=2.0)
    print(f"tt: {one.period * 1e9:.1f} ns with K of 1, {two.period * 1e9:.1f} ns with K of 2")
    assert two.period == pytest.approx(2 * one.period, rel=1e-12)


# -- later arrivals


def test_later_in_both_orders():
    print("later picks the later of two unequal arrivals in either order")
    assert ring_model.later(1e-9, 3e-9) == 3e-9
    assert ring_model.later(3e-9, 1e-9) == 3e-9
    with pytest.raises(ValueError, match="no arrival"):
        ring_model.later()
    with pytest.raises(ValueError, match="not a finite time"):
        ring_model.later(1e-9, math.nan)


def delays(**slower):
    """Every edge at 1 ns, with the named edges, as NET_direction, at their own delays."""
    found = {edge: 1e-9 for edge in EDGES}
    for name, delay in slower.items():
        net, direction = name.rsplit("_", 1)
        found[(net, direction)] = delay
    return found


@pytest.mark.parametrize(
    "output, first, second",
    [
        (("PHASE1", "rise"), ("DELAY2", "fall"), ("PHASE2", "fall")),
        (("PHASE2", "rise"), ("INB", "fall"), ("PHASE1", "fall")),
        (("PHASE1", "fall"), ("PHASE1", "rise"), ("DELAY2", "rise")),
    ],
    ids=["PHASE1 rises after both inputs fall", "PHASE2 rises after both inputs fall", "PHASE1 falls only after it rose"],
)
def test_edge_waits_for_the_later_arrival(output, first, second):
    # slow each of the two arrivals in turn, so that each is the later one once
    for late, early in ((first, second), (second, first)):
        times = ring_model.arrivals(delays(**{f"{late[0]}_{late[1]}": 50e-9}))
        print(f"{late} late: {late} at {times[late] * 1e9:.0f} ns, {early} at {times[early] * 1e9:.0f} ns, {output} at {times[output] * 1e9:.0f} ns")
        assert times[late] > times[early]
        assert times[output] == pytest.approx(times[late] + 1e-9)


def test_missing_delay():
    print("a cycle without a delay for one of its edges fails")
    partial = delays()
    del partial["OUT", "rise"]
    with pytest.raises(ValueError, match="no delay for OUT's rise"):
        ring_model.arrivals(partial)


# -- the window


def test_window():
    print("within 1.3 either way, and not past it")
    assert ring_model.within(1.3e6, 1e6) and ring_model.within(1e6, 1.3e6)
    assert not ring_model.within(1.31e6, 1e6) and not ring_model.within(1e6, 1.31e6)
    assert ring_model.within(1.0e6, 2e6, factor=2.0)
    for model_hz, simulated_hz, factor, message in [
        (0.0, 1e6, 1.3, "model_hz"),
        (1e6, -1e6, 1.3, "simulated_hz"),
        (1e6, math.nan, 1.3, "simulated_hz"),
        (1e6, 1e6, 1.0, "factor"),
        (1e6, 1e6, math.inf, "factor"),
    ]:
        with pytest.raises(ValueError, match=message):
            ring_model.within(model_hz, simulated_hz, factor)


def test_window_catches_a_halved_clock(table):
    print(f"at each corner where the model lies within {ring_model.FACTOR:g} of the bench, a halved clock lies outside")
    inside = 0
    for corner, simulated in SIMULATED.items():
        model = ring_model.clock(table, corner).frequency
        agrees = ring_model.within(model, simulated)
        print(f"  {corner}: model {model / 1e3:.1f} kHz, bench {simulated / 1e3:.1f} kHz, ratio {model / simulated:.3f}, within {agrees}")
        if agrees:
            inside += 1
            assert not ring_model.within(model, simulated / 2)
    assert inside > 0


# -- the bench's waveforms


def waves(period=1e-6, stop=40e-6, phase1=True, chirp=0.0):
    """Waveforms as the bench writes them: two clipped sines a half period apart, with a period that may grow."""
    times = np.linspace(0, stop, 20001)
    phase = 2 * np.pi * (times / period) * (1 + chirp * times / stop)
    second = np.clip(0.15 + 0.3 * np.sin(phase), 0, 0.3)
    first = np.clip(0.15 - 0.3 * np.sin(phase), 0, 0.3) if phase1 else np.full_like(times, 0.01)
    return np.column_stack([times, first, times, second])


def test_measure_a_clean_clock():
    frequency = ring_model.measure_numbers(waves(), 0.3, 10e-6, "synthetic")
    print(f"a 1 MHz synthetic loop measures {frequency / 1e6:.5f} MHz")
    assert frequency == pytest.approx(1e6, rel=1e-4)


def test_measure_refuses_a_loop_that_does_not_oscillate():
    print("a flat PHASE2, a PHASE1 that does not follow and a drifting period each fail")
    flat = waves()
    flat[:, 3] = 0.277
    with pytest.raises(spice.SimulationError, match="did not oscillate.*between 0.277 V and 0.277 V"):
        ring_model.measure_numbers(flat, 0.3, 10e-6, "synthetic")
    with pytest.raises(spice.SimulationError, match="PHASE1 rose through VIN / 2 0 times"):
        ring_model.measure_numbers(waves(phase1=False), 0.3, 10e-6, "synthetic")
    with pytest.raises(spice.SimulationError, match="the period moved"):
        ring_model.measure_numbers(waves(chirp=-0.3), 0.3, 10e-6, "synthetic")

    # refuse too few cycles after the start
    with pytest.raises(spice.SimulationError, match="fewer than 9"):
        ring_model.measure_numbers(waves(), 0.3, 33e-6, "synthetic")


def test_garbled_waveforms(tmp_path):
    print("a run without its waveforms, or with a word or columns apart in them, fails")
    result = spice.Result(tmp_path)
    with pytest.raises(spice.SimulationError, match="no phases.txt"):
        ring_model.measure(result, 0.3, 1e-6)
    (tmp_path / "phases.txt").write_text("0 0.1 0 x\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        ring_model.measure(result, 0.3, 1e-6)
    apart = waves()
    apart[:, 2] += 1e-9
    with pytest.raises(ValueError, match="share one time"):
        ring_model.measure_numbers(apart, 0.3, 10e-6, "synthetic")
    with pytest.raises(ValueError, match="four columns"):
        ring_model.measure_numbers(waves()[:, :3], 0.3, 10e-6, "synthetic")


# -- second simulations


def test_fitted_constant(table, tmp_path):
    print(f"the fit run at {ring_model.FIT_CORNER} with the p-well at {ring_model.FIT_WELL:g} V")
    outcome = ring_model.simulate([ring_model.FIT_CORNER], tmp_path, table, ring_model.FIT_VIN, ring_model.FIT_WELL)[ring_model.FIT_CORNER]
    if isinstance(outcome, spice.SimulationError):
        raise outcome
    refitted = ring_model.fit(outcome, table)
    print(f"bench {outcome / 1e6:.4f} MHz; K refitted {refitted:.4f} against the module's {ring_model.K:g}")
    assert refitted == pytest.approx(ring_model.K, rel=0.01)


def test_second_simulation(table, tmp_path):
    print(f"the bench at tt with the p-well at {ring_model.WELL:g} V")
    outcome = ring_model.simulate(["tt"], tmp_path, table)["tt"]
    if isinstance(outcome, spice.SimulationError):
        raise outcome
    model = ring_model.clock(table, "tt").frequency
    print(f"tt: model {model / 1e3:.1f} kHz, bench {outcome / 1e3:.1f} kHz, ratio {model / outcome:.3f}")
    assert ring_model.within(model, outcome)
    assert not ring_model.within(model, outcome / 2)


def test_runs_of_other_voltages_are_refused(tmp_path):
    print("a bench run outside the table's VIN or p-well fails before ngspice starts")
    tt = corners.named("tt")
    with pytest.raises(ValueError, match="vin"):
        ring_model.job(tt, tmp_path / "run", 1e-6, vin=0.2)
    with pytest.raises(ValueError, match="well"):
        ring_model.job(tt, tmp_path / "run", 1e-6, well=0.35)


def test_fit_refuses_a_clock_that_is_not_positive(table):
    print("a fit to no clock, or to a clock that is not a number, fails")
    for simulated in (0.0, -1e6, math.nan, None):
        with pytest.raises(ValueError, match="simulated_hz"):
            ring_model.fit(simulated, table)


def test_report_lists_a_failed_run(table):
    print("a corner whose loop did not oscillate stands in the report as a failed run, never as a clock")
    failed = spice.SimulationError("runs/fs: the loop did not oscillate; PHASE2 rose through VIN / 2 0 times")
    text = ring_model.report(table, 1.5e6, {"tt": 9.76e5, "fs": failed})
    print(text)
    fs = next(line for line in text.splitlines() if line.startswith("| fs |"))
    assert "run failed, the loop did not oscillate" in fs and fs.endswith("| no, run failed |")
    assert " 0 Hz" not in text and "| 0 " not in text
    tt = next(line for line in text.splitlines() if line.startswith("| tt |"))
    assert "976 kHz" in tt and tt.endswith("| yes |")

    # name a failed fit run in place of its K
    assert ring_model.report(table, failed, {"tt": 9.76e5}).startswith("The fit run at tt failed")
