"""Coherent single-bin DFT on transient records."""

import numpy as np

from . import MeasureError


def uniform(time, value, start, stop, points):
    """Resample a record onto `points` uniform samples of [start, stop)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D records")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def tone(time, value, frequency, start, stop, points=4096):
    """Peak amplitude of the tone at `frequency` over a window that holds whole periods of it."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    grid, samples = uniform(time, value, start, stop, points)
    phasor = 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return abs(phasor)


def im3(time, value, low, high, start, stop, points=8192):
    """IM3 in dBc: the worse of 2 low - high and 2 high - low against the mean of the two tones."""
    if not 0 < low < high:
        raise MeasureError("tones must satisfy 0 < low < high")
    tones = [tone(time, value, frequency, start, stop, points) for frequency in (low, high)]
    if min(tones) <= 0:
        raise MeasureError("a tone is absent from the record")
    products = [tone(time, value, frequency, start, stop, points) for frequency in (2 * low - high, 2 * high - low)]
    return 20 * np.log10(max(products) / np.mean(tones))


def envelope(time, value, frequency, start, stop, step=None, points_per_period=64):
    """Amplitude of one tone over sliding windows of one period: (window end times, amplitudes).

    Windows end at start + period, then every `step` (default one period) up to `stop`.
    """
    period = 1.0 / frequency
    step = period if step is None else step
    if step <= 0:
        raise MeasureError("step must be positive")
    count = int(np.floor((stop - start - period) / step + 1e-9)) + 1
    if stop - start < period * (1 - 1e-9):
        raise MeasureError("the window is shorter than one period")
    ends = start + period + step * np.arange(count)
    amplitudes = [tone(time, value, frequency, end - period, end, points_per_period) for end in ends]
    return ends, np.array(amplitudes)


def harmonic_dbc(time, value, frequency, order, start, stop, points=8192):
    """Level of one harmonic against the fundamental, in dBc."""
    if order < 2 or order != int(order):
        raise MeasureError("the order of a harmonic is a whole number of 2 or more")
    fundamental = tone(time, value, frequency, start, stop, points)
    if fundamental <= 0:
        raise MeasureError("the fundamental is absent from the record")
    if order * frequency >= points / (stop - start) / 2:
        raise MeasureError("the harmonic lies above half the resampling rate")
    harmonic = tone(time, value, order * frequency, start, stop, points)
    if harmonic <= 0:
        raise MeasureError("the harmonic is exactly zero, so the record cannot be a simulated output")
    return 20 * np.log10(harmonic / fundamental)
