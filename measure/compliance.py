"""Output compliance from a sweep of the load's return voltage."""

import numpy as np

from . import MeasureError


def passing_range(sweep, value, reference, tolerance):
    """(low, high) of the sweep around `reference` over which `value` stays within `tolerance`
    (a share) of its value at `reference`, with each edge interpolated between sweep points.
    An edge that reaches the sweep's end is that end."""
    sweep, value = np.asarray(sweep, float), np.asarray(value, float)
    if sweep.ndim != 1 or sweep.shape != value.shape or sweep.size < 3:
        raise MeasureError("sweep and value must be equal 1-D records of three points or more")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("the sweep must rise")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the value holds numbers that are not finite")
    if not sweep[0] <= reference <= sweep[-1] or not tolerance > 0:
        raise MeasureError("the reference lies outside the sweep or the tolerance is not positive")
    nominal = np.interp(reference, sweep, value)
    if nominal == 0:
        raise MeasureError("the value is zero at the reference")
    excess = np.abs(value / nominal - 1) - tolerance

    def edge(indices):
        inside, margin = reference, -tolerance
        for index in indices:
            if excess[index] > 0:
                return inside + margin / (margin - excess[index]) * (sweep[index] - inside)
            inside, margin = sweep[index], excess[index]
        return inside

    below = np.nonzero(sweep < reference)[0][::-1]
    above = np.nonzero(sweep > reference)[0]
    return float(edge(below)), float(edge(above))


def narrowest(ranges):
    """The range that every (low, high) pair holds: the highest low and the lowest high."""
    ranges = list(ranges)
    if not ranges:
        raise MeasureError("no ranges to compare")
    low, high = max(low for low, _ in ranges), min(high for _, high in ranges)
    if low > high:
        raise MeasureError("the ranges have no voltage in common")
    return low, high
