"""Boosted clock study tests"""

import math

import numpy as np
import pytest

from pegpump.models import startup_figures
from pegpump.studies import clock_drive, route_c

# Clock period of the synthetic waveforms, s
PERIOD = 1e-6


def square(time, high, delay=0.0):
    """A clock of PERIOD between 0 V and `high`, high for the first half of each period."""
    return np.where(((time - delay) % PERIOD) < PERIOD / 2, high, 0.0)


def waveforms(periods=40, slope=2e3, current=-10e-6, rail=0.5):
    """Time and columns of a start-up run's rail file, with VOUT rising at `slope` V/s."""
    time = np.linspace(0, periods * PERIOD, periods * 200 + 1)
    columns = {
        "rail": np.full_like(time, rail),
        "clock1": square(time, rail),
        "clock2": square(time, rail, PERIOD / 2),
        "vout": 0.5 + slope * time,
        "vin_current": np.full_like(time, current),
    }
    return time, columns


# -- the supply limit


@pytest.mark.parametrize("current, hot, within", [(99.99e-6, False, True), (100.01e-6, False, False), (98.9e-6, True, True), (99.1e-6, True, False)])
def test_supply_just_past_the_limit(current, hot, within):
    print(f"test: {current * 1e6:.2f} uA, hot {hot}")
    assert clock_drive.within_supply(current, hot) is within


@pytest.mark.parametrize("current", [math.nan, None, "50u"])
def test_garbled_supply_fails(current):
    with pytest.raises(ValueError):
        clock_drive.within_supply(current, False)


# -- the start-up VIN current against a hand calculation


def test_peak_supply_against_hand_windows():
    print("test: 20-period windows of 10 uA, then of 30 uA")
    time = np.linspace(0, 60 * PERIOD, 60 * 200 + 1)
    clock = square(time, 0.3)
    current = np.where(time < 30 * PERIOD, -10e-6, -30e-6)

    # the last window, periods 39 to 59, lies wholly in the 30 uA part
    found = startup_figures.peak_supply(time, clock, current, 0.3, time[-1])
    assert found == pytest.approx(30e-6, rel=1e-3)


@pytest.mark.parametrize("first, second", [(12e-6, 31e-6), (31e-6, 12e-6)])
def test_greater_window_wins_in_both_orders(first, second):
    time = np.linspace(0, 50 * PERIOD, 50 * 200 + 1)
    current = -np.where(time < 25 * PERIOD, first, second)
    found = startup_figures.peak_supply(time, square(time, 0.3), current, 0.3, time[-1])
    print(f"test: {first * 1e6:.0f} uA then {second * 1e6:.0f} uA gives {found * 1e6:.2f} uA")
    assert found == pytest.approx(max(first, second), rel=1e-3)


# -- settled figures


def test_settled_against_hand_figures():
    time, columns = waveforms(slope=2e3, current=-10e-6)
    found = clock_drive.settled(time, columns, 0.3)
    print(f"test: settled {found}")

    # the last 20 periods end at 39 us and start at 19 us, so VOUT's mean is its value at 29 us
    assert found.vout == pytest.approx(0.5 + 2e3 * 29e-6, rel=1e-4)
    assert found.slope == pytest.approx(2e3, rel=1e-3)
    assert found.supply == pytest.approx(10e-6, rel=1e-6)
    assert found.frequency == pytest.approx(1 / PERIOD, rel=1e-3)
    assert found.rail == pytest.approx(0.5)
    assert found.high == pytest.approx(0.5)


def test_settled_needs_whole_periods():
    time, columns = waveforms(periods=15)
    with pytest.raises(ValueError, match="fewer than"):
        clock_drive.settled(time, columns, 0.3)


def test_missing_waveforms_give_a_reason(tmp_path):
    end, rise = clock_drive.start_outcome(tmp_path, 0.3)
    print(f"test: {end}")
    assert isinstance(end, str) and isinstance(rise, str)


def test_garbled_waveforms_give_a_reason(tmp_path):
    (tmp_path / "rail.txt").write_text("0 0.1 0 0.2\nnot numbers\n")
    end, rise = clock_drive.start_outcome(tmp_path, 0.3)
    assert isinstance(end, str) and isinstance(rise, str)


# -- the rail's rise


def test_rise_finds_the_rail_passing_half_again_vin():
    time, columns = waveforms(periods=60)
    columns["rail"] = np.where(time < 30 * PERIOD, 0.29, 0.55)
    found = clock_drive.rise(time, columns, 0.3)
    print(f"test: rise {found}")
    assert found.rail_before == pytest.approx(0.29)
    assert found.risen == pytest.approx(30 * PERIOD, abs=PERIOD / 100)
    assert found.rail_after == pytest.approx(0.55)
    assert found.clock_before == pytest.approx(1 / PERIOD, rel=1e-3)


def test_rise_that_never_comes():
    time, columns = waveforms(periods=30, rail=0.3)
    found = clock_drive.rise(time, columns, 0.3)
    assert found.risen is None and math.isnan(found.rail_after)


# -- unloaded figures


@pytest.mark.parametrize("low1, low2", [(0.0, 0.05), (0.05, 0.0)])
def test_unloaded_takes_the_lower_clock_in_both_orders(low1, low2):
    time = np.linspace(0, 10e-6, 1001)
    columns = {
        "vout": np.full_like(time, 4.0),
        "rail": np.full_like(time, 1.0),
        "clock1": square(time, 1.0) + low1,
        "clock2": square(time, 1.0, PERIOD / 2) + low2,
        "node8": np.full_like(time, 3.7),
    }
    found = clock_drive.unloaded(time, columns)
    print(f"test: unloaded {found}")
    assert found["capacitor"] == pytest.approx(3.7)
    assert found["vout"] == pytest.approx(4.0)


