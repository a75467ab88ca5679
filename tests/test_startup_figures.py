"""Start-up figures of the booster"""

import numpy as np
import pytest

from pegpump.models import startup_figures
from pegpump.models.startup_figures import CYCLES, Figures, cpu_seconds, measure, read

VIN = 0.3
PERIOD = 1e-6


def stat(user, system, pid=4242):
    """A /proc/PID/stat line of ngspice with the given user and system ticks."""
    fields = ["S", "1", "1", "1", "0", "-1", "4194304", "607", "0", "1", "0", str(user), str(system), "0", "0", "20"]
    return f"{pid} (ngspice) " + " ".join(fields)


def run(duration=1e-3, top=1.25, current=20e-6, points=200001):
    """A start-up with VOUT rising straight from 0 V to `top` over `duration`, a clock of PERIOD and a steady current.

    The clock rises 5% of a period after each whole period, so that its first rise follows a low point.
    """
    time = np.linspace(0, duration, points)
    phase = np.mod(time, PERIOD) / PERIOD
    columns = {
        "vout": top * time / duration,
        "clock1": np.where((phase >= 0.05) & (phase < 0.55), VIN, 0.0),
        "vin_current": np.full_like(time, -current),
    }
    return time, columns


def test_hand_figures():
    time, columns = run()
    figures = measure(time, columns, VIN, cpu=3.4)
    print("\n".join(figures.lines()))

    # VOUT reaches 1.0 V at 1.0 / 1.25 of 1 ms, and 3.4 s over 1000 us is 3.4 ms a microsecond
    assert figures.crossing == pytest.approx(0.8e-3, rel=1e-6)
    assert figures.supply == pytest.approx(20e-6, rel=1e-6)
    lines = dict(line.split(" = ") for line in figures.lines())
    assert float(lines["t_1v_ms"]) == pytest.approx(0.8)
    assert float(lines["sim_us"]) == pytest.approx(1000)
    assert float(lines["cpu_per_us"]) == pytest.approx(3.4e-3)
    assert float(lines["vout_end_v"]) == pytest.approx(1.25)


def test_lines_name_every_figure():
    time, columns = run()
    names = [line.split(" = ")[0] for line in measure(time, columns, VIN, cpu=1.0).lines()]
    print(names)
    assert names == ["t_1v_ms", "iin_peak_ua", "iin_windowed", "sim_us", "vout_end_v", "cpu_s", "cpu_per_us"]


@pytest.mark.parametrize("top, crossed", [(0.999, False), (1.001, True)])
def test_crossing_just_past_the_level(top, crossed):
    time, columns = run(top=top)
    figures = measure(time, columns, VIN, cpu=1.0)
    names = [line.split(" = ")[0] for line in figures.lines()]
    print(f"VOUT up to {top} V: {names}")
    assert (figures.crossing is not None) == crossed
    assert ("t_1v_ms" in names) == crossed


@pytest.mark.parametrize("periods, windowed", [(CYCLES - 0.1, False), (CYCLES + 0.1, True)])
def test_windows_need_whole_periods(periods, windowed):
    time, columns = run(duration=periods * PERIOD, top=0.5, points=20001)
    figures = measure(time, columns, VIN, cpu=1.0)
    print(f"{periods} periods: supply {figures.supply}, windowed {figures.windowed}")
    assert figures.windowed == windowed
    assert figures.supply == pytest.approx(20e-6, rel=1e-6)


def test_a_run_with_no_clock_takes_its_mean_current():
    time, columns = run(duration=100 * PERIOD, top=0.5, points=20001)

    # hold the clock low, and draw 10 uA over the first half and 30 uA over the second
    columns["clock1"] = np.zeros_like(time)
    columns["vin_current"] = -np.where(time < 50 * PERIOD, 10e-6, 30e-6)
    figures = measure(time, columns, VIN, cpu=1.0)
    print(f"no clock: {figures.supply * 1e6:.4f} uA over the run")
    assert not figures.windowed
    assert figures.supply == pytest.approx(20e-6, rel=1e-3)


@pytest.mark.parametrize("early, late", [(60e-6, 20e-6), (20e-6, 60e-6)])
def test_greatest_window_sets_supply(early, late):
    time, columns = run(duration=100 * PERIOD, top=0.5, points=100001)

    # draw one current over the first half and another over the second
    columns["vin_current"] = -np.where(time < 50 * PERIOD, early, late)
    figures = measure(time, columns, VIN, cpu=1.0)
    print(f"{early * 1e6:.0f} uA then {late * 1e6:.0f} uA: peak {figures.supply * 1e6:.3f} uA")
    assert figures.supply == pytest.approx(60e-6, rel=1e-3)


