"""Settling of an amplitude against its final value."""

import numpy as np

from . import MeasureError


def settling_time(times, amplitudes, final, tolerance, start=0.0):
    """Time from `start` after which every amplitude stays within `tolerance` (a fraction) of `final`.

    Each amplitude belongs to the window that ends at its time, so the time returned is the end of
    the last window outside the band. A record that never enters the band fails.
    """
    times, amplitudes = np.asarray(times, float), np.asarray(amplitudes, float)
    if times.size == 0 or times.shape != amplitudes.shape:
        raise MeasureError("times and amplitudes must be equal, non-empty records")
    if not final > 0 or not 0 < tolerance < 1:
        raise MeasureError("final must be positive and tolerance a fraction")
    outside = np.abs(amplitudes - final) > tolerance * final
    if outside[-1]:
        raise MeasureError("the record ends outside the tolerance band")
    if not outside.any():
        raise MeasureError("the first window is already inside the band, so the record starts too late")
    last = np.nonzero(outside)[0][-1]
    return times[last] - start


def error_from(ends, amplitudes, final, at):
    """Worst amplitude error, in percent of `final`, over the windows that end at `at` or later."""
    ends, amplitudes = np.asarray(ends, float), np.asarray(amplitudes, float)
    if ends.size == 0 or ends.shape != amplitudes.shape:
        raise MeasureError("window ends and amplitudes must be equal, non-empty records")
    if not final > 0:
        raise MeasureError("final must be positive")
    later = ends >= at
    if not later.any():
        raise MeasureError(f"no window ends at or after {at:g} s")
    return float(np.max(np.abs(amplitudes[later] - final)) / final * 100)


def peak(time, value, start, stop):
    """Largest magnitude of `value` between `start` and `stop`, interpolated as in peak_share."""
    return peak_share(time, value, 1.0, start, stop)


def peak_share(time, value, final, start, stop):
    """Largest magnitude of `value` between `start` and `stop`, as a share of `final`.

    Where the largest sample is a strict local maximum with a neighbour on each side inside the
    window, the peak is the vertex of the parabola through the three, so that a tone's crest read
    from a sampled record does not come out low by the sampling phase (up to 0.05% for a 2 MHz
    tone at 5 ns steps). At the window's edge or on a flat top it is the largest sample, and so it
    is where the parabola rises further above it than it could over a sampled sine.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D records")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the record holds values that are not finite")
    if not final > 0:
        raise MeasureError("final must be positive")
    inside = (time >= start) & (time <= stop)
    if stop <= start or start < time[0] or stop > time[-1] or inside.sum() < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    index = np.nonzero(inside)[0]
    magnitude = np.abs(value)
    top = index[np.argmax(magnitude[index])]
    crest = magnitude[top]
    if top - 1 >= index[0] and top + 1 <= index[-1]:
        times, values = time[top - 1:top + 2], magnitude[top - 1:top + 2]
        if values[1] > values[0] and values[1] > values[2]:
            curve, slope, level = np.polyfit(times - times[1], values, 2)
            if curve < 0:
                vertex = -slope / (2 * curve)
                rise = level - slope * slope / (4 * curve) - crest
                # on a sampled sine the rise is at most an eighth of the drop to the lower
                # neighbour; a larger one is not a tone's crest, and the sample stands
                if times[0] - times[1] <= vertex <= times[2] - times[1] and rise <= (crest - values.min()) / 4:
                    crest += max(rise, 0.0)
    return float(crest / final)


def first_rise(time, value, level):
    """Time at which `value` first rises through `level`, interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D records")
    if value[0] >= level:
        raise MeasureError("the record starts at or above the level")
    rises = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    if rises.size == 0:
        raise MeasureError(f"the record never rises through {level:g}")
    index = rises[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def finite_record(time, value):
    """time and value as arrays of one transient record, which must be finite and in time order."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D records")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the record holds values that are not finite")
    return time, value


def average(time, value, start, stop):
    """Time average of a record over [start, stop], whatever its time steps."""
    time, value = finite_record(time, value)
    if stop <= start or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def settled_average(time, value, windows, tolerance):
    """Average over the last of several windows, once the last two agree within `tolerance` (a fraction).

    Two averages agree when they differ by at most `tolerance` times the larger magnitude.
    """
    if len(windows) < 2:
        raise MeasureError("two windows or more are needed")
    averages = [average(time, value, start, stop) for start, stop in windows]
    previous, last = averages[-2:]
    if last == 0:
        raise MeasureError("the last window averages exactly zero, so the record carries no current")
    if abs(last - previous) > tolerance * max(abs(last), abs(previous)):
        raise MeasureError(f"the last two windows average {previous:.4g} and {last:.4g}, more than "
                           f"{tolerance:.0%} apart, so the record has not settled")
    return last


def step_settling(time, value, start, tolerance):
    """Time after `start` from which a step response stays within `tolerance` (a fraction of the
    step) of its last value. The record must hold that value over its last tenth at least."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise MeasureError("time and value must be equal 1-D records of finite values")
    if not 0 < tolerance < 1:
        raise MeasureError("tolerance must be a fraction")
    after = time >= start
    time, value = time[after], value[after]
    if time.size < 10:
        raise MeasureError("the record holds too few points after its start")
    final = value[-1]
    step = abs(final - value[0])
    if step == 0:
        raise MeasureError("the record makes no step after its start")
    outside = np.nonzero(np.abs(value - final) > tolerance * step)[0]
    settled = time[outside[-1] + 1] if outside[-1] + 1 < time.size else time[-1]
    if time[-1] - settled < 0.1 * (time[-1] - start):
        raise MeasureError("the record has not settled by its last tenth")
    return settled - start
