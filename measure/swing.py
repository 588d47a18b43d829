"""Node swings and saturation margins over a transient window."""

import numpy as np

from . import MeasureError


def _window(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D records")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the record holds values that are not finite")
    if stop <= start or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("the window holds fewer than two samples")
    return value[inside]


def extremes(time, value, start, stop):
    """(lowest, highest) value within the window."""
    inside = _window(time, value, start, stop)
    return float(inside.min()), float(inside.max())


def worst_margin(time, margins, start, stop):
    """The smallest value of several margin records within the window."""
    margins = list(margins)
    if not margins:
        raise MeasureError("no margin records to compare")
    return min(extremes(time, margin, start, stop)[0] for margin in margins)
