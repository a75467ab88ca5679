"""Steady-state figures of the booster"""

import math

import numpy as np
import pytest

from pegpump.models import clock_figures, steady_figures
from pegpump.models.steady_figures import SPACING, extrapolate, read_log, settle, window_mean

VIN = 0.3
LOAD = 2e6
PERIOD = 1e-6
WINDOW = 20 * PERIOD


def stat(ticks):
    """A /proc/PID/stat line of ngspice with `ticks` of user time."""
    fields = ["S", "1", "1", "1", "0", "-1", "4194304", "607", "0", "1", "0", str(ticks), "0", "0", "0", "20"]
    return "4242 (ngspice) " + " ".join(fields)


def exponential(start, final, ratio, windows):
    """Window means that close in on `final` by `ratio` a window."""
    return [final + (start - final) * ratio ** count for count in range(windows)]


def log_text(means, settled, tolerance=1e-3, spacing=SPACING, load=LOAD):
    """The lines that the bench prints for its windows and their means."""
    lines = [stat(100), f"settle: period {PERIOD:g} s step {PERIOD / 100:g} s window {WINDOW:g} s load {load:g} ohm tolerance {tolerance:g} V spacing {spacing}"]
    for count, mean in enumerate(means, 1):
        start, end = (count - 1) * WINDOW, count * WINDOW
        lines.append(f"window_mean         =  {mean:.6e} from=  {start:.6e} to=  {end:.6e}")
        lines.append(f"settle: window {count} from {start:g} to {end:g}")
    lines += [f"settle: windows {len(means)} settled {settled}", stat(350)]
    return "\n".join(lines) + "\n"


def waveforms(windows, vout=1.0, current=10e-6, clock=True, points_per_period=40):
    """A run of `windows` windows with a steady VOUT, two opposite clocks of PERIOD and a steady current."""
    time = np.linspace(0, windows * WINDOW, windows * 20 * points_per_period + 1)
    phase = np.mod(time, PERIOD) / PERIOD
    clock1 = np.where((phase >= 0.05) & (phase < 0.45), VIN, 0.0) if clock else np.zeros_like(time)
    clock2 = np.where((phase >= 0.55) & (phase < 0.95), VIN, 0.0) if clock else np.zeros_like(time)
    columns = {
        "clock1": clock1,
        "clock2": clock2,
        "vin_current": np.full_like(time, -current),
        "pwell": np.full_like(time, 0.28),
        "vout": np.full_like(time, vout),
    }
    return time, columns


def test_a_geometric_run_extrapolates_to_its_limit():
    # 1.07 V closing on 0.985 V by half a window: the hand limit is 0.985 V
    first, second, third = exponential(1.07, 0.985, 0.5, 3)
    print(f"{first:.4f}, {second:.4f}, {third:.4f} V extrapolate to {extrapolate(first, second, third):.6f} V")
    assert extrapolate(first, second, third) == pytest.approx(0.985, abs=1e-12)

    # rising from below as well
    assert extrapolate(*exponential(0.9, 0.985, 0.8, 3)) == pytest.approx(0.985, abs=1e-12)


def test_means_that_turn_stand_at_the_last():
    print("means that rise then fall lie within the ripple")
    assert extrapolate(1.0, 1.001, 1.0005) == 1.0005


def test_a_run_whose_rise_grows_has_no_limit():
    print("a rise that does not shrink gives no extrapolation")
    assert extrapolate(1.0, 1.001, 1.0021) is None
    assert extrapolate(1.0, 1.001, 1.002) is None


def test_a_slow_fall_toward_the_row_reads_below_it():
    # the design review's case: 1.07 V falling to 0.985 V with a time constant of 0.89 ms, in windows of
    # 20 periods at 500 kHz, where a rule that stops on a slow drift would read above 1.0 V
    ratio = math.exp(-40e-6 / 0.89e-3)
    settling = settle(exponential(1.07, 0.985, ratio, 40))
    print(f"settled after {settling.windows} windows at {settling.vout:.6f} V")
    assert settling.vout is not None
    assert settling.vout < 1.0
    assert settling.vout == pytest.approx(0.985, abs=1e-3)


