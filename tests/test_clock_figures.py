"""Clock figures at the stage capacitors"""

import numpy as np
import pytest

from pegpump.models import clock_figures
from pegpump.models.clock_figures import Figures, measure, misses, read

VIN = 0.3
PERIOD = 1e-6


def trapezoid(time, delay, high_time, edge, high, low):
    """A clock of PERIOD that rises through mid-swing at `delay` and stays above it for `high_time`."""
    phase = np.mod(time - delay + edge / 2, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high_time) / edge, 0, 1)
    return low + (high - low) * (rising - falling)


def clocks(dead=0.05, edge=0.04, high1=0.299, low1=0.001, high2=0.299, low2=0.001, current=20e-6):
    """Two clocks parted by `dead` of the period at each hand-over, sampled finely over ten periods."""
    time = np.linspace(0, 10 * PERIOD, 200001)
    high_time = (0.5 - dead) * PERIOD
    columns = {
        "clock1": trapezoid(time, 0.0, high_time, edge * PERIOD, high1, low1),
        "clock2": trapezoid(time, 0.5 * PERIOD, high_time, edge * PERIOD, high2, low2),
        "vin_current": np.full_like(time, -current),
        "pwell": np.full_like(time, 0.28),
        "vout": np.full_like(time, 1.02),
    }
    return time, columns


def test_hand_figures():
    time, columns = clocks()
    figures = measure(time, columns, VIN)
    print(figures)

    # compare each figure with the clocks as drawn
    assert figures.frequency == pytest.approx(1 / PERIOD, rel=1e-4)
    assert figures.swing == pytest.approx(0.298 / VIN, rel=1e-4)
    assert figures.droop == pytest.approx(1e-3, rel=1e-3)
    assert figures.dead == pytest.approx(0.05, abs=1e-4)
    assert figures.edge == pytest.approx(0.8 * 0.04, rel=1e-3)
    assert figures.duty1 == pytest.approx(0.45, abs=1e-4)
    assert figures.duty2 == pytest.approx(0.45, abs=1e-4)
    assert figures.supply == pytest.approx(20e-6, rel=1e-6)
    assert figures.pwell == pytest.approx(0.28) and figures.vout == pytest.approx(1.02)


def test_lines_name_every_figure():
    time, columns = clocks()
    lines = measure(time, columns, VIN).lines()
    print("\n".join(lines))
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["f_clk_hz", "swing_pct", "droop_mv", "dead_pct", "edge_pct", "duty1_pct", "duty2_pct", "iin_ua", "pwell_v", "vout_v"]


@pytest.mark.parametrize("first, second", [((0.299, 0.001), (0.290, 0.010)), ((0.290, 0.010), (0.299, 0.001))])
def test_worse_clock_sets_swing_and_droop(first, second):
    time, columns = clocks(high1=first[0], low1=first[1], high2=second[0], low2=second[1])
    figures = measure(time, columns, VIN)
    print(f"clock 1 {first}, clock 2 {second}: swing {figures.swing:.4f}, droop {figures.droop * 1e3:.2f} mV")
    assert figures.swing == pytest.approx(0.280 / VIN, rel=1e-4)
    assert figures.droop == pytest.approx(10e-3, rel=1e-3)


@pytest.mark.parametrize("shift", [+0.02, -0.02])
def test_shorter_gap_sets_dead_time(shift):
    time, columns = clocks(dead=0.06)

    # move clock 2 so that one hand-over shrinks and the other grows
    columns["clock2"] = trapezoid(time, (0.5 + shift) * PERIOD, 0.44 * PERIOD, 0.04 * PERIOD, 0.299, 0.001)
    figures = measure(time, columns, VIN)
    print(f"shift {shift:+.2f}: dead {figures.dead:.4f}")
    assert figures.dead == pytest.approx(0.04, abs=1e-4)


@pytest.mark.parametrize("slow", ["clock1", "clock2"])
def test_slower_edge_counts(slow):
    time, columns = clocks(edge=0.04)
    columns[slow] = trapezoid(time, 0.0 if slow == "clock1" else 0.5 * PERIOD, 0.45 * PERIOD, 0.08 * PERIOD, 0.299, 0.001)
    figures = measure(time, columns, VIN)
    print(f"{slow} slow: edge {figures.edge:.4f}")
    assert figures.edge == pytest.approx(0.8 * 0.08, rel=1e-3)


