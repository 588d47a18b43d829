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
