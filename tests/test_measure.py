"""Measurement tests"""

import numpy as np
import pytest

from nbias import measure


def exponential_settle(constant=200e-9, step=-1.0, start=100e-9):
    time = np.linspace(0, 3e-6, 30001)
    values = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / constant)))
    return time, values


def sawtooth(ripple=0.030, period=1e-6, mean=-1.0):
    time = np.linspace(0, 20e-6, 200001)
    phase = (time / period) % 1.0
    return time, mean + ripple * (phase - 0.5)


def test_settle_time_of_exponential():
    constant, band = 200e-9, 0.060
    time, values = exponential_settle(constant)
    settled = measure.settle_time(time, values, -1.0, band, start=100e-9)
    assert settled == pytest.approx(constant * np.log(1.0 / band), rel=1e-3)


def test_settle_time_counts_from_start():
    time, values = exponential_settle(200e-9)
    early = measure.settle_time(time, values, -1.0, 0.060, start=0.0)
    late = measure.settle_time(time, values, -1.0, 0.060, start=100e-9)
    assert early - late == pytest.approx(100e-9, rel=1e-6)


def test_settle_time_waits_for_last_entry():
    time = np.linspace(0, 10e-6, 10001)
    values = np.full_like(time, -1.0)
    values[(time > 4e-6) & (time < 5e-6)] = -0.5
    assert measure.settle_time(time, values, -1.0, 0.060, start=0.0) == pytest.approx(5e-6, abs=2e-9)


def test_settle_time_fails_when_never_settled():
    time, values = exponential_settle(200e-9, step=-0.5)
    with pytest.raises(measure.MeasureError, match="never settled"):
        measure.settle_time(time, values, -1.0, 0.060, start=0.0)


def test_fit_exponential_time_constant():
    constant = 350e-9
    time, values = exponential_settle(constant)
    final, fitted = measure.fit_exponential(time, values, 100e-9, 3e-6)
    assert fitted == pytest.approx(constant, rel=1e-3)
    assert final == pytest.approx(-1.0, abs=1e-3)


def test_sawtooth_ripple_and_mean():
    ripple = 0.030
    time, values = sawtooth(ripple)
    assert measure.peak_to_peak(time, values, 5e-6, 15e-6) == pytest.approx(ripple, rel=1e-3)
    assert measure.time_mean(time, values, 5e-6, 15e-6) == pytest.approx(-1.0, abs=1e-4)


def test_time_mean_weights_by_time():
    time = np.array([0.0, 1e-6, 1.001e-6, 4e-6])
    values = np.array([0.0, 0.0, 3.0, 3.0])
    assert measure.time_mean(time, values, 0.0, 4e-6) == pytest.approx(2.25, rel=1e-3)


def test_window_outside_waveform_fails():
    time, values = sawtooth()
    with pytest.raises(measure.MeasureError):
        measure.time_mean(time, values, 15e-6, 25e-6)


def test_crossings_tell_edges_apart():
    time = np.linspace(0, 0.95e-6, 951)
    clock = np.where((time % 200e-9) < 100e-9, 0.0, 1.8)
    rising = measure.crossings(time, clock, 0.9, "rising")
    falling = measure.crossings(time, clock, 0.9, "falling")
    assert rising[0] == pytest.approx(100e-9, abs=1e-9)
    assert falling[0] == pytest.approx(200e-9, abs=1e-9)
    assert len(rising) == 5 and len(falling) == 4


def test_first_crossing_fails_without_event():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.first_crossing(time, np.zeros_like(time), 0.9, "rising")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_largest_in_either_order(order):
    figures = {"slow": 7.5, "fast": 3.25}
    ordered = {name: figures[name] for name in order}
    assert measure.worst(ordered, "max") == ("slow", 7.5)
    assert measure.worst(ordered, "min") == ("fast", 3.25)


def test_worst_of_negative_values():
    assert measure.worst({"tt": -0.98, "fast": -1.04}, "min") == ("fast", -1.04)
    assert measure.worst({"fast": -1.04, "tt": -0.98}, "max") == ("tt", -0.98)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "max")