# -- the oscillator search


@pytest.mark.parametrize(
    "found, lowest",
    [
        ({0.30: True, 0.26: True, 0.22: False}, 0.26),
        ({0.22: False, 0.26: True, 0.30: True}, 0.26),
        ({0.30: True, 0.26: False, 0.22: True}, 0.30),
        ({0.30: False, 0.26: True}, None),
        ({0.30: True, 0.26: None}, 0.30),
    ],
)
def test_lowest_start(found, lowest):
    print(f"test: {found} gives {lowest}")
    assert clock_drive.lowest_start(found) == lowest


def test_oscillates_needs_whole_swings():
    time = np.linspace(0, 20 * PERIOD, 4001)
    assert clock_drive.oscillates(time, square(time, 0.3), 0.3)
    assert not clock_drive.oscillates(time, square(time, 0.1), 0.3)


# -- printed figures and transistor counts


def test_parse_keeps_figures_and_reasons():
    text = "route_c_attempt1_start tt: t_1v_ms=0.5, iin_peak_ua=20\nroute_c_attempt1_start ss_cold: ngspice: Error\nother tt: a=1\n"
    found = clock_drive.parse(text)
    assert found[("route_c_attempt1_start", "tt", "")] == {"t_1v_ms": 0.5, "iin_peak_ua": 20.0}
    assert isinstance(found[("route_c_attempt1_start", "ss_cold", "")], str)
    assert len(found) == 2


NETLIST = """
.subckt pair A B
X1 A B 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X2 A B 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XC A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt top A B
X1 A B pair
X2 A B pair
X3 A B 0 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9
.ends
"""


def test_transistors_against_a_hand_count():
    assert clock_drive.transistors(NETLIST, "top") == {"nfet_01v8_lvt": 2, "pfet_01v8_lvt": 2, "nfet_05v0_nvt": 1}


def test_transistors_of_a_missing_top_fail():
    with pytest.raises(ValueError, match="no subcircuit"):
        clock_drive.transistors(NETLIST, "nokit_top")


def test_switched_capacitance_against_a_hand_figure():
    # stage 8: 1000 um of nFET and 256 um of pFET at 0.35 um, with the kit card's oxide, junction
    # area over 0.29 um of diffusion and gate-side junction: 3,645 fF of gate and 649 fF of junction
    found = clock_drive.switched(route_c.FINAL)
    print(f"test: final stage {found * 1e12:.3f} pF")
    assert found == pytest.approx(4.294e-12, rel=0.01)


def test_hand_sizing_rail_against_a_hand_figure():
    # with the attempt's own flying and buffer capacitance, the rail at 500 kHz is
    # (0.6 - 4 uA / (2 f C)) / (1 + Cown / 2C)
    currents = {"pfet_vin_a_per_um": 2e-9, "native_on_a_per_um": 1e-6}
    found = clock_drive.hand_sizing(route_c.ATTEMPT_1, currents)
    flying, own = found["flying"], found["own"]
    hand = (0.6 - 4e-6 / (2 * 500e3 * flying)) / (1 + own / (2 * flying))
    print(f"test: rail {found['rail']:.4f} V against {hand:.4f} V")
    assert found["rail"] == pytest.approx(hand, rel=1e-9)
    assert 25e-12 < flying < 28e-12
    assert found["switches"][1][2] == pytest.approx(50e-6)


def test_hand_peak_matches_the_startup_figures():
    time = np.linspace(0, 50 * PERIOD, 50 * 100 + 1)
    current = -np.where(time < 25 * PERIOD, 12e-6, 31e-6)
    clock = square(time, 0.3)
    first = startup_figures.peak_supply(time, clock, current, 0.3, time[-1])
    second = clock_drive.hand_peak(time, clock, current, 0.3, time[-1])
    print(f"test: {first * 1e6:.4f} uA and {second * 1e6:.4f} uA")
    assert second == pytest.approx(first, rel=2e-3)


@pytest.mark.parametrize("high, clocked", [(0.031, True), (0.029, False)])
def test_settled_needs_a_clock_just_past_a_tenth_of_vin(high, clocked):
    time, columns = waveforms()
    columns["clock1"] = square(time, high)
    print(f"test: clock of {high} V")
    if clocked:
        assert clock_drive.settled(time, columns, 0.3).high == pytest.approx(high)
    else:
        with pytest.raises(ValueError, match="swings less"):
            clock_drive.settled(time, columns, 0.3)


@pytest.mark.parametrize("name", ["tt_stop_200u_vdd_0.22", "tt_vdd_0.22_stop_200u"])
def test_search_reads_vin_from_the_folder_name(tmp_path, name):
    folder = tmp_path / "spec" / "bench" / name
    folder.mkdir(parents=True)
    time = np.linspace(0, 20 * PERIOD, 4001)
    rows = np.column_stack([time, 0.5 + 0 * time, time, square(time, 0.22), time, -1e-6 + 0 * time])
    np.savetxt(folder / "booster_start.txt", rows)
    found = clock_drive.search_outcomes(tmp_path, "bench")
    print(f"test: {name} gives {found}")
    assert found == {0.22: True}
