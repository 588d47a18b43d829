"""Phase and gain margin from a loop-gain sweep."""

import numpy as np

from . import MeasureError


def margins(frequency, gain):
    """(unity-gain frequency, phase margin in deg, gain margin in dB) of a complex loop gain T.

    T is the loop gain of a negative-feedback loop. The phase margin is 180 deg plus the phase of T
    where |T| falls through 1, taken modulo one turn. The gain margin is -20 log |T| where the phase
    of T reaches -180 deg (modulo one turn): the first such crossing above the unity-gain frequency
    for a loop with a positive phase margin, the last one below it for a loop without. Where no
    crossing qualifies, it is read above the unity-gain frequency where the phase comes nearest to
    -180 deg.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise MeasureError("frequency and gain must be equal 1-D records")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain holds values that are not finite")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # a negative-feedback loop starts between 0 and -180 deg (two integrators at most); one
    # that starts above +90 deg is positive feedback or has its sign swapped
    if phase[0] > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} deg: the loop is positive feedback or the sign is swapped")
    if magnitude[0] <= 0:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through 1 within the sweep")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logf = np.log10(frequency)
    unity = 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))
    phase_margin = (180 + phase[index] + share * (phase[index + 1] - phase[index])) % 360
    if phase_margin > 180:
        phase_margin -= 360
    # a stable loop is judged at the first crossing above unity gain, so that a conditionally
    # stable one is judged where it matters; an unstable one at the last crossing below it
    turns = np.floor((phase + 180) / 360)
    crosses = np.nonzero(turns[1:] < turns[:-1])[0]
    above = crosses[frequency[crosses + 1] > unity]
    below = crosses[frequency[crosses + 1] <= unity]
    if phase_margin > 0 and above.size:
        index = above[0]
    elif phase_margin <= 0 and below.size:
        index = below[-1]
    else:
        above = np.nonzero(frequency > unity)[0]
        if above.size == 0:
            raise MeasureError("the sweep ends at the unity-gain frequency")
        nearest = above[np.argmin(np.abs((phase[above] + 180 + 180) % 360 - 180))]
        return unity, phase_margin, -magnitude[nearest]
    level = 360 * turns[index] - 180
    share = (phase[index] - level) / (phase[index] - phase[index + 1])
    gain_margin = -(magnitude[index] + share * (magnitude[index + 1] - magnitude[index]))
    return unity, phase_margin, gain_margin


def worst(results):
    """The smallest phase margin and the smallest gain margin over several (unity, pm, gm) results."""
    results = list(results)
    if not results:
        raise MeasureError("no loop-gain results to compare")
    return min(result[1] for result in results), min(result[2] for result in results)


def mode_loop_gain(driver, load, cut, sign):
    """Loop gain of one mode of a differential loop cut on both sides, by Middlebrook's double
    injection: T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -driver / load under voltage injection
    and Ti = (1 + cut) / -cut under current injection.

    `driver`, `load` and `cut` are (side p, side n) pairs of complex records, taken with the
    injection at 1 on side p and `sign` (+1 common mode, -1 differential) on side n. Each pair is
    reduced to its mode, (p + sign n) / 2, so that the measure holds at a full-scale peak, where
    the two sides carry unequal bias and a single side's cut sees only part of the loop.
    """
    if sign not in (1, -1):
        raise MeasureError(f"the mode sign must be +1 or -1, not {sign}")
    parts = []
    for name, pair in (("driver", driver), ("load", load), ("cut", cut)):
        if len(pair) != 2:
            raise MeasureError(f"{name} must be a (side p, side n) pair")
        p, n = (np.asarray(side, complex) for side in pair)
        if p.ndim != 1 or p.shape != n.shape or p.size < 1:
            raise MeasureError(f"the two sides of {name} must be equal 1-D records")
        parts.append((p + sign * n) / 2)
    driver_mode, load_mode, cut_mode = parts
    if driver_mode.shape != load_mode.shape or driver_mode.shape != cut_mode.shape:
        raise MeasureError("driver, load and cut must be records of one sweep")
    if np.any(load_mode == 0) or np.any(cut_mode == 0):
        raise MeasureError("a mode of the load voltage or the cut current is zero")
    voltage = -driver_mode / load_mode
    current = (1 + cut_mode) / -cut_mode
    return (voltage * current - 1) / (voltage + current + 2)
