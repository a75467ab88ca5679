"""Native clock drive study tests"""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pegpump import corners, spice
from pegpump.models import clock_figures, diode_table, loop_gain, startup_figures, steady_figures
from pegpump.studies import clock_floor, native_clock, native_forms

ROOT = Path(__file__).resolve().parents[1]


def cubed_pole(gain, pole, frequencies):
    """Three equal single-pole stages of DC gain `gain` and pole `pole` Hz."""
    stage = gain / (1 + 1j * frequencies / pole)
    return stage**3


def test_loop_of_three_poles_by_hand():
    # three equal poles reach -180 degrees at sqrt(3) times the pole, where |L| is the DC gain over 2, cubed
    frequencies = np.logspace(2, 9, 701)
    loop = loop_gain.measure(frequencies, cubed_pole(4.0, 1e6, frequencies))
    print(f"loop: {loop.words()}; by hand 8 at {math.sqrt(3):.4f} MHz")
    assert loop.crossing == pytest.approx(math.sqrt(3) * 1e6, rel=1e-3)
    assert loop.gain == pytest.approx(8.0, rel=1e-3)
    assert loop.low == pytest.approx(64.0, rel=1e-3) and not loop.latches


@pytest.mark.parametrize("gain, starts", [(2 * 1.001 ** (1 / 3), True), (2 * 0.999 ** (1 / 3), False)])
def test_loop_margin_limit(gain, starts):
    # a stage gain of 2 * 2 ** (1/3) puts |L| at 2 where the phase reaches -180 degrees
    stage = gain * 2 ** (1 / 3)
    frequencies = np.logspace(2, 9, 1401)
    loop = loop_gain.measure(frequencies, cubed_pole(stage, 1e6, frequencies))
    print(f"stage gain {stage:.5f}: {loop.words()}, starts {loop.starts()}")
    assert loop.starts() is starts


def test_loop_that_latches():
    frequencies = np.logspace(2, 9, 701)
    loop = loop_gain.measure(frequencies, -cubed_pole(1.5, 1e6, frequencies))
    print(f"a loop of positive feedback at DC: {loop.words()}")
    assert loop.latches


def test_loop_that_never_turns():
    frequencies = np.logspace(2, 9, 701)
    loop = loop_gain.measure(frequencies, 3.0 / (1 + 1j * frequencies / 1e6))
    print(f"one pole never reaches -180 degrees: {loop.words()}")
    assert loop.crossing is None and not loop.starts()


@pytest.mark.parametrize("frequencies, values, words", [([1e3], [1.0], "two"), ([1e3, 1e4], [1.0, 0.0], "zero"), ([1e3, 1e4], [1.0], "two")])
def test_loop_refuses(frequencies, values, words):
    print(f"frequencies {frequencies} and values {values} fail on {words!r}")
    with pytest.raises(ValueError, match=words):
        loop_gain.measure(frequencies, values)


@pytest.mark.parametrize(
    "text, words",
    [(None, "no such file"), ("1e3 2 0\n1e4 2\n", "numbers"), ("1e4 2 0\n1e3 2 0\n", "does not rise"), ("1e3 nan 0\n1e4 2 0\n", "finite")],
)
def test_loop_file_refuses(tmp_path, text, words):
    path = tmp_path / "loop.txt"
    if text is not None:
        path.write_text(text)
    print(f"a loop file {'missing' if text is None else repr(text)} fails on {words!r}")
    with pytest.raises(ValueError, match=words):
        loop_gain.read(path)


def test_single_stage_needs_its_figures():
    print("a loop bench that printed no load_gmbs fails")
    with pytest.raises(ValueError, match="load_gmbs"):
        loop_gain.single_stage({"pull_down_gm": 1e-5}, 1e-13)