@pytest.mark.parametrize("start", [0.95, 1.05])
def test_presets_either_side_agree_through_ripple(start):
    # a microvolt of alternating ripple on each window mean, from presets 50 mV either side of 1.0 V
    ratio = math.exp(-1 / 33)
    means = [value + 1e-6 * (-1) ** count for count, value in enumerate(exponential(start, 1.0, ratio, 40))]
    settling = settle(means)
    print(f"preset {start} V: settled after {settling.windows} windows at {settling.vout:.6f} V")
    assert settling.vout == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("move, settles", [(0.99e-3, True), (1.01e-3, False)])
def test_a_move_just_past_the_tolerance_does_not_settle(move, settles):
    # flat means and then one window that moves, where the extrapolation is the last mean
    means = [1.0] * (2 * SPACING + 1) + [1.0 + move]
    settling = settle(means)
    print(f"a move of {move * 1e3:.2f} mV: {settling}")
    assert (settling.vout is not None) == settles
    assert settling.windows == 2 * SPACING + 2


def test_the_rule_waits_for_its_spacing():
    print(f"no run settles before window {2 * SPACING + 2}")
    assert settle([1.0] * (2 * SPACING + 1)).vout is None
    assert settle([1.0] * (2 * SPACING + 2)).windows == 2 * SPACING + 2


def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 3.0, 4.0])

    # a ramp's mean between 0.5 and 2.5 is its value at 1.5
    print(f"mean {window_mean(time, values, 0.5, 2.5)}")
    assert window_mean(time, values, 0.5, 2.5) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="no waveform"):
        window_mean(time, values, 3.0, 4.5)


def test_hand_figures():
    means = [1.0] * (2 * SPACING + 2)
    time, columns = waveforms(len(means), vout=1.0, current=10e-6)
    figures = steady_figures.measure(time, columns, VIN, read_log(log_text(means, 1)), cpu=2.5)
    lines = dict(line.split(" = ") for line in figures.lines())
    print(lines)

    # 1.0 V into 2 MOhm is 0.5 uW, and 10 uA from 0.30 V is 3 uW
    assert float(lines["vout_2meg"]) == pytest.approx(1.0)
    assert lines["pass_2meg"] == "1"
    assert float(lines["iin_ua"]) == pytest.approx(10.0)
    assert float(lines["eff_2meg_pct"]) == pytest.approx(100 * 0.5 / 3.0, rel=1e-5)
    assert float(lines["f_clk_hz"]) == pytest.approx(1 / PERIOD, rel=1e-3)
    assert float(lines["cpu_s"]) == 2.5


@pytest.mark.parametrize("vout, passed", [(0.999, "0"), (1.001, "1")])
def test_pass_just_either_side_of_the_row(vout, passed):
    means = [vout] * (2 * SPACING + 2)
    time, columns = waveforms(len(means), vout=vout)
    lines = dict(line.split(" = ") for line in steady_figures.measure(time, columns, VIN, read_log(log_text(means, 1)), 1.0).lines())
    print(f"VOUT {vout} V: pass_2meg {lines['pass_2meg']}")
    assert lines["pass_2meg"] == passed


def test_an_unsettled_run_gives_no_vout():
    # a steady fall of 1 mV a window has no limit
    means = [1.0 - 1e-3 * count for count in range(40)]
    time, columns = waveforms(len(means))
    lines = dict(line.split(" = ") for line in steady_figures.measure(time, columns, VIN, read_log(log_text(means, 0)), 1.0).lines())
    print(lines)
    assert "vout_2meg" not in lines and "pass_2meg" not in lines and "iin_ua" not in lines
    assert lines["settled"] == "0"
    assert float(lines["iin_window_ua"]) == pytest.approx(10.0)


