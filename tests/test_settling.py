import numpy as np
import pytest

from measure import MeasureError
from measure.settling import settling_time


def test_exponential_settling():
    t = np.arange(1, 400) * 10e-9
    amplitude = 2.0 * (1 - 0.5 * np.exp(-t / 0.5e-6))
    # 0.5 exp(-t/tau) = 0.01 at t = tau ln 50
    expected = 0.5e-6 * np.log(50)
    assert settling_time(t, amplitude, 2.0, 0.01) == pytest.approx(expected, abs=10e-9)


def test_settling_from_above_and_below():
    t = np.arange(1, 200) * 10e-9
    over = 1 + 0.2 * np.exp(-t / 0.2e-6)
    under = 1 - 0.2 * np.exp(-t / 0.2e-6)
    assert settling_time(t, over, 1.0, 0.01) == pytest.approx(settling_time(t, under, 1.0, 0.01))


def test_settling_counts_from_start():
    t = np.arange(1, 400) * 10e-9
    amplitude = np.where(t < 2e-6, 0.0, 1.0)
    assert settling_time(t, amplitude, 1.0, 0.01, start=0.5e-6) == pytest.approx(1.49e-6, abs=1e-9)


def test_never_settles():
    t = np.arange(1, 100) * 10e-9
    with pytest.raises(MeasureError):
        settling_time(t, np.full(t.size, 0.9), 1.0, 0.01)


def test_garbled_input():
    with pytest.raises(MeasureError):
        settling_time([], [], 1.0, 0.01)
    with pytest.raises(MeasureError):
        settling_time([1, 2], [1.0], 1.0, 0.01)
    with pytest.raises(MeasureError):
        settling_time([1, 2], [1.0, 1.0], -1.0, 0.01)
