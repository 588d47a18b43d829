"""Corner frequency and attenuation from an AC sweep."""

import numpy as np

from . import MeasureError


def _checked(frequency, magnitude):
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 3:
        raise MeasureError("frequency and magnitude must be equal 1-D records")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("the magnitude holds values that are not finite")
    return frequency, magnitude


def level_db(frequency, magnitude_db, at):
    """Magnitude in dB at one frequency, interpolated on a log axis."""
    frequency, magnitude_db = _checked(frequency, magnitude_db)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), magnitude_db))


def corner(frequency, magnitude_db, reference):
    """The first frequency above `reference` where the magnitude is 3.0103 dB below its level there."""
    frequency, magnitude_db = _checked(frequency, magnitude_db)
    target = level_db(frequency, magnitude_db, reference) - 10 * np.log10(2)
    above = frequency > reference
    below = np.nonzero(above[1:] & (magnitude_db[:-1] > target) & (magnitude_db[1:] <= target))[0]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB below its reference level")
    index = below[0]
    share = (magnitude_db[index] - target) / (magnitude_db[index] - magnitude_db[index + 1])
    logf = np.log10(frequency)
    return 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))


def attenuation(frequency, magnitude_db, at, reference):
    """How far the level at `at` lies below the level at `reference`, in dB."""
    return level_db(frequency, magnitude_db, reference) - level_db(frequency, magnitude_db, at)


def response_error_pct(amplitude, gain_db, drive):
    """How far a measured amplitude lies from `drive` times the small-signal gain, in percent."""
    if not amplitude > 0 or not drive > 0 or not np.isfinite(gain_db):
        raise MeasureError("amplitude and drive must be positive and the gain finite")
    return float((amplitude / (drive * 10 ** (gain_db / 20)) - 1) * 100)
