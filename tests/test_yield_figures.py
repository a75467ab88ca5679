"""Yield of the Monte Carlo run"""

import pytest

from pegpump.models import yield_figures
from pegpump.models.yield_figures import Sample, read_run, read_sample, report, wilson

SETTLED = {"vout_2meg": 1.04, "pass_2meg": 1, "settled": 1, "windows": 23, "clock_runs": 1, "swing_pct": 90.5}


def write_sample(folder, number, figures=SETTLED, corner="tt", text=None):
    """A sample's run folder with the figures that the steady bench's post script prints."""
    path = folder / f"{corner}_sample_{number}"
    path.mkdir()
    lines = text if text is not None else "".join(f"{name} = {value:g}\n" for name, value in figures.items())
    (path / "post.log").write_text(lines)
    return path


def test_wilson_by_hand():
    # work 37 of 40 by hand: z^2 = 3.8415, scale = 1 + 3.8415 / 40 = 1.09604,
    # centre = (0.925 + 3.8415 / 80) / 1.09604 = 0.88776,
    # half = 1.96 * sqrt(0.925 * 0.075 / 40 + 3.8415 / 6400) / 1.09604 = 0.08640
    low, high = wilson(37, 40)
    print(f"37 of 40: {low:.4f} to {high:.4f}, against 0.8014 to 0.9742 by hand")
    assert low == pytest.approx(0.8014, abs=2e-4)
    assert high == pytest.approx(0.9742, abs=2e-4)


def test_wilson_ends():
    print("no passes and every pass stay within 0 and 1")
    assert wilson(0, 200)[0] == 0.0
    assert wilson(200, 200)[1] == pytest.approx(1.0)
    assert wilson(200, 200)[0] == pytest.approx(0.9812, abs=2e-4)


@pytest.mark.parametrize("passes, samples", [(-1, 40), (41, 40), (1.5, 40), (True, 40), (0, 0), (3, "40")])
def test_wilson_refuses(passes, samples):
    print(f"{passes!r} of {samples!r} is refused")
    with pytest.raises(ValueError):
        wilson(passes, samples)


def test_read_sample(tmp_path):
    print("a settled sample gives its pass and its swing")
    sample = read_sample(write_sample(tmp_path, 7))
    assert sample == Sample(7, True, 90.5)


def test_unsettled_sample(tmp_path):
    print("a sample that never settled has no pass, and one with no clock no swing")
    figures = {"settled": 0, "windows": 40, "clock_runs": 0, "vout_window_v": 0.7}
    assert read_sample(write_sample(tmp_path, 3, figures)) == Sample(3, None, None)


@pytest.mark.parametrize(
    "text, words",
    [
        ("vout_2meg = 1.04\npass_2meg = 1\n", "no settled"),
        ("settled = 1\nwindows = 23\n", "no pass_2meg"),
        ("settled = 1\npass_2meg = 0.5\n", "not 0 or 1"),
        ("settled = 2\n", "not 0 or 1"),
        ("settled = 1\npass_2meg = yes\n", "not a number"),
        ("settled = 1\npass_2meg = 1\nsimulation aborted\n", "unreadable line"),
    ],
)
def test_garbled_sample(tmp_path, text, words):
    print(f"a post log that reads {text!r} is refused")
    with pytest.raises(ValueError, match=words):
        read_sample(write_sample(tmp_path, 1, text=text))


def test_missing_log(tmp_path):
    print("a sample folder with no post log is refused")
    path = tmp_path / "tt_sample_1"
    path.mkdir()
    with pytest.raises(ValueError, match="no post.log"):
        read_sample(path)


def test_read_run(tmp_path):
    print("a run of four samples at tt, beside a corner that is not read")
    for number in range(1, 5):
        write_sample(tmp_path, number)
    write_sample(tmp_path, 1, corner="ff")
    samples = read_run(tmp_path, "tt", 4)
    assert [sample.number for sample in samples] == [1, 2, 3, 4]


@pytest.mark.parametrize("numbers, count", [((1, 2, 4), 3), ((1, 2, 3, 4), 3), ((), 1)])
def test_run_of_wrong_samples(tmp_path, numbers, count):
    print(f"samples {numbers} where 1 to {count} are needed are refused")
    for number in numbers:
        write_sample(tmp_path, number)
    with pytest.raises(ValueError, match="samples of tt"):
        read_run(tmp_path, "tt", count)


def test_missing_run(tmp_path):
    print("a run folder that does not exist is refused")
    with pytest.raises(ValueError, match="no such folder"):
        read_run(tmp_path / "steady", "tt", 200)


def test_report():
    print("three passes of four, one unsettled without a clock, and the least swing")
    samples = [Sample(1, True, 91.0), Sample(2, True, 88.0), Sample(3, None, None), Sample(4, True, 92.0)]
    lines = report(samples)
    for line in lines:
        print("  " + line)
    assert "passes = 3" in lines
    assert "yield = 0.7500" in lines
    assert "unsettled = 1" in lines
    assert "no_clock = 1" in lines
    assert "least_swing_sample = 2" in lines
    assert "samples with no clock: 3" in lines


@pytest.mark.parametrize("swings, least", [((58.3, 90.0), 1), ((90.0, 58.3), 2)])
def test_least_swing_either_order(swings, least):
    print(f"swings {swings}: the least is sample {least}")
    samples = [Sample(number, True, swing) for number, swing in enumerate(swings, start=1)]
    assert f"least_swing_sample = {least}" in report(samples)


def test_main_fails_on_missing_sample(tmp_path, capsys):
    print("the command exits 1 where a sample is missing")
    for number in (1, 2):
        write_sample(tmp_path, number)
    assert yield_figures.main([str(tmp_path), "--samples", "3"]) == 1
    assert "missing [3]" in capsys.readouterr().err


def test_main_prints(tmp_path, capsys):
    print("the command prints the yield of a whole run")
    for number in (1, 2):
        write_sample(tmp_path, number)
    assert yield_figures.main([str(tmp_path), "--samples", "2"]) == 0
    assert "yield = 1.0000" in capsys.readouterr().out
