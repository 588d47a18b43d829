import numpy as np
import pytest

from measure import MeasureError
from measure.impedance import differential_impedance, impedance_at


def parallel_rc(frequency, resistance, capacitance):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def test_two_grounded_halves_add():
    f = np.logspace(6, np.log10(30e6), 60)
    half = parallel_rc(f, 500.0, 10e-12)
    current = np.full(f.size, 1e-3, complex)
    z = differential_impedance(current * half, -current * half, current, -current)
    assert z == pytest.approx(2 * half)
    magnitude, phase = impedance_at(f, z, 1e6)
    expected = parallel_rc(1e6, 1000.0, 5e-12)
    assert magnitude == pytest.approx(abs(expected), rel=1e-3)
    assert phase == pytest.approx(np.degrees(np.angle(expected)), abs=0.05)
    assert phase < 0


def test_current_direction_sets_the_sign():
    f = np.array([1e6, 2e6])
    z = differential_impedance(np.array([0.5, 0.5]), np.array([-0.5, -0.5]), np.array([-1e-3, -1e-3]),
                               np.array([1e-3, 1e-3]))
    assert z == pytest.approx([-1000.0, -1000.0])
    assert abs(impedance_at(f, z, 1.5e6)[1]) == pytest.approx(180.0, abs=1e-6)


def test_interpolation_between_points():
    f = np.array([1e6, 10e6, 100e6])
    z = np.array([100.0, 1000.0, 10000.0]) * np.exp(1j * np.radians([-10.0, -20.0, -30.0]))
    magnitude, phase = impedance_at(f, z, 10 ** 6.5)
    assert magnitude == pytest.approx(10 ** 2.5)
    assert phase == pytest.approx(-15.0)


def test_bad_inputs_fail():
    f = np.array([1e6, 2e6, 3e6])
    ones = np.ones(3)
    with pytest.raises(MeasureError):
        differential_impedance(ones, ones, ones, ones)
    with pytest.raises(MeasureError):
        differential_impedance(ones, ones[:2], ones, -ones)
    with pytest.raises(MeasureError):
        differential_impedance(np.array([1.0, np.nan, 1.0]), ones, ones, -ones)
    with pytest.raises(MeasureError):
        impedance_at(f, ones, 30e6)
    with pytest.raises(MeasureError):
        impedance_at(f[::-1], ones, 2e6)
    with pytest.raises(MeasureError):
        impedance_at(f, np.array([1.0, 0.0, 1.0]), 2e6)
