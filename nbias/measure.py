"""Waveform measurements"""

import numpy as np


class MeasureError(Exception):
    """A measurement whose event never happened."""


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, values


def window(time, values, start, stop):
    """Cut a waveform to [start, stop], interpolating both ends."""
    time, values = _check(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    cut_time = np.concatenate(([start], time[inside], [stop]))
    cut_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return cut_time, cut_values


def time_mean(time, values, start, stop):
    """Mean over a window, weighted by time."""
    cut_time, cut_values = window(time, values, start, stop)
    return float(np.trapezoid(cut_values, cut_time) / (stop - start))


def peak_to_peak(time, values, start, stop):
    """Peak-to-peak swing over a window."""
    _, cut_values = window(time, values, start, stop)
    return float(cut_values.max() - cut_values.min())


def crossings(time, values, level, edge):
    """Times at which a waveform crosses a level on a rising or falling edge."""
    time, values = _check(time, values)
    if edge not in ("rising", "falling"):
        raise MeasureError(f"edge must be rising or falling, not {edge!r}")
    above = values >= level
    if edge == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, edge, after=None):
    """First crossing of a level, after a given time where one is given."""
    found = crossings(time, values, level, edge)
    if after is not None:
        found = found[found >= after]
    if len(found) == 0:
        where = "" if after is None else f" after {after:g} s"
        raise MeasureError(f"no {edge} crossing of {level:g}{where}")
    return float(found[0])


def settle_time(time, values, target, band, start):
    """Time from start until the waveform enters target +/- band for the last time and stays there."""
    time, values = _check(time, values)
    if band <= 0:
        raise MeasureError("band must be positive")
    outside = np.abs(values - target) > band
    if outside[-1]:
        raise MeasureError(f"ends at {values[-1]:g}, outside {target:g} +/- {band:g}: never settled")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    edge = target + band if values[last] > target + band else target - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    entered = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(entered - start, 0.0))


def sample_at(time, values, instants):
    """Values of a waveform at given instants."""
    time, values = _check(time, values)
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(instants, time, values)


def worst(figures, sense):
    """The worst of several named figures: the largest for sense 'max', the smallest for 'min'."""
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be max or min, not {sense!r}")
    items = list(figures.items())
    if not items:
        raise MeasureError("no figures to pick the worst from")
    pick = max if sense == "max" else min
    name, value = pick(items, key=lambda item: item[1])
    return name, value


def fit_exponential(time, values, start, stop):
    """Final value and time constant of an exponential settle over a window."""
    from scipy.optimize import curve_fit

    cut_time, cut_values = window(time, values, start, stop)
    elapsed = cut_time - start
    span = cut_values[-1] - cut_values[0]
    if span == 0:
        raise MeasureError("the waveform does not move in the window")

    def settle(t, final, step, constant):
        return final - step * np.exp(-t / constant)

    guess = (cut_values[-1], span, (stop - start) / 5)
    try:
        (final, _, constant), _ = curve_fit(settle, elapsed, cut_values, p0=guess, maxfev=5000)
    except RuntimeError as error:
        raise MeasureError(f"no exponential fits the window: {error}") from None
    if constant <= 0:
        raise MeasureError("fitted time constant is not positive")
    return float(final), float(constant)