def test_form1_loop_against_hand(tmp_path):
    # the AC loop of form 1 at tt beside the hand model from the same run's small-signal figures
    ring = native_forms.FORM_1
    decks, netlist = native_clock.prepare_ring(ring, tmp_path)
    result = spice.run(decks["loop"], tmp_path / "loop_run", corners.named("tt"), {"vdd": native_clock.VIN}, files=[netlist])
    simulated = loop_gain.measure(*loop_gain.read(result.file("loop.txt")))
    hand = loop_gain.single_stage(result.figures, native_forms.mim_capacitance(ring.stage.node)).loop()
    print(f"form 1 at tt: ngspice {simulated.words()}; by hand {hand.words()}")
    assert simulated.low == pytest.approx(hand.low, rel=0.1)
    assert simulated.crossing == pytest.approx(hand.crossing, rel=0.2)
    assert simulated.gain == pytest.approx(hand.gain, rel=0.3)


def waveform(frequency, time, swing=0.3):
    """A differential sine pair around VIN / 2 of `swing` peak to peak."""
    outp = 0.15 + swing / 2 * np.sin(2 * np.pi * frequency * time)
    return outp, 0.3 - outp


def test_ring_run_by_hand():
    time = np.linspace(0, 40e-6, 40001)
    outp, outn = waveform(1.25e6, time)
    run = native_clock.ring_run(time, outp, outn, -2e-6 * np.ones_like(time), 0.3)
    print(f"a sine of 1.25 MHz reads {run.frequency / 1e6:.5f} MHz, early over settled {run.mode_change():+.5f}, supply {1e6 * run.supply:.3f} uA")
    assert run.frequency == pytest.approx(1.25e6, rel=1e-4) and run.mode_change() == pytest.approx(0, abs=1e-4)
    assert run.supply == pytest.approx(2e-6, rel=1e-6) and run.high == pytest.approx(0.3, abs=1e-3)


def test_ring_run_sees_a_second_mode():
    # twice the clock for the first 20 periods, then the clock
    time = np.linspace(0, 60e-6, 120001)
    phase = np.where(time < 10e-6, 2 * 2e6 * time, 2 * 2e6 * 10e-6 + 2e6 * (time - 10e-6))
    outp = 0.15 + 0.15 * np.sin(2 * np.pi * phase)
    run = native_clock.ring_run(time, outp, 0.3 - outp, np.zeros_like(time), 0.3)
    print(f"a ring that starts at twice its clock: early over settled {run.mode_change():+.3f}")
    assert run.mode_change() == pytest.approx(1.0, rel=1e-3)


def test_ring_run_skips_ripple_at_rest():
    # 1 mV of ripple at 30 MHz for the first 2 us, then a clock of 2 MHz
    time = np.linspace(0, 40e-6, 400001)
    ripple = 0.001 * np.sin(2 * np.pi * 30e6 * time)
    clock = 0.15 * np.sin(2 * np.pi * 2e6 * (time - 2e-6))
    difference = np.where(time < 2e-6, ripple, clock)
    run = native_clock.ring_run(time, 0.15 + difference / 2, 0.15 - difference / 2, np.zeros_like(time), 0.3)
    print(f"ripple then 2 MHz: {run.rises} rises, {run.frequency / 1e6:.4f} MHz, early over settled {run.mode_change():+.4f}")
    assert run.frequency == pytest.approx(2e6, rel=1e-3) and run.mode_change() == pytest.approx(0, abs=1e-3) and run.rises == 75


@pytest.mark.parametrize("amplitude, rises", [(0.0149, 0), (0.0151, 10)])
def test_swinging_rises_hysteresis(amplitude, rises):
    time = np.linspace(0, 10e-6, 100001)
    found = native_clock.swinging_rises(time, amplitude * np.sin(2 * np.pi * 1e6 * time), 0.015)
    print(f"{1e3 * amplitude:g} mV against 15 mV: {len(found)} rises")
    assert len(found) in (rises, rises - 1)


