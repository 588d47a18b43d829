import numpy as np
import pytest

from measure import MeasureError
from measure.compliance import narrowest, passing_range

SWEEP = np.round(np.arange(0.3, 2.7001, 0.05), 3)


def sink(sweep, knee, droop):
    """2 mA that falls away below a knee and droops above 2.5 V."""
    current = 2e-3 * (1 - np.exp(-(sweep - knee) / 0.05).clip(max=1e9) * (sweep > knee - 1))
    current = np.where(sweep > knee, current, 0.0)
    return current * (1 - droop * np.maximum(sweep - 2.5, 0))


def test_edges_of_a_sink_with_a_knee():
    current = sink(SWEEP, 0.6, 0.2)
    low, high = passing_range(SWEEP, current, 1.2, 0.01)
    # 2 mA within 1% needs exp(-(v - knee) / 0.05) <= 0.01, so v >= 0.6 + 0.05 ln 100
    assert low == pytest.approx(0.6 + 0.05 * np.log(100), abs=0.01)
    # the droop reaches 1% at 2.55 V
    assert high == pytest.approx(2.55, abs=1e-3)


def test_negative_current_and_flat_ends():
    low, high = passing_range(SWEEP, -np.full(SWEEP.size, 2e-3), 1.2, 0.01)
    assert (low, high) == (pytest.approx(0.3), pytest.approx(2.7))


def test_edge_found_from_the_reference_outward():
    current = np.full(SWEEP.size, 1e-3)
    current[SWEEP < 0.8] = 0.5e-3
    current[SWEEP < 0.5] = 1e-3
    low, _ = passing_range(SWEEP, current, 1.2, 0.01)
    assert 0.75 < low < 0.8


def test_range_that_holds_only_at_the_reference():
    current = np.where(np.abs(SWEEP - 1.2) < 0.01, 1.0, 1.04)
    low, high = passing_range(SWEEP, current, 1.2, 0.01)
    assert low == pytest.approx(1.2 - 0.05 / 4)
    assert high == pytest.approx(1.2 + 0.05 / 4)


def test_narrowest_in_both_orders():
    assert narrowest([(0.5, 2.6), (0.6, 2.7)]) == (0.6, 2.6)
    assert narrowest([(0.6, 2.7), (0.5, 2.6)]) == (0.6, 2.6)


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        passing_range(SWEEP[::-1], np.ones(SWEEP.size), 1.2, 0.01)
    with pytest.raises(MeasureError):
        passing_range(SWEEP, np.ones(5), 1.2, 0.01)
    with pytest.raises(MeasureError):
        passing_range(SWEEP, np.ones(SWEEP.size), 3.0, 0.01)
    broken = np.ones(SWEEP.size)
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        passing_range(SWEEP, broken, 1.2, 0.01)
    with pytest.raises(MeasureError):
        narrowest([])
    with pytest.raises(MeasureError):
        narrowest([(0.5, 1.0), (1.5, 2.0)])
