"""Checks of the booster's benches"""

import numpy as np
import pytest

from pegpump.models import startup_figures
from pegpump.studies import bench_checks
from pegpump.studies.bench_checks import CLOCK_SHARE, PERIODS, VOUT_MOVE, compare

PERIOD = 1e-6


@pytest.mark.parametrize("share, passed", [(0.99 * CLOCK_SHARE, True), (1.01 * CLOCK_SHARE, False)])
@pytest.mark.parametrize("sense", [1, -1])
def test_a_clock_just_past_its_share(share, passed, sense):
    first, second = (1e6, 1.0), (1e6 * (1 + sense * share), 1.0)
    print(f"clock moved by {100 * sense * share:+.3f}%: {compare(first, second)}")
    assert compare(first, second)[2] == passed


@pytest.mark.parametrize("move, passed", [(0.99 * VOUT_MOVE, True), (1.01 * VOUT_MOVE, False)])
@pytest.mark.parametrize("sense", [1, -1])
def test_vout_just_past_its_move(move, passed, sense):
    first, second = (1e6, 1.0), (1e6, 1.0 + sense * move)
    share, found, verdict = compare(first, second)
    print(f"VOUT moved by {1e3 * found:+.3f} mV: {verdict}")
    assert found == pytest.approx(sense * move)
    assert verdict == passed


def test_the_move_is_second_against_first():
    share, move, _ = compare((1e6, 1.0), (1.1e6, 0.9))
    print(f"{share:+.3f}, {move:+.3f}")
    assert share == pytest.approx(0.1)
    assert move == pytest.approx(-0.1)


def startup_folder(tmp_path, periods, vout=0.5, runs=1):
    """A signoff sim folder with `runs` start-up runs, each of `periods` clock periods and a flat VOUT."""
    for run in range(runs):
        folder = tmp_path / "spec" / "startup" / f"corner{run}"
        folder.mkdir(parents=True)
        time = np.linspace(0, periods * PERIOD, periods * 40 + 1)
        clock = np.where(np.mod(time, PERIOD) / PERIOD < 0.5, 0.3, 0.0)
        columns = {"vout": np.full_like(time, vout), "clock1": clock, "vin_current": np.full_like(time, -1e-6)}
        table = np.column_stack([array for name in startup_figures.COLUMNS for array in (time, columns[name])])
        np.savetxt(folder / startup_figures.WAVEFORMS, table)
        (folder / "post.log").write_text("t_1v_ms = 0.5\ncpu_s = 12\n")
    return tmp_path


def test_start_end_by_hand(tmp_path):
    frequency, vout = bench_checks.start_end(startup_folder(tmp_path, 3 * PERIODS))
    print(f"{frequency:g} Hz, {vout:g} V")
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-6)
    assert vout == pytest.approx(0.5)


def test_too_few_periods_fail(tmp_path):
    with pytest.raises(ValueError, match="fewer than"):
        bench_checks.start_end(startup_folder(tmp_path, PERIODS - 2))


@pytest.mark.parametrize("runs", [0, 2])
def test_one_run_a_folder(tmp_path, runs):
    folder = startup_folder(tmp_path, 2 * PERIODS, runs=runs)
    (tmp_path / "spec" / "startup").mkdir(parents=True, exist_ok=True)
    with pytest.raises(ValueError, match=f"{runs} runs"):
        bench_checks.printed(folder, "startup")


def test_printed_figures(tmp_path):
    figures = bench_checks.printed(startup_folder(tmp_path, 2 * PERIODS), "startup")
    print(figures)
    assert figures == {"t_1v_ms": 0.5, "cpu_s": 12.0}


def test_missing_post_log_fails(tmp_path):
    folder = startup_folder(tmp_path, 2 * PERIODS)
    (folder / "spec" / "startup" / "corner0" / "post.log").unlink()
    with pytest.raises(ValueError, match="no such file"):
        bench_checks.printed(folder, "startup")


def test_figure_for_a_table():
    figures = {"f_clk_hz": 934077.0, "vout_2meg": 1.03906}
    print(bench_checks.figure(figures, "f_clk_hz", 1e-3, 0), bench_checks.figure(figures, "vout_2meg"))
    assert bench_checks.figure(figures, "f_clk_hz", 1e-3, 0) == "934"
    assert bench_checks.figure(figures, "vout_2meg") == "1.039"
    assert bench_checks.figure(figures, "t_1v_ms", missing="none in 2 ms") == "none in 2 ms"


def test_corner_table_needs_the_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_checks, "ROOT", tmp_path)
    print("a table with no sign-off runs to read fails")
    with pytest.raises(ValueError, match="no such file"):
        bench_checks.corners_table(tmp_path, 1)
