"""Gain steps of the mirror, each taken against the same sample's 0 dB step."""

import math

import numpy as np

from . import MeasureError


def nominal_db(code):
    """The step of gain code `code` below code 0: the mirror ratio halves with each code."""
    if code not in (0, 1, 2, 3):
        raise MeasureError(f"gain code {code!r} is not 0 to 3")
    return 20 * math.log10(2 ** code)


def step_db(reference, stepped):
    """How far the gain `stepped` lies below `reference`, in dB, from complex or real gains."""
    reference, stepped = abs(complex(reference)), abs(complex(stepped))
    if not (np.isfinite(reference) and np.isfinite(stepped)) or reference <= 0 or stepped <= 0:
        raise MeasureError("both gains must be finite and nonzero")
    return 20 * math.log10(reference / stepped)


def step_error_db(reference, stepped, code):
    """The measured step of `code` less its nominal value, in dB."""
    return step_db(reference, stepped) - nominal_db(code)


def relative_noise_dbc(density, full_scale):
    """Noise density in A^2/Hz relative to a tone of peak amplitude `full_scale` (A), in dBc/Hz."""
    if not np.isfinite(density) or density <= 0 or not np.isfinite(full_scale) or full_scale <= 0:
        raise MeasureError("noise density and full scale must be finite and positive")
    return 10 * math.log10(density / (full_scale ** 2 / 2))