@pytest.mark.parametrize("frequency, swing, runs", [(0.5e6, 0.3, False), (1e6, 0.3, True), (1e6, 0.029, False), (1e6, 0.031, True)])
def test_ring_run_limits(frequency, swing, runs):
    # 30 microseconds hold 15 periods at 0.5 MHz, too few, and 30 at 1 MHz; the swing must pass a tenth of VIN
    time = np.linspace(0, 31.5e-6, 63001)
    outp, outn = waveform(frequency, time, swing)
    run = native_clock.ring_run(time, outp, outn, np.zeros_like(time), 0.3)
    print(f"{frequency / 1e6:g} MHz of {1e3 * swing:g} mV: {run.rises} rises, runs {run.runs}")
    assert run.runs is runs


def test_ring_frequency_against_its_spectrum(tmp_path):
    # the chosen ring at tt from rest, its clock from crossings beside the peak of its spectrum
    ring = native_forms.FORM_4
    decks, netlist = native_clock.prepare_ring(ring, tmp_path)
    result = spice.run(decks["ring"], tmp_path / "ring_run", corners.named("tt"), {"vdd": native_clock.VIN, "stop": "40u"}, files=[netlist])
    time, columns = native_clock.read_waveforms(result.file("ring.txt"), ("outp", "outn", "current"))
    run = native_clock.ring_run(time, columns["outp"], columns["outn"], columns["current"], native_clock.VIN)
    grid = np.linspace(20e-6, time[-1], 2**16)
    signal = np.interp(grid, time, columns["outp"] - columns["outn"])
    spectrum = np.abs(np.fft.rfft((signal - signal.mean()) * np.hanning(len(grid))))
    peak = np.fft.rfftfreq(len(grid), grid[1] - grid[0])[np.argmax(spectrum)]
    print(f"the ring at tt: {run.frequency / 1e6:.4f} MHz from crossings, {peak / 1e6:.4f} MHz from its spectrum")
    assert run.frequency == pytest.approx(peak, rel=0.05)


@pytest.mark.parametrize("text, words", [(None, "no such file"), ("0 0.1 0.2\n", "numbers"), ("0 0.1 0.2 1\n0 0.1 0.2 1\n", "does not rise")])
def test_waveforms_refuse(tmp_path, text, words):
    path = tmp_path / "ring.txt"
    if text is not None:
        path.write_text(text)
    print(f"a ring file {'missing' if text is None else repr(text)} fails on {words!r}")
    with pytest.raises(ValueError, match=words):
        native_clock.read_waveforms(path, ("outp", "outn", "current"))


@pytest.mark.parametrize(
    "trials, lowest, monotonic",
    [
        ({0.20: False, 0.21: True, 0.22: True}, 0.21, True),
        ({0.19: True, 0.20: False, 0.21: True, 0.22: True}, 0.21, False),
        ({0.20: False, 0.21: True, 0.22: False, 0.23: True}, 0.23, False),
        ({0.20: False, 0.21: False}, None, True),
    ],
)
def test_lowest_start(trials, lowest, monotonic):
    print(f"trials {trials}: lowest {lowest}, monotonic {monotonic}")
    assert native_clock.lowest_start(trials) == (lowest, monotonic)


def test_lowest_start_needs_trials():
    with pytest.raises(ValueError, match="no trial"):
        native_clock.lowest_start({})


def test_clock_modes_by_hand():
    time = np.linspace(0, 60e-6, 240001)
    phase = np.where(time < 5e-6, 2 * 4e6 * time, 2 * 4e6 * 5e-6 + 4e6 * (time - 5e-6))
    clock = 0.15 + 0.15 * np.sin(2 * np.pi * phase)
    change = native_clock.clock_modes(time, clock, 0.3)
    print(f"20 periods at 8 MHz, then 4 MHz: early over settled {change:+.4f}")
    assert change == pytest.approx(1.0, rel=1e-3)
    assert native_clock.clock_modes(time[:2000], clock[:2000], 0.3) is None


def steady(frequency=2e6, swing=0.98, edge=0.03, dead=0.05, supply=50e-6):
    """Steady figures of a run with the clock shape given."""
    clock = clock_figures.Figures(frequency, swing, 0.001, dead, edge, 0.45, 0.45, supply, 0.3, 1.05)
    return steady_figures.Figures(1.05, 20, clock, supply, supply, 1.05, 0.3, 2e6, 10.0)


