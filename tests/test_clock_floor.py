"""Clock floor study tests"""

import math

import pytest

from pegpump import corners, spice
from pegpump.models import pump_bench
from pegpump.studies import clock_floor


def test_startup_time_by_hand():
    # 1.2 V into 2 MOhm and 1.0 V into 1 MOhm: 1.5 V behind 500 kOhm, which charges 1 nF with a time
    # constant of 400 us towards 1.2 V and passes 1.0 V at 400 us times ln 6
    print(f"start-up {1e6 * clock_floor.startup_time(1.2, 1.0):.2f} us against 716.70 us by hand")
    assert clock_floor.startup_time(1.2, 1.0) == pytest.approx(400e-6 * math.log(6), rel=1e-9)


def test_startup_time_without_reaching():
    print("a source that gives 1.0 V into the load never passes it")
    assert clock_floor.startup_time(1.0, 0.9) == math.inf


@pytest.mark.parametrize("loaded, heavier, name", [(math.nan, 1.0, "loaded"), (1.2, None, "heavier"), (1.2, 0.5, "heavier"), (0.0, 1.0, "loaded")])
def test_startup_time_refuses(loaded, heavier, name):
    print(f"loaded {loaded} and heavier {heavier} fail on {name}")
    with pytest.raises(ValueError, match=f"^{name}:"):
        clock_floor.startup_time(loaded, heavier)


@pytest.mark.parametrize(
    "vout, startup, passes",
    [(1.0, 1.999e-3, True), (0.9999, 1.0e-3, False), (1.2, 2.0e-3, True), (1.2, 2.001e-3, False)],
)
def test_estimate_limits(vout, startup, passes):
    print(f"VOUT {vout} V and start-up {1e3 * startup:.3f} ms pass: {passes}")
    assert clock_floor.Estimate(1e6, vout, startup).passes() is passes


def reached(time):
    return {"time": time, "vout_end": 1.0 if time else 0.9, "end": time or 2e-3}


def search(tried, model_index=20):
    return clock_floor.Search(corners.named("tt"), model_index, tried)


def test_search_goes_down_from_a_pass():
    progress = search({20: reached(1e-3)})
    print(f"passed at 20, tries {progress.next_index()} next, floor {progress.floor()}")
    assert progress.next_index() == 19 and progress.floor() is None


def test_search_finds_the_floor_above_a_failure():
    progress = search({20: reached(1e-3), 19: reached(None)})
    print(f"passed at 20 and failed at 19: floor {progress.floor()}, next {progress.next_index()}")
    assert progress.floor() == 20 and progress.next_index() is None


def test_search_goes_up_from_a_failure():
    progress = search({20: reached(None)})
    print(f"failed at 20, tries {progress.next_index()} next")
    assert progress.next_index() == 21 and progress.floor() is None


def test_search_stops_past_its_steps():
    above = {index: reached(None) for index in range(20, 21 + clock_floor.STEPS_AWAY)}
    below = {index: reached(1e-3) for index in range(20 - clock_floor.STEPS_AWAY, 21)}
    print(f"failed from 20 to {20 + clock_floor.STEPS_AWAY}, passed from {20 - clock_floor.STEPS_AWAY} to 20: no further step either way")
    assert search(above).next_index() is None and search(above).floor() is None
    assert search(below).next_index() is None and search(below).floor() is None


def test_failed_run_decides_nothing():
    error = spice.SimulationError("a run that failed")
    progress = search({20: reached(1e-3), 19: error})
    print(f"passed at 20 and the run at 19 failed: floor {progress.floor()}")
    assert progress.floor() is None


def test_floor_at_the_bottom_of_the_grid():
    print("passed at the lowest clock of the grid: that is the floor")
    assert search({0: reached(1e-3)}, model_index=0).floor() == 0


def test_clocks_span_the_range():
    print(f"{len(clock_floor.CLOCKS)} clocks from {clock_floor.CLOCKS[0]:g} Hz to {clock_floor.CLOCKS[-1]:g} Hz")
    assert clock_floor.CLOCKS[0] == 1e5 and clock_floor.CLOCKS[-1] == 1e7
    assert all(later > earlier for earlier, later in zip(clock_floor.CLOCKS, clock_floor.CLOCKS[1:]))


@pytest.mark.parametrize(
    "figures, time",
    [({"vout_end_v": 1.0001, "end_s": 1e-3, "t_target_s": 0.9e-3}, 0.9e-3), ({"vout_end_v": 0.9999, "end_s": 2e-3}, None)],
)
def test_startup_outcome(tmp_path, figures, time):
    print(f"a run that printed {figures} passed 1.0 V at {time}")
    assert pump_bench.startup_outcome(spice.Result(tmp_path, figures))["time"] == time


def test_startup_outcome_needs_its_time(tmp_path):
    print("a run that ended above 1.0 V but printed no crossing time fails")
    with pytest.raises(spice.SimulationError, match="t_target_s"):
        pump_bench.startup_outcome(spice.Result(tmp_path, {"vout_end_v": 1.01, "end_s": 1e-3}))


def test_unsettled_estimate_does_not_pass():
    print("a clock at which the model did not settle does not pass")
    assert not clock_floor.Estimate(1e6, math.nan, math.inf).passes()
