"""Load-step and wake-up figure tests"""

import numpy as np
import pytest

from nbias import measure, post

VDD = 1.8
STEPS = (2e-6, 5e-6)


def run(droop=0.010, mean=-1.0, ready_low_at=None, hold_low_at=None):
    """Vectors of a load-step run: the output droops linearly after each step and recovers."""
    time = np.linspace(0, 8e-6, 80001)
    output = np.full_like(time, mean)
    sink = np.zeros_like(time)
    for step in STEPS:
        during = (time >= step) & (time < step + 1e-6)
        sink[during] = 1e-6
        rising = (time >= step) & (time < step + 0.2e-6)
        output[rising] += droop * (time[rising] - step) / 0.2e-6
        falling = (time >= step + 0.2e-6) & (time < step + 0.4e-6)
        output[falling] += droop * (1 - (time[falling] - step - 0.2e-6) / 0.2e-6)
    ready = np.full_like(time, VDD)
    hold = np.full_like(time, VDD)
    if ready_low_at is not None:
        ready[time >= ready_low_at] = 0.0
    if hold_low_at is not None:
        hold[time >= hold_low_at] = 0.0
    return {
        "time": time,
        "v(vneg)": output,
        "i(@istep[current])": sink,
        "v(ready)": ready,
        "v(xdut.hold)": hold,
        "v(vdd)": np.full_like(time, VDD),
    }


def test_excursion_of_known_droop():
    print("checking a 10 mV droop after each of two steps")
    figures = post.loadstep(run(droop=0.010))
    assert figures["steps"] == 2
    assert figures["droop_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["excursion_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["vneg_high_v"] == pytest.approx(-0.990, abs=5e-5)


def test_excursion_counts_the_mean_offset():
    print("checking an output 70 mV high, which the row must fail")
    figures = post.loadstep(run(droop=0.0, mean=-0.930))
    assert figures["excursion_mv"] == pytest.approx(70.0, abs=0.05)
    assert figures["excursion_mv"] > 60


def test_excursion_counts_a_low_output():
    print("checking an output 20 mV low with a 10 mV droop")
    figures = post.loadstep(run(droop=0.010, mean=-1.020))
    assert figures["excursion_mv"] == pytest.approx(20.0, abs=0.05)


def test_ready_falling_fails():
    print("checking that READY falling after a step fails the run")
    with pytest.raises(measure.MeasureError, match="ready"):
        post.loadstep(run(ready_low_at=6e-6))


def test_hold_low_fails():
    print("checking that a run out of hold fails")
    with pytest.raises(measure.MeasureError, match="hold"):
        post.loadstep(run(hold_low_at=1e-6))


def test_no_step_fails():
    print("checking that a run whose sink never steps fails")
    vectors = run()
    vectors["i(@istep[current])"] = np.zeros_like(vectors["time"])
    with pytest.raises(measure.MeasureError, match="never steps"):
        post.loadstep(vectors)


def test_missing_vector_fails():
    print("checking that a run without the hold vector fails")
    vectors = run()
    del vectors["v(xdut.hold)"]
    with pytest.raises(Exception):
        post.loadstep(vectors)


def wake_run(rises):
    time = np.linspace(0, 10e-6, 10001)
    enable = np.zeros_like(time)
    output = np.zeros_like(time)
    for rise in rises:
        enable[time >= rise] = VDD
    # Settle the output 2 us after the last rise
    output[time >= rises[-1] + 2e-6] = -1.0
    return {
        "time": time,
        "v(en)": enable,
        "v(vneg)": output,
        "v(ready)": np.where(time >= rises[-1] + 2.5e-6, VDD, 0.0),
        "v(vdd)": np.full_like(time, VDD),
    }


def test_wake_timed_from_the_last_enable_rise():
    print("checking that a wake after EN rises again is timed from the second edge")
    vectors = wake_run([1e-6])
    assert post.wakeup(vectors)["t_wake_us"] == pytest.approx(2.0, abs=0.002)
    vectors = wake_run([0.5e-6])
    vectors["v(en)"][(vectors["time"] >= 1e-6) & (vectors["time"] < 1.5e-6)] = 0.0
    vectors["v(vneg)"][vectors["time"] < 3.5e-6] = 0.0
    vectors["v(vneg)"][vectors["time"] >= 3.5e-6] = -1.0
    assert post.wakeup(vectors)["t_wake_us"] == pytest.approx(2.0, abs=0.002)


def test_wake_without_enable_fails():
    print("checking that a run whose EN never rises fails")
    vectors = wake_run([1e-6])
    vectors["v(en)"] = np.zeros_like(vectors["time"])
    with pytest.raises(measure.MeasureError, match="EN never rises"):
        post.wakeup(vectors)