def startup(supply=60e-6):
    return startup_figures.Figures(1e-3, supply, True, 1.1e-3, 1.0, 100.0)


@pytest.mark.parametrize(
    "name, figures, floor, words",
    [
        ("tt", steady(frequency=0.999e6), 1e6, "under the floor"),
        ("tt", steady(frequency=1.001e6), 1e6, None),
        ("tt", steady(swing=0.969), None, "swing 96.9%"),
        ("tt", steady(swing=0.971), None, None),
        ("tt_cold", steady(swing=0.989), None, "swing 98.9%"),
        ("ss_cold", steady(swing=0.5, edge=0.2), None, None),
        ("tt", steady(edge=0.0501), None, "edges"),
        ("tt", steady(dead=0.0199), None, "dead time"),
        ("ss_cold", steady(dead=0.0199), None, "dead time"),
        ("tt", steady(supply=99.1e-6), None, "steady VIN current"),
        ("tt", steady(supply=98.9e-6), None, None),
        ("tt_cold", steady(swing=0.995), "no clock floor up to 10 MHz at this shape", "no clock floor"),
    ],
)
def test_misses(name, figures, floor, words):
    found = native_clock.misses(name, figures, startup(), floor)
    print(f"{name}: {found}")
    assert (found == []) if words is None else any(words in text for text in found)


@pytest.mark.parametrize("supply, missed", [(99.1e-6, True), (98.9e-6, False)])
def test_misses_startup_current(supply, missed):
    found = native_clock.misses("ff_hot", steady(), startup(supply), None)
    print(f"start-up current {1e6 * supply:g} uA: {found}")
    assert bool(found) is missed


def test_shapes_round_trip(tmp_path):
    path = tmp_path / "shapes.csv"
    written, left = native_clock.write_shapes({"tt": steady(swing=0.981, edge=0.032, dead=0.061), "ss_cold": spice.SimulationError("no run")}, path)
    shapes = clock_floor.read_shapes(path)
    print(f"written {written}: {shapes}, left out {left}")
    assert written == ["tt"] and shapes["tt"] == clock_floor.Shape(0.981, 0.032, 0.061) and "no clock" in left["ss_cold"]


@pytest.mark.parametrize("edge, dead, drawn", [(0.24, 0.199, True), (0.24, 0.201, False)])
def test_shapes_leave_out_a_clock_with_no_flat_top(tmp_path, edge, dead, drawn):
    # an edge of 24% is a ramp of 30%, so a dead time past 20% leaves no flat top
    written, left = native_clock.write_shapes({"ff_cold": steady(edge=edge, dead=dead)}, tmp_path / "shapes.csv")
    print(f"edge {edge}, dead {dead}: written {written}, left out {left}")
    assert (written == ["ff_cold"]) is drawn and ("can't draw" in left.get("ff_cold", "")) is not drawn


@pytest.mark.parametrize("text, words", [(None, "no file"), ("corner,swing_pct,edge_pct,dead_pct\ntt,98,x,2\n", "can't read"), ("corner,swing_pct\n", "no corner")])
def test_shapes_refuse(tmp_path, text, words):
    path = tmp_path / "shapes.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=words):
        clock_floor.read_shapes(path)


@pytest.mark.parametrize("swing, edge, dead, name", [(1.01, 0.05, 0.02, "swing"), (0.97, 0.0, 0.02, "edge"), (0.97, 0.4, 0.02, "edge and dead"), (0.97, 0.05, -0.01, "dead")])
def test_shape_limits(swing, edge, dead, name):
    print(f"swing {swing}, edge {edge}, dead {dead} fail on {name}")
    with pytest.raises(ValueError, match=f"^{name}"):
        clock_floor.Shape(swing, edge, dead)


def test_shape_ramp_is_the_whole_edge():
    print("an edge of 8% from 10% to 90% is a ramp of 10% over the whole swing")
    assert clock_floor.Shape(0.97, 0.08).ramp() == pytest.approx(0.10)