def test_a_run_with_no_clock_gives_no_clock_figures():
    means = [0.2] * (2 * SPACING + 2)
    time, columns = waveforms(len(means), vout=0.2, clock=False)
    lines = dict(line.split(" = ") for line in steady_figures.measure(time, columns, VIN, read_log(log_text(means, 1)), 1.0).lines())
    print(lines)
    assert lines["clock_runs"] == "0"
    assert "f_clk_hz" not in lines


def test_the_rule_must_stop_where_the_bench_stopped():
    means = [1.0] * (2 * SPACING + 2)
    time, columns = waveforms(len(means))
    print("a bench that says it never settled, where the rule settles, fails")
    with pytest.raises(ValueError, match="the rule settles"):
        steady_figures.measure(time, columns, VIN, read_log(log_text(means, 0)), 1.0)


def test_no_current_in_a_settled_run_fails():
    means = [1.0] * (2 * SPACING + 2)
    time, columns = waveforms(len(means), current=-1e-6)
    with pytest.raises(ValueError, match="no current"):
        steady_figures.measure(time, columns, VIN, read_log(log_text(means, 1)), 1.0)


def test_an_unsettled_run_may_drive_current_back_into_vin():
    means = [1.0 - 1e-3 * count for count in range(40)]
    time, columns = waveforms(len(means), current=-1e-6)
    figures = steady_figures.measure(time, columns, VIN, read_log(log_text(means, 0)), 1.0)
    print(figures.lines())
    assert figures.supply is None
    assert figures.window == pytest.approx(-1e-6)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("load 2e+06 ohm", "load x ohm"), "can't be read"),
        (lambda text: text.replace("settle: window 2 ", "settle: window 3 ", 1), "follows window"),
        (lambda text: text + "settle: something else\n", "can't be read"),
        (lambda text: "\n".join(line for line in text.splitlines() if "settle: windows" not in line), "don't agree"),
        (lambda text: text.replace("window_mean ", "other_mean ", 1), "don't agree"),
        (lambda text: text.replace("spacing 10", "spacing 2.5"), "whole number"),
        (lambda text: "", "no load"),
    ],
    ids=["garbled setup", "windows out of order", "unknown line", "no end", "a mean missing", "broken spacing", "empty log"],
)
def test_garbled_log_fails(change, message):
    text = change(log_text([1.0] * (2 * SPACING + 2), 1))
    with pytest.raises(ValueError, match=message):
        read_log(text)


def write(path, time, columns):
    """A wrdata file of the bench's columns, each after its own time column."""
    np.savetxt(path, np.column_stack([array for name in clock_figures.COLUMNS for array in (time, columns[name])]))


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    means = [1.0] * (2 * SPACING + 2)
    time, columns = waveforms(len(means))
    write(tmp_path / "steady.txt", time, columns)
    (tmp_path / "run.log").write_text(log_text(means, 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.3")
    assert steady_figures.main() == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "vout_2meg = 1\n" in printed
    assert "cpu_s = 2.5\n" in printed


@pytest.mark.parametrize("missing", ["steady.txt", "run.log"])
def test_main_fails_without_a_file(tmp_path, monkeypatch, capsys, missing):
    means = [1.0] * (2 * SPACING + 2)
    time, columns = waveforms(len(means))
    write(tmp_path / "steady.txt", time, columns)
    (tmp_path / "run.log").write_text(log_text(means, 1))
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.3")
    assert steady_figures.main() == 1
    error = capsys.readouterr().err
    print(error)
    assert missing in error


def test_the_current_is_extrapolated_with_vout():
    # VIN's current closes on 12 uA by a fifth a window, each window's current flat
    means = [1.0] * (2 * SPACING + 2)
    time, columns = waveforms(len(means))
    window = np.minimum((time / WINDOW).astype(int), len(means) - 1)
    columns["vin_current"] = -(12e-6 + 4e-6 * 0.8 ** window)
    figures = steady_figures.measure(time, columns, VIN, read_log(log_text(means, 1)), 1.0)
    print(f"last window {-columns['vin_current'][-1] * 1e6:.4f} uA, extrapolated {figures.supply * 1e6:.4f} uA")
    assert figures.supply == pytest.approx(12e-6, rel=1e-3)