def test_too_few_periods_fail():
    time, columns = clocks()
    keep = time < 4.2 * PERIOD
    print(f"{np.count_nonzero(keep)} points over 4.2 periods")
    with pytest.raises(ValueError, match="whole periods"):
        measure(time[keep], {name: values[keep] for name, values in columns.items()}, VIN)


def test_stopped_clock_fails():
    time, columns = clocks()
    columns["clock2"] = np.full_like(time, 0.3)
    with pytest.raises(ValueError, match="whole periods"):
        measure(time, columns, VIN)


@pytest.mark.parametrize("vin", [0.0, -0.3, float("nan"), None, "0.3"])
def test_bad_vin_fails(vin):
    time, columns = clocks()
    with pytest.raises(ValueError, match="vin"):
        measure(time, columns, vin)


def write(path, time, columns):
    """A wrdata file of the bench's columns, each after its own time column."""
    table = np.column_stack([array for name in clock_figures.COLUMNS for array in (time, columns[name])])
    np.savetxt(path, table)


def test_read_back(tmp_path):
    time, columns = clocks()
    write(tmp_path / "clock_chain.txt", time[::10], {name: values[::10] for name, values in columns.items()})
    read_time, read_columns = read(tmp_path / "clock_chain.txt")
    print(f"read {len(read_time)} rows")
    assert np.allclose(read_columns["clock1"], columns["clock1"][::10])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read(tmp_path / "clock_chain.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("0 0.1 0 0.2 0 1e-6 0 0.3 0 1.0\n1e-9 0.1 1e-9 0.2 1e-9 nan? 1e-9 0.3 1e-9 1.0\n", "not a row of numbers"),
        ("0 0.1 0 0.2 0 1e-6 0 0.3\n", "belong"),
        ("0 0.1 0 0.2 0 1e-6 0 0.3 0 1.0\n", "fewer than two rows"),
        ("1e-9 0.1 1e-9 0.2 1e-9 1e-6 1e-9 0.3 1e-9 1.0\n0 0.1 0 0.2 0 1e-6 0 0.3 0 1.0\n", "does not rise"),
        ("0 0.1 0 0.2 0 1e-6 0 0.3 0 1.0\n1e-9 0.1 2e-9 0.2 1e-9 1e-6 1e-9 0.3 1e-9 1.0\n", "time axis of its own"),
    ],
)
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "clock_chain.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read(path)


def test_main_fails_without_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.3")
    assert clock_figures.main() == 1
    print(capsys.readouterr().err)


def passing(**changes):
    """Figures that meet every target at a floor of 1 MHz, with some changed."""
    values = dict(frequency=1.2e6, swing=0.96, droop=1.5e-3, dead=0.03, edge=0.1, duty1=0.45, duty2=0.45, supply=50e-6, pwell=0.28, vout=1.05)
    values.update(changes)
    return Figures(**values)


@pytest.mark.parametrize(
    "changes, found",
    [
        ({}, []),
        ({"frequency": 0.999e6}, ["clock 999 kHz under the floor of 1000 kHz"]),
        ({"swing": 0.949}, ["swing 94.9% under 95%"]),
        ({"droop": 2.01e-3}, ["droop 2.0 mV over 2 mV"]),
        ({"dead": 0.0199}, ["dead time 2.0% under 2%"]),
        ({"supply": 100.1e-6}, ["VIN current 100 uA over 100 uA"]),
        ({"frequency": 1.001e6, "swing": 0.951, "droop": 1.99e-3, "dead": 0.0201, "supply": 99.9e-6}, []),
    ],
)
def test_targets_just_past_each_limit(changes, found):
    result = misses(passing(**changes), 1e6)
    print(changes, result)
    assert result == found


def test_no_floor_misses_the_clock():
    result = misses(passing(), None)
    print(result)
    assert result == ["no clock meets VOUT and start-up here"]
