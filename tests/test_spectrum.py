import numpy as np
import pytest

from measure import MeasureError
from measure.spectrum import envelope, harmonic_dbc, im3, tone


def record(f, amplitude, duration=10e-6, points=20001, extra=()):
    t = np.linspace(0, duration, points)
    y = amplitude * np.sin(2 * np.pi * f * t + 0.3)
    for frequency, level in extra:
        y = y + level * np.cos(2 * np.pi * frequency * t)
    return t, y


def test_tone_amplitude_is_peak():
    t, y = record(2e6, 1.5e-3)
    assert tone(t, y, 2e6, 1e-6, 9e-6) == pytest.approx(1.5e-3, rel=1e-3)


def test_tone_needs_whole_periods():
    t, y = record(2e6, 1.0)
    with pytest.raises(MeasureError):
        tone(t, y, 2e6, 1e-6, 1.3e-6)


def test_tone_window_outside_record():
    t, y = record(2e6, 1.0)
    with pytest.raises(MeasureError):
        tone(t, y, 2e6, 5e-6, 15e-6)


def test_im3_known_level_and_worse_product():
    f1, f2 = 1.9e6, 2.1e6
    low, high = 2 * f1 - f2, 2 * f2 - f1
    t = np.linspace(0, 20e-6, 80001)
    base = np.sin(2 * np.pi * f1 * t) + np.sin(2 * np.pi * f2 * t)
    # the worse product is picked in both orders
    upper = base + 1e-3 * np.sin(2 * np.pi * low * t) + 1e-2 * np.sin(2 * np.pi * high * t)
    lower = base + 1e-2 * np.sin(2 * np.pi * low * t) + 1e-3 * np.sin(2 * np.pi * high * t)
    assert im3(t, upper, f1, f2, 0, 10e-6) == pytest.approx(-40.0, abs=0.05)
    assert im3(t, lower, f1, f2, 0, 10e-6) == pytest.approx(-40.0, abs=0.05)
    half = base + 0.5e-2 * np.sin(2 * np.pi * high * t)
    assert im3(t, half, f1, f2, 0, 10e-6) == pytest.approx(-46.02, abs=0.05)


def test_im3_missing_tone():
    t = np.linspace(0, 20e-6, 80001)
    y = np.sin(2 * np.pi * 1.9e6 * t)
    with pytest.raises(MeasureError):
        im3(t, y * 0, 1.9e6, 2.1e6, 0, 10e-6)


def test_garbled_record():
    t = np.linspace(0, 10e-6, 100)
    with pytest.raises(MeasureError):
        tone(t[::-1], np.sin(t), 2e6, 0, 5e-6)
    with pytest.raises(MeasureError):
        tone(t, np.sin(t)[:50], 2e6, 0, 5e-6)


def test_envelope_follows_a_step():
    t = np.linspace(0, 10e-6, 40001)
    gain = np.where(t < 4e-6, 0.5, 1.0)
    y = gain * np.sin(2 * np.pi * 2e6 * t)
    ends, amplitude = envelope(t, y, 2e6, 0, 10e-6, step=0.1e-6)
    assert amplitude[0] == pytest.approx(0.5, rel=1e-2)
    assert amplitude[-1] == pytest.approx(1.0, rel=1e-2)
    assert ends[np.argmax(amplitude > 0.99)] == pytest.approx(4.5e-6, abs=0.11e-6)


def test_harmonic_level():
    t = np.linspace(0, 8e-6, 64001)
    f = 4.5e6
    y = 1.46e-3 * np.sin(2 * np.pi * f * t) + 1.46e-6 * np.sin(2 * np.pi * 3 * f * t + 1.0)
    assert harmonic_dbc(t, y, f, 3, 2e-6, 6e-6) == pytest.approx(-60.0, abs=0.05)
    y2 = y + 4.62e-6 * np.cos(2 * np.pi * 2 * f * t)
    assert harmonic_dbc(t, y2, f, 2, 2e-6, 6e-6) == pytest.approx(-50.0, abs=0.05)
    assert harmonic_dbc(t, y2, f, 3, 2e-6, 6e-6) == pytest.approx(-60.0, abs=0.05)


def test_harmonic_fails():
    t = np.linspace(0, 8e-6, 64001)
    y = np.sin(2 * np.pi * 4.5e6 * t)
    with pytest.raises(MeasureError):
        harmonic_dbc(t, y, 4.5e6, 1, 2e-6, 6e-6)
    with pytest.raises(MeasureError):
        harmonic_dbc(t, y, 4.5e6, 3, 2e-6, 5.9e-6)
    with pytest.raises(MeasureError):
        harmonic_dbc(t, 0 * y, 4.5e6, 3, 2e-6, 6e-6)
    with pytest.raises(MeasureError):
        harmonic_dbc(t, y, 4.5e6, 3, 2e-6, 6e-6, points=64)
