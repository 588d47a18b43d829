import numpy as np
import pytest

from measure import MeasureError
from measure.swing import extremes, worst_margin


def test_extremes_of_a_tone_inside_the_window():
    t = np.linspace(0, 4e-6, 4001)
    v = 1.65 + 0.62 * np.sin(2 * np.pi * 4.5e6 * t)
    v[t < 1e-6] = 3.0
    low, high = extremes(t, v, 1e-6, 4e-6)
    assert low == pytest.approx(1.03, abs=1e-3)
    assert high == pytest.approx(2.27, abs=1e-3)


def test_worst_margin_in_both_orders():
    t = np.linspace(0, 1e-6, 101)
    early = np.where(t < 0.5e-6, -0.2, 0.3)
    late = np.full(t.size, 0.1)
    late[-10] = 0.05
    assert worst_margin(t, [early, late], 0.6e-6, 1e-6) == pytest.approx(0.05)
    assert worst_margin(t, [late, early], 0.6e-6, 1e-6) == pytest.approx(0.05)
    assert worst_margin(t, [late, early], 0.0, 1e-6) == pytest.approx(-0.2)


def test_bad_records_fail():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        extremes(t, np.ones(50), 0, 1e-6)
    with pytest.raises(MeasureError):
        extremes(t, np.ones(101), 0.5e-6, 2e-6)
    bad = np.ones(101)
    bad[7] = np.inf
    with pytest.raises(MeasureError):
        extremes(t, bad, 0, 1e-6)
    with pytest.raises(MeasureError):
        worst_margin(t, [], 0, 1e-6)