def test_supply_stops_at_the_crossing():
    time, columns = run(duration=100 * PERIOD, points=100001)

    # draw more after the crossing at 80 us than before it
    columns["vin_current"] = -np.where(time < 80 * PERIOD, 20e-6, 90e-6)
    figures = measure(time, columns, VIN, cpu=1.0)
    print(f"crossing {figures.crossing * 1e6:.2f} us, peak {figures.supply * 1e6:.3f} uA")
    assert figures.supply == pytest.approx(20e-6, rel=1e-3)


def test_cpu_between_the_two_lines():
    text = "\n".join(["Circuit: booster", stat(10, 5), "No. of Data Rows : 317", stat(310, 45), "Transient analysis time = 9.1"])
    seconds = cpu_seconds(text, 100)
    print(f"{seconds} s")
    assert seconds == pytest.approx(3.4)


@pytest.mark.parametrize(
    "lines, message",
    [
        ([stat(10, 5)], "1 lines"),
        ([stat(10, 5), stat(20, 5), stat(30, 5)], "3 lines"),
        ([stat(10, 5, pid=1), stat(20, 5, pid=2)], "different processes"),
        ([stat(310, 45), stat(10, 5)], "CPU time falls"),
        ([stat(10, 5), "4242 (ngspice) S 1 1"], "not a line of"),
        ([stat(10, 5), stat("x", 5)], "not a line of"),
    ],
)
def test_garbled_cpu_lines_fail(lines, message):
    print(lines)
    with pytest.raises(ValueError, match=message):
        cpu_seconds("\n".join(lines), 100)


def write(path, time, columns):
    """A wrdata file of the bench's columns, each after its own time column."""
    table = np.column_stack([array for name in startup_figures.COLUMNS for array in (time, columns[name])])
    np.savetxt(path, table)


def test_read_back(tmp_path):
    time, columns = run(points=2001)
    write(tmp_path / "booster_start.txt", time, columns)
    read_time, read_columns = read(tmp_path / "booster_start.txt")
    print(f"read {len(read_time)} rows")
    assert np.allclose(read_columns["vout"], columns["vout"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read(tmp_path / "booster_start.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("0 0.1 0 0.2 0 -1e-6\n1e-9 0.1 1e-9 x 1e-9 -1e-6\n", "not a row of numbers"),
        ("0 0.1 0 0.2\n", "belong"),
        ("0 0.1 0 0.2 0 -1e-6\n", "fewer than two rows"),
        ("0 0.1 0 0.2 0 -1e-6\n1e-9 nan 1e-9 0.2 1e-9 -1e-6\n", "not a finite number"),
        ("1e-9 0.1 1e-9 0.2 1e-9 -1e-6\n0 0.1 0 0.2 0 -1e-6\n", "does not rise"),
        ("0 0.1 0 0.2 0 -1e-6\n1e-9 0.1 2e-9 0.2 1e-9 -1e-6\n", "time axis of its own"),
    ],
)
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "booster_start.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read(path)


@pytest.mark.parametrize("vin", [0.0, -0.3, float("nan"), None])
def test_bad_vin_fails(vin):
    time, columns = run(points=2001)
    with pytest.raises(ValueError, match="vin"):
        measure(time, columns, vin, cpu=1.0)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    time, columns = run(points=20001)
    write(tmp_path / "booster_start.txt", time, columns)
    (tmp_path / "run.log").write_text("\n".join([stat(0, 0), stat(200, 40)]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.3")
    assert startup_figures.main() == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "t_1v_ms = 0.8\n" in printed


@pytest.mark.parametrize("missing", ["booster_start.txt", "run.log"])
def test_main_fails_without_a_file(tmp_path, monkeypatch, capsys, missing):
    time, columns = run(points=2001)
    write(tmp_path / "booster_start.txt", time, columns)
    (tmp_path / "run.log").write_text("\n".join([stat(0, 0), stat(200, 40)]) + "\n")
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.3")
    assert startup_figures.main() == 1
    error = capsys.readouterr().err
    print(error)
    assert missing in error


def test_main_fails_without_vin(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert startup_figures.main() == 1


def test_figures_leave_out_what_the_run_did_not_give():
    lines = Figures(crossing=None, supply=2e-6, windowed=False, simulated=100e-6, final=0.5, cpu=300.0).lines()
    print(lines)
    assert lines == ["iin_peak_ua = 2", "iin_windowed = 0", "sim_us = 100", "vout_end_v = 0.5", "cpu_s = 300", "cpu_per_us = 3"]