@pytest.mark.parametrize("device, width, length, words", [("nokit", 1, 1, "native"), ("nfet_05v0_nvt", 1, 0.5, "length"), ("nfet_03v3_nvt", 0.3, 0.5, "width")])
def test_fet_refuses(device, width, length, words):
    with pytest.raises(ValueError, match=words):
        native_forms.Fet(device, width, length)


def test_netlists_carry_no_m_on_own_subcircuits():
    text = native_forms.ring_netlist(native_forms.FORM_4) + native_forms.pump_netlist()
    own = [line for line in text.splitlines() if line.upper().startswith("X") and " sky130_fd_pr__" not in line]
    print(f"{len(own)} instances of the study's own subcircuits")
    assert own and not any(" m=" in line.lower() for line in own)


def test_pair_ring_closes_crossed():
    lines = [line for line in native_forms.ring_netlist(native_forms.FORM_4).splitlines() if line.startswith("X") and "native_ring_stage" in line]
    print("\n".join(lines))
    assert lines[0].split()[1:3] == ["OUTN", "OUTP"] and lines[-1].split()[3:5] == ["OUTP", "OUTN"]


def test_merged_diode_keeps_the_junctions():
    diode = native_forms.catalogue.PUMP_DIODE
    total = {"ad": 0.0, "as": 0.0}
    for line in diode.subckt().splitlines():
        for word in line.split():
            key, _, value = word.partition("=")
            if key in total:
                total[key] += float(value)
    words = native_forms.merged_diode(diode, "merged").split()
    merged = {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}
    print(f"fingers' ad and as {total}, merged {merged}")
    assert merged["m"] == merged["mult"] == diode.fingers
    assert merged["ad"] * diode.fingers == pytest.approx(total["ad"]) and merged["as"] * diode.fingers == pytest.approx(total["as"])


def test_booster_edits_apply_to_the_benches(tmp_path):
    for kind, edits in native_clock.BOOSTER_EDITS.items():
        text = native_clock.deck_text(native_clock.DECKS[kind], edits)
        print(f"{kind}: the study's copy names native_booster and no p-well")
        assert "native_booster" in text and "pwell" not in text


