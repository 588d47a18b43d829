"""The chain's behavioural model (model/txfilter.va) in the frequency domain, and the fits that
give it its parameters from block simulations."""

import numpy as np

from . import MeasureError

BOLTZMANN = 1.380649e-23


def _frequency(frequency):
    frequency = np.atleast_1d(np.asarray(frequency, float))
    if frequency.ndim != 1 or frequency.size == 0 or np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise MeasureError("frequencies must be positive and finite")
    return frequency


def second_order(frequency, gain, f0, q, tau_zero):
    """gain (1 + s tau_zero) / (1 + s / (w0 q) + (s / w0)^2)."""
    s = 2j * np.pi * _frequency(frequency)
    w0 = 2 * np.pi * f0
    return gain * (1 + s * tau_zero) / (1 + s / (w0 * q) + (s / w0) ** 2)


def fit_second_order(frequency, response, judged_to=None, iterations=8):
    """(gain, f0, q, tau_zero, error_db) of the section that fits a complex response, by Levy's
    linear least squares, reweighted by the denominator of the previous pass (Sanathanan-Koerner).
    error_db is the largest magnitude error up to `judged_to` (default: the whole record)."""
    frequency = _frequency(frequency)
    response = np.asarray(response, complex)
    if response.shape != frequency.shape or frequency.size < 8 or not np.all(np.isfinite(response)):
        raise MeasureError("the response must be a finite record as long as its frequencies, 8 points or more")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")

    # s scaled by the top frequency keeps the columns of equal size
    scale = 2 * np.pi * frequency[-1]
    s = 2j * np.pi * frequency / scale
    weight = np.ones(frequency.size)
    for _ in range(iterations):
        columns = np.column_stack([np.ones_like(s), s, -response * s, -response * s ** 2]) * weight[:, None]
        target = response * weight
        matrix = np.vstack([columns.real, columns.imag])
        solution, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
        b0, b1, a1, a2 = solution
        weight = 1 / np.abs(1 + a1 * s + a2 * s ** 2)
    if not (a1 > 0 and a2 > 0 and b0 != 0):
        raise MeasureError(f"the fit has no stable second-order denominator (a1 {a1:g}, a2 {a2:g})")
    w0 = 1 / np.sqrt(a2)
    gain, f0, q, tau_zero = b0, w0 * scale / (2 * np.pi), 1 / (a1 * w0), b1 / b0 / scale
    judged = frequency <= (frequency[-1] if judged_to is None else judged_to)
    if not judged.any():
        raise MeasureError("no point of the record lies in the judged band")
    fitted = second_order(frequency[judged], gain, f0, q, tau_zero)
    error_db = np.max(np.abs(20 * np.log10(np.abs(fitted / response[judged]))))
    return gain, f0, q, tau_zero, error_db


def unity_crossing(frequency, loop_gain):
    """The first frequency where |loop_gain| falls through 1, interpolated on log axes."""
    frequency = _frequency(frequency)
    magnitude = np.abs(np.asarray(loop_gain, complex))
    if magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise MeasureError("the loop gain must be a finite, nonzero record as long as its frequencies")
    level = np.log10(magnitude)
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through unity")
    index = falls[0]
    share = level[index] / (level[index] - level[index + 1])
    logf = np.log10(frequency)
    return 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))


def conditioner(frequency, p):
    """Responses of the differential-mode biquad to its unit sources.

    Returns {source: (output current, node X voltage)}, where the sources are the input current
    at v_in ("input"), R1's noise current ("r1"), R2's ("r2") and the OTA's input voltage ("ota").
    The output is the replicas' differential current, gain_out times the output stage's.
    """
    frequency = _frequency(frequency)
    s = 2j * np.pi * frequency
    follower = second_order(frequency, p["gain_f"], p["f_f"], p["q_f"], p["tau_zf"])
    c1, c2 = p["c1"], p["c2"]
    g1, g2 = 1 / p["r1"], 1 / p["r2"]

    # nodes v_in and p, with x = follower (p + e)
    a11 = s * (c1 + c2) + g1
    a12 = -s * c2 - follower * g1
    a21 = -s * c2
    a22 = s * (c2 + p["c_p"]) + g2
    determinant = a11 * a22 - a12 * a21
    sources = {"input": (1, 0, 0, 0), "r1": (-1, 0, 1, 0), "r2": (0, -1, 0, 0), "ota": (follower * g1, 0, 0, 1)}
    result = {}
    for name, (into_v, into_p, r1_current, ota) in sources.items():
        v = (into_v * a22 - a12 * into_p) / determinant
        node_p = (a11 * into_p - a21 * into_v) / determinant
        x = follower * (node_p + ota)
        stage = (v - x) * g1 + r1_current - s * p["c_x"] * x
        result[name] = (p["gain_out"] * stage, x)
    return result


def front(frequency, p):
    """R_M current per DAC current with the DAC's own resistance and capacitance at node A."""
    s = 2j * np.pi * _frequency(frequency)
    conductance = 1 / p["r_m"]
    return conductance / (conductance + 1 / p["r_dac"] + s * (p["c_m"] + p["c_dac"]))


def chain(frequency, p):
    """Differential output current per differential DAC current."""
    mirror = second_order(frequency, p["gain_m"], p["f_m"], p["q_m"], p["tau_zm"])
    return front(frequency, p) * mirror * conditioner(frequency, p)["input"][0]


def noise_densities(p, temperature):
    """Differential-mode densities of the model's sources: R1 and R2 in A^2/Hz, the OTA in V^2/Hz."""
    kt = BOLTZMANN * temperature
    return {"r1": 8 * kt / p["r1"], "r2": 8 * kt / p["r2"], "ota": 2 * p["en2"]}


def ota_noise(frequency, p, temperature, x_density):
    """The OTA's input noise density per side (V^2/Hz) that, with R1 and R2, gives the measured
    differential noise density at X."""
    responses = conditioner(frequency, p)
    densities = noise_densities({**p, "en2": 0.0}, temperature)
    known = sum(np.abs(responses[name][1]) ** 2 * densities[name] for name in ("r1", "r2"))
    share = np.abs(responses["ota"][1]) ** 2
    en2 = (x_density - known) / (2 * share)
    if np.any(en2 <= 0):
        raise MeasureError("the noise at X is below what R1 and R2 alone give")
    return float(en2[0]) if en2.size == 1 else en2


def output_noise(frequency, p, temperature, replicas=True):
    """Differential output noise density (A^2/Hz) of the biquad's sources and the replicas."""
    responses = conditioner(frequency, p)
    densities = noise_densities(p, temperature)
    total = sum(np.abs(responses[name][0]) ** 2 * densities[name] for name in densities)
    return total + (p["irep2"] if replicas else 0.0)
