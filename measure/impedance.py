"""Port impedance from an AC analysis."""

import numpy as np

from . import MeasureError


def differential_impedance(positive_voltage, negative_voltage, positive_current, negative_current):
    """(vp - vn) / id, with id = (ip - in) / 2 and each current flowing into its pin."""
    values = [np.asarray(value, complex) for value in
              (positive_voltage, negative_voltage, positive_current, negative_current)]
    if any(value.ndim != 1 or value.shape != values[0].shape or value.size < 2 for value in values):
        raise MeasureError("voltages and currents must be equal 1-D records")
    if not all(np.all(np.isfinite(value)) for value in values):
        raise MeasureError("the records hold values that are not finite")
    current = (values[2] - values[3]) / 2
    if np.any(current == 0):
        raise MeasureError("the differential current is zero")
    return (values[0] - values[1]) / current


def impedance_at(frequency, impedance, at):
    """(magnitude, phase in degrees) at one frequency, interpolated on a log frequency axis."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 2:
        raise MeasureError("frequency and impedance must be equal 1-D records")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must be positive and rise")
    if not frequency[0] <= at <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    if np.any(impedance == 0) or not np.all(np.isfinite(impedance)):
        raise MeasureError("the impedance holds zeros or values that are not finite")
    axis = np.log10(frequency)
    magnitude = 10 ** np.interp(np.log10(at), axis, np.log10(np.abs(impedance)))
    phase = np.interp(np.log10(at), axis, np.unwrap(np.angle(impedance)))
    return float(magnitude), float(np.degrees(phase))