def test_deck_text_needs_its_placeholder(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* a deck\nx1 a b STAGE_NAME\n")
    with pytest.raises(ValueError, match="RING_NAME"):
        native_clock.deck_text(deck, {"RING_NAME": "ring"})


def test_device_current_by_hand():
    figures = {"nvt5_l15_vgs2": 2.0}
    current = native_clock.device_current(figures, native_forms.Fet("nfet_05v0_nvt", 25, 1.5, 8), "VIN")
    print(f"200 um at 2 uA per um: {1e6 * current:g} uA")
    assert current == pytest.approx(400e-6)


@pytest.mark.parametrize(
    "fet, gate, words",
    [
        (native_forms.Fet("nfet_05v0_nvt", 1, 1.2), "VIN", "no such device"),
        (native_forms.Fet("nfet_05v0_nvt", 1, 1.5), "0.3 V", "not one of"),
        (native_forms.Fet("nfet_05v0_nvt", 1, 2), "VIN", "not in the device figures"),
    ],
)
def test_device_current_refuses(fet, gate, words):
    with pytest.raises(ValueError, match=words):
        native_clock.device_current({"nvt5_l15_vgs2": 2.0}, fet, gate)


def test_hand_sizing_takes_each_device_at_its_gate():
    figures = {"nvt5_l15_vgs0": 0.01, "nvt5_l15_vgs1": 0.5, "nvt5_l15_vgs2": 2.0, "nvt5_l15_vgs3": 4.0}
    hand = native_clock.hand_sizing(figures, native_forms.OUTPUT, "tt")
    print(f"pull-up 200 um, pull-down 150 um: {hand}")
    assert hand.rise == pytest.approx(200 * 2.0e-6) and hand.top == pytest.approx(200 * 0.5e-6)
    assert hand.fall == pytest.approx(150 * 4.0e-6) and hand.leakage == pytest.approx(350 * 0.01e-6)


def test_lift_ratios_by_hand():
    # an 8 um capacitor of 2 fF/um2 with its edge term against 20 um by 0.9 um of 2.98 fF/um2, and a
    # reservoir of four 30 um units against two gates of 200 um by 1.5 um
    boot = 2e-15 * 8.15**2
    switch = 2.9768e-15 * 20 * 0.9
    reservoir = 4 * 2e-15 * 30.15**2
    gates = 2 * 2.9768e-15 * 200 * 1.5
    found = native_clock.lift_ratios(native_forms.FIRST_OUTPUT)
    print(f"by hand {boot / (boot + switch):.4f} and {reservoir / (reservoir + gates):.4f}, found {found}")
    assert found[0] == pytest.approx(boot / (boot + switch), rel=1e-3)
    assert found[1] == pytest.approx(reservoir / (reservoir + gates), rel=1e-3)


def flat_transistors(text, top):
    """Transistors under a subcircuit of a netlist, counted through its instances."""
    count = 0
    for words in (line.split() for line in native_forms.subcircuit_bodies(text)[top]):
        count += 1 if any(word.startswith("sky130_fd_pr__nfet") for word in words) else 0
        if not any(word.startswith("sky130_fd_pr__") for word in words):
            count += flat_transistors(text, words[-1])
    return count


@pytest.mark.parametrize("drive", (native_forms.DRIVE,) + native_forms.ATTEMPTS, ids=lambda drive: drive.name)
def test_drive_netlists_are_whole(drive):
    text = native_forms.booster_netlist(drive)
    defined = {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")}
    own = [line.split() for line in text.splitlines() if line.startswith("X") and " sky130_fd_pr__" not in line]
    counted = flat_transistors(text, drive.name)
    print(f"{drive.name}: {len(own)} own instances, {counted} transistors through the hierarchy, {drive.transistors()} from the forms")
    assert all(words[-1] in defined for words in own)
    assert not any("m=" in word for words in own for word in words)
    assert counted == drive.transistors()


def test_output_stage_connections():
    lines = {line.split()[0]: line.split() for line in native_forms.OUTPUT.subckt().splitlines() if line.startswith("X")}
    print("\n".join(" ".join(lines[name][:4]) for name in ("XSG1", "XSL1", "XHG1", "XKG1", "XKC1", "XKX1")))
    assert lines["XSG1"][1:4] == ["T1", "HG1", "G1"] and lines["XSL1"][1:4] == ["T1", "HL1", "L2"]
    assert lines["XHG1"][1:4] == ["X1", "XB1", "HG1"] and lines["XKG1"][1:4] == ["G1", "XB1", "VSS"]
    assert lines["XKC1"][1:4] == ["G1", "CLK2", "VSS"] and lines["XKX1"][1:4] == ["L2", "X2", "VSS"]


def test_misses_an_unsettled_supply():
    figures = steady()
    unsettled = steady_figures.Figures(None, 40, figures.clock, None, figures.window, 1.0, 0.3, 2e6, 10.0)
    found = native_clock.misses("sf_hot", unsettled, startup(), None)
    print(f"unsettled steady run: {found}")
    assert any("no steady VIN current" in text for text in found)


def test_misses_without_startup():
    print("a clean steady run with no start-up run misses nothing")
    assert native_clock.misses("tt", steady(), None, 1e6) == []


def test_report_attempts_lists_misses():
    attempt = native_forms.FOLLOWERS
    names = ["tt", "sf_hot"]
    found = {(attempt.name, "steady", "tt"): steady(swing=0.84), (attempt.name, "steady", "sf_hot"): spice.SimulationError("no clock")}
    text = native_clock.report_attempts([attempt], found, names)
    print(text)
    assert "| sf_hot | no clock |" in text and "tt: swing 84.0% under 97%" in text and "sf_hot: no clock" in text


@pytest.mark.parametrize("side, count, unit", [(30, 1, 30), (30.005, 2, 15.0), (80, 3, 26.665), (2, 1, 2)])
def test_mim_units(side, count, unit):
    found = native_forms.mim_units(side)
    lines = native_forms.mim("XC", "A", "B", side).splitlines()
    print(f"{side} um: {found}, {len(lines)} lines")
    assert found[0] == count and found[1] == pytest.approx(unit) and len(lines) == count * count


def test_mim_refuses_a_small_side():
    with pytest.raises(ValueError, match="under"):
        native_forms.mim_units(1.995)


def test_drawn_area_by_hand():
    # a finger of 2 um by 1 um takes 2.37 um by 1.58 um with its enclosure and diffusion, and a MIM of
    # 10 um takes 10.84 um a side with its spacing; the block holds two of the cell and a line of
    # three copies of the finger
    text = "\n".join([".subckt cell A B", "XM A A B B sky130_fd_pr__nfet_05v0_nvt w=2 l=1", "XC A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10", ".ends",
                      ".subckt top A B", "X1 A B cell", "X2 B A cell", "XM A A B B sky130_fd_pr__nfet_05v0_nvt w=2 l=1 mult=3 m=3", ".ends"])
    area = native_forms.drawn_area(text, "top")
    print(f"drawn area {area:.4f} um2")
    assert area == pytest.approx(2 * (2.37 * 1.58 + 10.84**2) + 3 * 2.37 * 1.58)


@pytest.mark.parametrize("text, top, words", [(".subckt top A\nXC A 0 sky130_fd_pr__cap_mim_m3_1 w=10\n.ends", "top", "no w and l"), (".subckt top A\n.ends", "other", "no such")])
def test_drawn_area_refuses(text, top, words):
    with pytest.raises(ValueError, match=words):
        native_forms.drawn_area(text, top)


@pytest.mark.parametrize("drive", (native_forms.DRIVE,) + native_forms.ATTEMPTS, ids=lambda drive: drive.name)
def test_drive_holds_kit_devices_alone(drive):
    # no resistor sets a period (fifth plan review, finding 29) and no ideal element stands in
    lines = [line for line in native_forms.booster_netlist(drive).splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    kinds = {word for line in lines for word in line.split() if word.startswith("sky130_fd_pr__")}
    print(f"{drive.name}: {len(lines)} instance lines of {sorted(kinds)}")
    assert all(line.startswith("X") for line in lines)
    assert kinds == {"sky130_fd_pr__nfet_05v0_nvt", "sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__cap_mim_m3_1"}


class FakeSearch:
    """A clock floor search that has found `index`, or None, after passing at `passing`."""

    def __init__(self, index, passing):
        self.index, self.passed = index, passing

    def floor(self):
        return self.index

    def passing(self):
        return self.passed


@pytest.mark.parametrize(
    "search, words",
    [
        (None, "no clock floor up to 10 MHz"),
        (FakeSearch(20, [20, 21]), None),
        (FakeSearch(None, [37, 36, 38]), "at or under 6.31 MHz"),
        (FakeSearch(None, []), "no clock tried passes"),
    ],
)
def test_floor_figure(search, words):
    found = native_clock.floor_figure(SimpleNamespace(search=search))
    print(f"{search and (search.index, search.passed)}: {found}")
    assert found == clock_floor.CLOCKS[20] if words is None else words in found


@pytest.mark.parametrize(
    "first, positive, passes",
    [(0.0, False, True), (-1e-12, False, False), (0.0, True, False), (1e-12, True, True)],
)
def test_read_rising_start(tmp_path, first, positive, passes):
    path = tmp_path / "table.txt"
    path.write_text(f"{first!r} 1\n1e-9 2\n")
    print(f"axis from {first!r}, positive {positive}: passes {passes}")
    if passes:
        assert diode_table.read_rising(path, 2, positive=positive)[1, 1] == 2
    else:
        with pytest.raises(ValueError, match="does not rise"):
            diode_table.read_rising(path, 2, positive=positive)
